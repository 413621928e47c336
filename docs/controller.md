# March C- self-test controller

`rtl/march_cminus.sv` (module `march_cminus`): a synthesisable SystemVerilog controller that runs
March C- on the 16 x 16 macro through the macro's own pins, implemented in the kit's standard
cells (sg13g2_stdcell) by the stock ORFS flow (`flow/`).

## What it runs

March C- over the 16 words, ten operations a word:

    M0 either(w0); M1 up(r0,w1); M2 up(r1,w0); M3 down(r0,w1); M4 down(r1,w0); M5 either(r0)

(M0 and M5 run up), once for each of three data backgrounds, 480 operations in all:

| background | word for data value 0 | word for data value 1 |
|---|---|---|
| 0, solid | 16'h0000 | 16'hFFFF |
| 1, solid inverted | 16'hFFFF | 16'h0000 |
| 2, checkerboard | 16'hAAAA (even words), 16'h5555 (odd words): bit b of word a is (a xor b) and 1 | the inverse |

The elements are a table of bits in the RTL (descending, two operations, first operation a read,
first operation's data value), one bit an element.

## Interface

| port | dir | meaning |
|---|---|---|
| clk | in | the macro's CLK (one clock; 20 ns cycle) |
| rst | in | synchronous reset, active high; every register has a reset value |
| start | in | sampled at a rising edge while idle or done: starts a run |
| A[3:0], WE, D[15:0] | out | the macro's pins; WE = 0 (reads) while idle |
| Q[15:0] | in | the macro's output |
| busy | out | a run is going on |
| done | out | the run is over (last read compared); stays high until the next start or reset |
| fail | out | a read returned a wrong word (sticky; an unknown bit counts as wrong) |
| fail_addr[3:0] | out | the first word that read wrong (0 while fail is low) |

Timing at the macro's pins (the transistor macro's, and its model's: the input latches are open
while CLK is high and close at its fall, so A, WE and D driven just after a rise are taken in that
cycle; Q is valid an access time after the fall and held until the next read's access):

    edge n      the controller's registers drive A, WE and D of an operation; the macro takes
                them at CLK's fall half a cycle later and, for a read, drives Q about 13 ns
                after edge n at tt (18.5 ns is the flow's budget)
    edge n+1    the controller compares Q with the expected word

A following read changes Q only after CLK's fall after edge n+1, so back-to-back reads (M5) are
compared right.

## Benches

| bench | row (figure) | what runs | command |
|---|---|---|---|
| march | logic_bench (march.failures) | `tests/logic/march_tb.sv`: the controller on the macro's real-number model `model/sram16x16_rn.sv` (parameters from `rhbd.model_params.extract()` at the row's corner, tt) through the fault wrapper `tests/logic/fault_wrap.sv`; one Icarus run a case of `tests/cases/march_faults.txt` | `python -m rhbd.logic_bench` |
| reset | logic_reset (reset.unknown_outputs) | `tests/logic/reset_tb.sv` on the RTL and on the routed netlist (6_final.v) with the kit's cell Verilog models, in Icarus; the bench runs the flow itself | `python -m rhbd.reset_bench` (no corners) |
| flow | flow_setup, flow_hold, flow_route | `flow/run.sh` into its own folder, then `flow/report.tcl` | `python -m rhbd.flow_bench` (no corners) |

**The logic bench.** The wrapper gives the memory behind the controller one fault a run:
stuck-at 0 or 1, a transition fault (a bit that cannot rise, or cannot fall), or an inter-word
idempotent coupling fault (a write that takes the aggressor word's bit up, or down, sets the
victim word's same bit to 1, or 0, until the victim is written again). The fault-free model must
pass; for each fault, the controller must end with fail at the case's word. A monitor on the pins
also compares all 480 operations (A, WE, and D of the writes) with March C- written in its own
notation (`"Dr0w1"`: down, read 0, write 1) and counts any write after the last. A case whose
result differs counts in `march.failures`; a case it misses stays listed in the case file. The
twelve cases: fault-free; stuck-at 0 (word 5 bit 3), stuck-at 1 (word 10 bit 15; word 0 bit 0);
transition up (word 3 bit 7; word 15 bit 8) and down (word 12 bit 0); coupling up and down with
the aggressor above the victim (9 on 2 bit 4; 14 on 6 bit 11; 8 on 7 bit 2) and below it (2 on 9
bit 4; 1 on 13 bit 1).

With the solid and the inverted solid backgrounds, a same-bit coupling fault that M4 (down)
sensitises in one background is sensitised by M3 (down) in the other, so a controller whose M4
counts up still ends every case of the case file with fail at the right word: the monitor is what
catches it (hand run of the planted fault against the bench's test double of the model, 2026-12-24:
all twelve cases with the right fail and word, each with 96 operations out of March C- order).

**The reset test.** From power-up (every register unknown) the controller is held in reset for
four edges with start low and Q unknown (as the macro's output latches are before their first
read); every output bit (28) is checked for X or Z after the last two reset edges and after each
of eight idle edges that follow. `unknown_outputs` is the number of output bits ever unknown,
RTL and netlist added.

**Planted fault** (`tests/faults/march_m4_up.patch`, [[fault]] fails spec:logic_bench): M4's bit
in the table of descending elements typed 0, so M4 runs up(r1,w0).

## Flow

`flow/run.sh OUT [THREADS]` runs ORFS's Makefile at $FLOW_HOME with `flow/config.mk` and
WORK_HOME = OUT (nothing is written into the project or into $FLOW_HOME), then
`flow/report.tcl`. Settings (the ihp-sg13g2 items of signoff's "closing" notes):

- CORNERS = slow fast, with the platform's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty;
  repair at both, HOLD_SLACK_MARGIN and SETUP_SLACK_MARGIN 0.1 ns;
- `flow/constraint.sdc`: a 20 ns clock on clk; `set_timing_derate -late 1.05 -early 0.95`;
  A, WE, D due half a cycle after the edge (the macro latches them by CLK's fall); Q arriving
  18.5 ns after the edge that samples the read (CLK's fall at 10 ns, a 0.5 ns budget for the
  wordline edge, then the 8 ns read-access limit), 1 ns least; start and rst 4 ns; outputs loaded with 10 fF, inputs driven by sg13g2_buf_4;
- CTS_CLUSTER_SIZE 8 and CTS_BUF_DISTANCE 100 (Liberty's fanout limit of 8);
  SKIP_CTS_REPAIR_TIMING = 1 and `flow/post_cts.tcl` (the SDC again with the tree built, then
  repair_timing_helper and detailed_placement);
- tracks of 0.48 um in x and 0.42 um in y on Metal1 to Metal5 (`flow/tracks.tcl`) and a global
  routing layer adjustment of 0.3 (`flow/fastroute.tcl`);
- FILL_CELLS without decap cells.

`flow/report.tcl` reads 6_final.odb with the flow's extracted parasitics (6_final.spef), loads
both Liberty corners and the SDC, and prints the worst setup and hold slack at each corner and
the routed database's antenna violations; `rhbd.flow_bench` adds the detailed router's count
(the greater of its final metric and the markers of its report).

![the routed controller](img/march_layout.png)

`make march-layout` (outside CI) runs the flow into build/flow and writes the picture with
`flow/layout_png.py` in KLayout's batch mode.

## Figures

Runs of 2026-12-24 on the controller that compares one edge after a read and the model that
takes its inputs at CLK's fall (sources of commit 47e54b6), each by `signoff sim
signoff/sram.toml BENCH --corner tt_1v20_27c` (the benches without corners run once; the rows
are judged at tt_1v20_27c):

| bench | figure | value | limit |
|---|---|---|---|
| flow | setup_slack_ns (worst of slow 0.1487, fast 0.966) | 0.1487 ns | >= 0 |
| flow | hold_slack_ns (worst of slow 0.434, fast 0.1797) | 0.1797 ns | >= 0 |
| flow | route_violations (detailed router 0, antenna 0) | 0 | <= 0 |
| reset | unknown_outputs (RTL 0, routed netlist 0) | 0 | <= 0 |
| march | failures (12 cases) | 0 | <= 0 |

With the planted fault march_m4_up applied to a copy, the logic bench gave failures 12 of 12. The
worst setup path runs from Q (18.5 ns budget) through the compare to the fail_addr register, at
slow; the worst hold path is between two registers, at fast. The routed controller (the same flow
by `make march-layout`, same figures): 30 flip-flops, a design area of 3819 um2 at 45 %
utilization, a die of 128.8 um x 128.8 um with the platform's margin for the power rings. The
controller that compared two edges after a read (commit 18988cc) had 37 flip-flops, setup slack
0.3116 ns and hold slack 0.1622 ns.

Hand runs of the logic bench against its test double of the model (the pytest tests,
tests/test_logic_bench.py, 2026-12-24): all twelve cases as expected (failures 0); with the
planted fault applied, failures 12 (every case: 96 operations out of March C- order); with a
controller that compares nothing, failures 11 (every fault missed).

## Co-simulation with the transistor macro

`make cosim [COSIM_WORDS=4]` (outside CI): ngspice's d_cosim runs the controller in Icarus
(simulation = "ivlng"; `cosim/cosim_top.sv` gathers its ports into one input and one output
vector) beside the transistor macro sram16x16 (the leaf blocks of spice/, the schematic tile2x4,
spice/ses.sp) at tt, 1.2 V, 27 C (`cosim/gen_deck.py` writes the deck into build/cosim/). One
50 MHz clock source feeds the macro's CLK through a kit buffer and the controller through an a/d
bridge on that pin; A, WE and D leave the controller 100 ps after its edge and reach the pins
through d/a bridges (100 ps edges) and kit buffers, as the benches' stimulus; Q comes back through
a/d bridges with 40-60 % of VDD unknown. Every cell starts at 1. The run covers M0 (w0 over the
16 words) and M1's r0,w1 on COSIM_WORDS words; `cosim/check_cosim.py` checks the operations at
the pins, every read's Q at the end of its cycle (just before the controller's compare edge), and the
controller's fail and busy, and `make cosim` writes runs/cosim/tt_1v20_27c-W<N>.md. ngspice lowers
trtol to 1 once a deck holds XSPICE devices (3.5 times the run time here); the deck sets it back
to 7, the benches' value.

Run of 2026-12-24 with the controller as it is now, comparing one edge after a read (simulated
sources as of commit 47e54b6, the P1/P3 4.0 um cell, SES = 1; default 4 words; ngspice 72 min on
one core at low priority beside a whole sign-off run; runs/cosim/tt_1v20_27c-W4.md): all 24
operations in March C- order at the pins, the 4 reads right at the end of their cycles, just
before the compare edge (0 wrong bits of 64), fail low and busy high throughout. Average currents
over the 545 ns: VDDA 14.26 uA, VDD 49.63 uA (reset and idle cycles included).

The earlier run, with the controller that compared two edges after a read (simulated sources
as of commit b74a439, the P1/P3 8.0 um cell; default 4 words, 24 operations, 27 cycles of 20 ns,
24 min on one core): all 24 operations in March C- order at the pins, the 4 reads right at both
samples then taken (end of the read's cycle and 39 ns after its edge; 0 wrong bits of 128), fail
low throughout. Q0 of the first read crossed VDD/2 13.4 ns after the read's clock edge (3.4 ns
after CLK fell). Average currents over the 545 ns: VDDA 18.15 uA, VDD 53.89 uA (reset and idle
cycles included; not the checkerboard's figure).

**Pin timing.** That run showed the macro doing each operation in the cycle in which the
controller drives it (A, WE and D change just after CLK rises and the input latches take them
until CLK falls), so a read's Q is valid about 13 ns after the edge that issued it. The
controller then compared two edges after issuing a read, as the model's earlier timing (inputs
sampled at CLK's rise, so the access one cycle later) required; by then a following read had
replaced Q, and in M5 (back-to-back reads) of the checkerboard background the controller compared
each word with its neighbour's: `cosim/pin_timing_tb.sv` in Icarus gave fail at 9400 ns in M5 of
background 2 with the macro's timing. M0 to M4 never issue two reads in a row, so the
co-simulation cannot show it. Fixed on the side of the controller and the model: the controller
compares one edge after a read, and the model takes its inputs at CLK's fall, as the macro's
latches do. `make cosim-timing` now runs the whole March C- against a fault-free memory with the
macro's timing at Q 10.5, 13.4, 18.5 and 19.5 ns after the read's edge and fails unless every run
ends done with fail low (Icarus, 2026-12-24: all four met; with the earlier controller the
13.4 ns run fails in M5 as above, and a run with Q 21 ns after the edge, past the compare edge,
fails in M1). The co-simulation check samples each read's Q once, at the end of its cycle, just
before the compare edge.
