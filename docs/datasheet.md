# rhbd_sram16x16: datasheet

A 256-bit (16 words x 16 bits) single-port static RAM macro for the scratchpad of an aerospace
microcontroller, hardened against single-event upsets by design, on IHP SG13G2 with the 1.2 V
sg13_lv devices only. It is built on the RHBD 12T bit cell ("Novel Radiation-Hardened-by-Design
(RHBD) 12T Memory Cell for Aerospace Applications in Nanoscale CMOS Technology", Section II): pMOS
access devices, storage nodes Q and QN that carry only pMOS diffusions, and the split nodes S0 and
S1, so that a cell recovers from a strike on any one sensitive node and from a strike on S0 and S1
together. One access per 20 ns cycle (50 MHz); supply 1.08 to 1.32 V; -40 to 125 C.

Around the array: a static row decoder with address latches, an active-low wordline driver with a
write assist and a dummy wordline; a pMOS bitline precharge and equalizer; write drivers with data
latches; latch-type (StrongARM) sense amplifiers with output latches; a sense-enable delay of 16
settings; the clock-phase control. Every block is transistor-level SPICE (spice/), the reason for
each size beside its device.

Every figure below names its run and whether it comes from the schematic, from the drawn tile's
extracted layout, or from a model. Plots are written by scripts/plot_*.py (`make plots`), the figure
table by scripts/datasheet.py from a whole sign-off run.

## Pins

| pin | direction | function |
|---|---|---|
| CLK | in | clock, 20 ns cycle: high = precharge (first half), low = access (second half) |
| A0..A3 | in | word address; latched in the row decoder while precharge is on (CLK high) |
| WE | in | 1 = write cycle, 0 = read cycle; latched in the control like A |
| D0..D15 | in | write data; latched in each write driver like A |
| Q0..Q15 | out | read data, held by the output latch until the next read; each drives up to a kit inverter input and 5 fF as benched |
| SES0..SES3 | in | sense-enable delay setting, 0..15; tie to the chosen setting 1 (spice/ses.sp: SES0 = 1, SES1 = SES2 = SES3 = 0), the one setting used at every corner |
| VDDA | supply | the array's cells only |
| VDD | supply | the periphery (one domain with VDDA, two pins so that each can be measured) |
| VSS | ground | |

## Timing

```
          0 ns                      10 ns                   20 ns   (not to scale)
          |<------ precharge ------->|<------- access ------>|
CLK       ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾|_______________________|‾‾‾‾‾
A,WE,D    X========= valid: set up before CLK falls ========X=====   may change at CLK rise
PREN      __________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\__   high = precharge off
WLN read  ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\______/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾   closed once SE has fired
WLN write ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______________________/‾‾‾   below VSS after ~0.5 ns (assist)
SE        _________________________________/‾\___________________   reads only
Q         ========== previous read =========X====== this read ======
                                      |<-->| SE: WLDUM edge + t0 + SES x 0.5 ns
                                      |<--->| read access: WLN 50 % to Q 50 %
```

- A, WE and D are set up before CLK falls and held until CLK rises; they may change right at CLK
  rise, since each is latched in the macro (A in the row decoder, WE in the control, D in its write
  driver), transparent only while precharge is on, which comes on only after the wordlines have
  closed. The benches change them at CLK rise with 100 ps edges.
- Non-overlap (control): precharge off before a wordline opens, the wordline closed before
  precharge comes on, each by at least 0.2 ns at ff.
- Read at each corner, row 15 column 15: the transistors' read in the model bench (the whole
  macro as the read bench builds it, the 2x4 tiles extracted; WLN15 50 % to Q15 50 %, reading 1
  after 0 and 0 after 1), and the split at SE in the same corner's column deck (column16, the
  model's parameter run); clean-clone `.ci/run` of commit ce1c67a, 2026-12-25, nominal, SES = 1:

  | corner | access, worse of 0 and 1 (ns) | reading 1 / 0 (ns) | SE after WLN (ns) | split at SE (mV) |
  |---|---|---|---|---|
  | tt_1v20_27c | 1.275 | 1.206 / 1.275 | 0.900 | 532 |
  | ss_1v08_125c | 2.211 | 2.089 / 2.211 | 1.558 | 456 |
  | ff_1v32_m40c | 0.803 | 0.761 / 0.803 | 0.571 | 628 |
  | sf_1v08_125c | 1.712 | 1.610 / 1.712 | 1.217 | 517 |
  | fs_1v08_m40c | 1.513 | 1.431 / 1.513 | 1.041 | 414 |

- In the column deck at tt the selected wordline falls 0.94 ns after CLK falls (0.60 ns at ff,
  1.53 ns at ss; same run). The access limit is 8 ns at ss, 1.08 V, 125 C (stretch 5 ns):
  2.21 ns, the same figure in the read bench of that run (2.2049 ns).

## Figures

The table is signoff's own table of the run named in its first line, with the source of each row
added (scripts/datasheet.py): "extracted tile" means the bench simulates the drawn 2x4 tile from
its layout, extracted with its capacitance (the array's critical row and column, and the strike
benches' tiles), with every other block from its schematic. signoff's status words say "on the
schematic" for every simulated row, since its configuration is of kind models and only the tile is
drawn. Each plot below names the commit of the circuits it shows.

<!-- figures: written by scripts/datasheet.py from a signoff run; do not edit -->

Run: `signoff run signoff/sram.toml` (configuration sram, kind models; the five corners; fixed-seed mismatch samples where a row asks), commit 1ecf983, 2026-12-25; verdict SIGNOFF OPEN. .ci/run on a clean clone, 21:58-23:28 UTC

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Source |
|---|---|---|---|---|---|---|---|---|
| checkerboard and inverse, every word, 50 MHz, typical (transistors; the array as its critical row and column from the extracted tile, the rest as loads) | at most 0 | 0 |  | tt_1v20_27c | 0 | 0 | met on the schematic | extracted tile (2x4 tiles from layout, C only; other blocks schematic) |
| checkerboard and inverse written and read, 50 MHz, every corner (transistors; the array as its critical row and column from the extracted tile, the rest as loads) | at most 0 | 0 |  | tt_1v20_27c | 0 | 0 | met on the schematic | extracted tile (2x4 tiles from layout, C only; other blocks schematic) |
| read access, wordline edge to valid latch output (transistors, extracted tile) | at most 8 | 2.2049 | ns | ss_1v08_125c | 2.2049 | 2.2049 | met on the schematic | extracted tile (2x4 tiles from layout, C only; other blocks schematic) |
| read access, stretch (transistors, extracted tile) | at most 5 | 2.2049 | ns | ss_1v08_125c | 2.2049 | 2.2049 | met on the schematic (stretch) | extracted tile (2x4 tiles from layout, C only; other blocks schematic) |
| 70 fC on QN, both stored values, cells flipped (transistors, extracted tile) | at most 0 | 0 |  | tt_1v20_27c | 0 | 0 | met on the schematic | extracted tile (2x4 tiles from layout, C only; other blocks schematic) |
| 70 fC on S0, both stored values, cells flipped (transistors, extracted tile) | at most 0 | 0 |  | tt_1v20_27c | 0 | 0 | met on the schematic | extracted tile (2x4 tiles from layout, C only; other blocks schematic) |
| 70 fC on S1, both stored values, cells flipped (transistors, extracted tile) | at most 0 | 0 |  | tt_1v20_27c | 0 | 0 | met on the schematic | extracted tile (2x4 tiles from layout, C only; other blocks schematic) |
| simultaneous 50 fC on S0 and S1, both stored values, cells flipped (transistors, extracted tile) | at most 0 | 0 |  | tt_1v20_27c | 0 | 0 | met on the schematic | extracted tile (2x4 tiles from layout, C only; other blocks schematic) |
| a plain 6T cell on the same bench flips at the same 70 fC pulse, both stored values (transistors) | at least 2 | 2 |  | tt_1v20_27c | 2 | 2 | met on the schematic | schematic (the 6T reference cells of the strike bench) |
| hold SNM, butterfly across Q and QN with S0 and S1 free, every sample (schematic) | at least 150 | 254.43 | mV | ff_1v32_m40c temp=125 vdd=1.08 sample 4 | 254.43 | 404.14 | met on the schematic | schematic |
| writes within a 10 ns wordline pulse and reads at the chosen sense-enable setting, every sample (schematic) | at most 0 | 0 |  | ss_1v08_125c temp=-40 vdd=1.08 sample 1 | 0 | 0 | met on the schematic | schematic |
| hold retained at 0.9 V: signed hold SNM above zero in every sample, stretch (schematic) | at least 0 | 226.57 | mV | ff_1v32_m40c temp=125 vdd=0.9 sample 4 | 226.57 | 344.03 | met on the schematic (stretch) | schematic |
| average supply current over the checkerboard pattern at 50 MHz: every one of the 256 cells as transistors with its drawn wire, as many writes as reads, each write flipping its word, the start-up cycle left out (transistors) | at most 60 | 64.278 | uA | tt_1v20_27c | 64.278 | 64.278 | missed on the schematic | extracted tile (2x4 tiles from layout, C only; other blocks schematic) |
| standby current of the whole macro, clock stopped, reported at fast, 1.32 V, 125 C (transistors) | no limit | 30.468 | uA | ff_1v32_m40c temp=125 vdd=1.32 | 30.468 | 30.468 | measured on the schematic (stretch) | extracted tile (2x4 tiles from layout, C only; other blocks schematic) |
| failure probability: samples in which any strike of the set flipped a cell, over samples (transistors) | no limit | 0 |  | ss_1v08_125c, mean of 50 samples | 0 | 0 | measured on the schematic (stretch) | extracted tile (2x4 tiles from layout, C only; other blocks schematic) |
| critical charge of QN (state 1) and Q (state 0), the lower, by bisection (transistors) | no limit | > 2000 | fC | tt_1v20_27c | > 2000 | > 2000 | measured on the schematic (stretch) | schematic |
| critical charge of S0, the lower of both stored values (transistors) | no limit | > 2000 | fC | tt_1v20_27c | > 2000 | > 2000 | measured on the schematic (stretch) | schematic |
| critical charge of S1, the lower of both stored values (transistors) | no limit | > 2000 | fC | tt_1v20_27c | > 2000 | > 2000 | measured on the schematic (stretch) | schematic |
| critical charge on each of S0 and S1 struck together (transistors) | no limit | > 2000 | fC | tt_1v20_27c | > 2000 | > 2000 | measured on the schematic (stretch) | schematic |
| critical charge of the plain 6T cell (transistors) | no limit | 10.742 | fC | tt_1v20_27c | 6.8359 | 14.648 | measured on the schematic (stretch) | schematic |
| model's read access time within 15 % of the transistors' at the same corner (model) | at most 15 | 9.9519 | % | fs_1v08_m40c | 5.8248 | 9.9519 | met on the schematic | model |
| full 256-bit March C- on the model with this corner's block parameters (model) | at most 0 | 0 |  | tt_1v20_27c | 0 | 0 | met on the schematic | model |
| QN's drains to S0's and S1's drains, least distance in any cell of the tile (layout) | at least 1.5 | 1.55 | um | tt_1v20_27c | 1.55 | 1.55 | met | layout (drawn tile's GDS) |
| self-checking bench of the March C- controller around the model (RTL) | at most 0 | 0 |  | tt_1v20_27c | 0 | 0 | met on the schematic | RTL (bench around the model) |
| outputs unknown after reset, Icarus (RTL and routed netlist) | at most 0 | 0 |  | tt_1v20_27c | 0 | 0 | met | RTL and routed netlist |
| worst setup slack of the routed controller, slow and fast, 5 % derate | at least 0 | 0.1487 | ns | tt_1v20_27c | 0.1487 | 0.1487 | met | routed netlist (OpenROAD) |
| worst hold slack of the routed controller, slow and fast, 5 % derate | at least 0 | 0.1797 | ns | tt_1v20_27c | 0.1797 | 0.1797 | met | routed netlist (OpenROAD) |
| detailed-router and antenna violations of the routed controller | at most 0 | 0 |  | tt_1v20_27c | 0 | 0 | met | routed netlist (OpenROAD) |
| Q's drains to S0's and S1's drains, least distance in any cell of the tile (layout) | at least 1.5 | 1.55 | um | tt_1v20_27c | 1.55 | 1.55 | met | layout (drawn tile's GDS) |
| greatest voltage across any two terminals of the wordline-driver, assist and access devices during writes, 1.32 V (schematic; one column, the row's other 15 cells as gate loads) | at most 1.5 | 1.4616 | V | ss_1v08_125c temp=-40 vdd=1.32 | 1.4544 | 1.4616 | met on the schematic | schematic |
| unassisted write: lowest V(Q) in a 10 ns wordline pulse at VSS, one cell (schematic; wrua also prints s_flipped) | no limit | 0.45945 | V | ss_1v08_125c temp=-40 | 0.30409 | 0.45945 | measured on the schematic (stretch) | schematic |
| 70 fC on S0, both stored values, cells flipped, ss 1.08 V -40 C (transistors) | at most 0 | 0 |  | ss_1v08_125c temp=-40 | 0 | 0 | met on the schematic | extracted tile (2x4 tiles from layout, C only; other blocks schematic) |
| 70 fC on S1, both stored values, cells flipped, ss 1.08 V -40 C (transistors) | at most 0 | 0 |  | ss_1v08_125c temp=-40 | 0 | 0 | met on the schematic | extracted tile (2x4 tiles from layout, C only; other blocks schematic) |
| simultaneous 50 fC on S0 and S1, both stored values, cells flipped, ss 1.08 V -40 C (transistors) | at most 0 | 0 |  | ss_1v08_125c temp=-40 | 0 | 0 | met on the schematic | extracted tile (2x4 tiles from layout, C only; other blocks schematic) |
| n-well forward bias VDD - VNW, DC, the whole array's well as load, ss 1.08 V -40 C (schematic) | at least 0.25 | 0.40452 | V | ss_1v08_125c temp=-40 | 0.40452 | 0.40452 | met on the schematic | schematic |
| n-well forward bias VDD - VNW, DC, the whole array's well as load, every corner at both temperature ends (schematic) | at most 0.45 | 0.40452 | V | ss_1v08_125c temp=-40 | 0.053259 | 0.40452 | met on the schematic | schematic |
| n-well forward bias VDD - VNW at fast and hot, DC, the whole array's well as load (schematic) | at most 0.2 | 0.068726 | V | sf_1v08_125c temp=125 | 0.053259 | 0.068726 | met on the schematic | schematic |
| n-well forward bias VDD - VNW, ff 1.08 V 125 C, DC, the whole array's well as load (schematic) | at most 0.2 | 0.043534 | V | ff_1v32_m40c temp=125 vdd=1.08 | 0.043534 | 0.043534 | met on the schematic | schematic |
| the well bias generator's static current from VDD, DC, every corner at both temperature ends (schematic) | at most 0.3 | 0.24883 | uA | ff_1v32_m40c temp=-40 | 0.068952 | 0.24883 | met on the schematic | schematic |
| VDD - VNW 2 us after a 100 ns and a 1 us supply ramp from 0 V, distance from its DC level, the worse ramp, the whole array's well as load (schematic) | at most 10 | 2.7223 | mV | ss_1v08_125c temp=125 | 0.077642 | 2.7223 | met on the schematic | schematic |
| longest strike recovery over every struck node, stored value and start: strike to the last instant at which Q-QN or S1-S0 has the wrong sign; a case still wrong at its phase's end prints the phase's length, a lower bound (transistors, extracted tile) | at most 5 | 1.241 | ns | fs_1v08_m40c | 0.416 | 1.241 | met on the schematic | extracted tile (2x4 tiles from layout, C only; other blocks schematic) |
| longest strike recovery, as strike_recovery, ss 1.08 V -40 C (transistors, extracted tile) | at most 5 | 3.6925 | ns | ss_1v08_125c temp=-40 | 3.6925 | 3.6925 | met on the schematic | extracted tile (2x4 tiles from layout, C only; other blocks schematic) |
| longest write completion over the strike bench's 48 cell writes: wordline opening (WLN 50 % fall) to Q-QN and S1-S0 staying in the written sign beyond 90 % of their settled values (transistors, extracted tile) | at most 20 | 3.5297 | ns | ss_1v08_125c | 1.1981 | 3.5297 | met on the schematic | extracted tile (2x4 tiles from layout, C only; other blocks schematic) |
| longest write completion, as write_complete, ss 1.08 V -40 C (transistors, extracted tile) | at most 20 | 13.246 | ns | ss_1v08_125c temp=-40 | 13.246 | 13.246 | met on the schematic | extracted tile (2x4 tiles from layout, C only; other blocks schematic) |
| struck cells whose Q-QN or S1-S0 differed from the written data 50 ps before their strike, all three starts (transistors, extracted tile) | at most 0 | 0 |  | tt_1v20_27c | 0 | 0 | met on the schematic | extracted tile (2x4 tiles from layout, C only; other blocks schematic) |
| struck cells not in their written state before the strike, ss 1.08 V -40 C (transistors, extracted tile) | at most 0 | 0 |  | ss_1v08_125c temp=-40 | 0 | 0 | met on the schematic | extracted tile (2x4 tiles from layout, C only; other blocks schematic) |
| cells flipped by a strike 0.5 ns after a read and a re-read of the row in the next cycle or 5 ns after the strike, 16 strikes, ss 1.08 V -40 C (transistors, extracted tile) | at most 0 | 0 |  | ss_1v08_125c temp=-40 | 0 | 0 | met on the schematic | extracted tile (2x4 tiles from layout, C only; other blocks schematic) |
| cells flipped by a strike 0.5 ns after a read and a re-read of the row in the next cycle or 5 ns after the strike, 16 strikes (transistors, extracted tile) | at most 0 | 0 |  | tt_1v20_27c | 0 | 0 | met on the schematic | extracted tile (2x4 tiles from layout, C only; other blocks schematic) |
| row decoder and control: write cycles with a read's SE or WLDUM and read cycles with WACT, ss 1.08 V -40 C (transistors) | at most 0 | 0 |  | ss_1v08_125c temp=-40 | 0 | 0 | met on the schematic | schematic |

<!-- end of figures -->

## Plots

### A read at tt

![read at tt](img/read_tt.png)

Row 15, column 15, the cell farthest from both the wordline driver and the sense amplifier: a read
of 1, a write of 0 (the write assist takes WLN below VSS), a read of 0. The read wordline closes
once SE has fired, so the bitline swing stops near 0.6 V. The cell's Q in the write shows the weak
0 that a pMOS access device leaves (about |Vtp|).

### Hold static noise margin

![hold SNM butterfly](img/hsnm_butterfly.png)

Butterfly across Q and QN with S0 and S1 free: each lobe from the two sweeps that start in its
state (the curves are hysteretic), with its largest square, nominal (the plot: the cell before
the well's forward bias, its run named in the caption). Over 50 fixed-seed mismatch samples, with
the cell's well at the generator's level, the worst hold SNM is 254.43 mV (ff, 1.08 V, 125 C)
against the 150 mV limit, and 226.57 mV at 0.9 V (ff, 125 C) (clean-clone `.ci/run` of commit
ce1c67a, 2026-12-25; without the bias 244.06 and 216.77 mV, commit 90a8c46).

### A strike on S0 and its recovery

![strike on S0, the cell without the well bias](img/strike_s0.png)

70 fC into S0 of a cell holding 1, in the strike bench (two extracted tiles, written through the
real row decoder and write drivers; each struck cell written again before each start), at tt and
ss: 20 ns after the write wordline closed, and 0.5 ns after a read wordline closed (QN still
lifted by the read, the hardest start). Dashed: the unstruck twin in the next column. A cell
counts as flipped when the sign of Q - QN or of S1 - S0 differs from its written state at
strike + 5 ns or at the end of its start's phase. This plot and the figures of this paragraph
show the cell without the n-well's forward bias (its well on VDD, P1/P3 4.0 um): `signoff sim
signoff/sram.toml strike --corner tt_1v20_27c` and `--corner ss_1v08_125c` through
scripts/plot_strike.py, 2026-12-25, the bench of commit e99b636, tiles extracted: no flip of any
strike from any start (unwritten 0), the 6T cells flip 2 of 2, largest excursion against the twin
2161 mV (tt) and 1931 mV (ss). The cell as built, with the bias and P1/P3 3.0 um, is in the table
above (strike rows at the five corners and at ss 1.08 V -40 C) and under Strike recovery and
write completion.

The plot below and this paragraph also show the cell without the bias, at ss 1.08 V -40 C (the
same run at ss, its -40 C case): QN's weak 0 before the strike was 0.55 V after the write and
0.60 V after the read, and in both starts the strike left S1 below S0 past the judge at
strike + 5 ns, with Q and QN in their written sign; the pair came back 16.7 ns after the strike
that followed the write and 14.1 ns after the one that followed the read (outside the plot's
9 ns). The cell as built recovers every case there within 5 ns (Strike recovery and write
completion).

![strike on S0 at ss -40 C, the cell without the well bias](img/strike_s0_cold.png)

### Critical charge

![critical charge](img/qcrit.png)

Critical charge by bisection, the lower of both stored values, each cell written through its
access path first. No node of the 12T cell flipped up to the search's 200 fC bound at any corner
in these runs (bracketed = 0: "> 200 fC"); the bound is now 2000 fC, and at none of the five
corners does anything flip there either (clean-clone run of commit b648336, 2026-12-25; the tables
write "> 2000"); the plain 6T cell on the same bench flips at 7.0 fC (ss,
sf), 10.2 fC (tt, fs) and 14.1 fC (ff) (`signoff sim signoff/sram.toml qcrit` at the five corners,
nominal, 2026-12-24, circuits and benches of commit ea3451e).

### Read access against the sense-enable setting

![access against SES](img/access_ses.png)

The read bench simulates the whole macro at the chosen setting only (SES is tied in the deck); the
other settings are that access moved by the delay line's own steps (sedelay block bench), an
estimate that keeps the sense amplifier's time of the chosen setting and so is optimistic at
earlier settings, where the split at SE is smaller. Setting 1 is used at every corner.

### The drawn tile

![the 2x4 tile](tile2x4.png)

2 rows x 4 columns of cells under the kit's ordinary logic rules; cell pitch 9.53 um x 4.925 um
(46.94 um2), tile 38.12 um x 9.85 um, P1 and P3 drawn as four 0.75 um fingers in one strip. The
cells' n-well is one well a tile on its own net, VNW, with two taps a cell on a Metal3 rail between
the rows (the well bias below). DRC clean and LVS match, 96 devices and 13 ports (`signoff run
signoff/tile.toml` in the clean-clone run of commit ce1c67a, 2026-12-25); QN's and Q's drains are
1.55 um from S0's and S1's (spacing bench, same run). Extracted wire a cell (`signoff run
signoff/tile.toml --only drc,lvs,pex`, 2026-12-25, the same tile): Q 4.02 fF, QN 4.21 fF, S0
2.98 fF, S1 3.27 fF; bitlines 0.67 fF (BL) and 0.78 fF (BLN), wordline 1.11 fF; the VNW net
24.1 fF of wire in the tile.

### The well bias

![the n-well's bias](img/wellbias.png)

Every pMOS of the array has its body on the n-well VNW, which the well bias generator
(spice/wellbias.sp) holds below VDD: a diode-connected 10/0.13 pMOS from VDD to VNW and a
0.15/200 nMOS sink, so that VDD - VNW is the diode's |Vgs| at the sink's current and follows
|Vtp| over corner and temperature: most forward bias where the pMOS is slow and cold, least at
fast and hot, where hold SNM has least margin. Left: the settled level, DC, the whole array's well
(256 cells' junctions and the well's junction to the substrate, spice/wellload.sp) as its load;
at ss 1.08 V -40 C 0.405 V (budget: at least 0.25 V), at most 0.405 V anywhere (budget 0.45 V),
0.053 V at ff 1.32 V 125 C and 0.069 V at sf 125 C (budget 0.2 V at fast and hot). The
generator draws 0.06-0.25 uA (0.13 uA at tt 27 C). Right: start-up from a 100 ns supply ramp at
ss 1.08 V; near its level the well is held only by the diode's conductance (a time constant near
2 us at 125 C), so a start-up aid, a copy of the generator about ten times stronger, is switched
onto VNW while a power-on timer runs: 2 us after the ramp the level is within 2.72 mV of its DC
value at 125 C and 0.08 mV at -40 C (1 us ramp, the worse; budget 10 mV; benches/wbstart.sp,
clean-clone `.ci/run` of commit ce1c67a). Runs named in
the plot's caption; the rows wellbias_floor, wellbias_ceiling, wellbias_fast_hot(_1v08),
wellbias_current and wellbias_startup hold them at each sign-off (figure table above).

The bias moves the array's figures: at ff 1.32 V 125 C the standby current rises above the
26.61 uA measured without the bias (P1/P3 4.0 um, clean-clone run of commit b648336) to 30.47 uA
(row standby_current, clean-clone `.ci/run` of commit ce1c67a): the bias forward-biases the
array's p+ source junctions and lowers every pMOS threshold of the array, the generator adds
its own current (at most 0.25 uA), and P1/P3 went from 4.0 to 3.0 um between the two runs; no run
splits the rise among these. Hold SNM with the
generator's level is in the table above, and with the well held at the 0.45 V ceiling itself at
ff 1.08 V 125 C the worst of 50 samples is 167.25 mV (a copy of the hsnm bench, 2026-12-25). The
kit's diode models give no bipolar action in forward direction: the latch-up margin of a well
forward biased by up to 0.42 V (ss 1.32 V -40 C) is not simulated. A strike's charge collected
by a p+ drain in the well reaches the well: a strike lifts or lowers VNW by about 23 mV, which the
generator restores in about a microsecond (docs/failures.md, The strikes lifted the shared well).

### Strike recovery and write completion

![recovery and write completion](img/recovery.png)

The strike bench's longest recovery (strike to the last instant at which Q - QN or S1 - S0 has
the wrong sign) over its 24 struck cases and its longest write completion (wordline opening to
both differences staying in the written sign beyond 90 % of their settled values) over its 48
cell writes, at the five corners and at ss 1.08 V -40 C, the crossing where the weak 0 is highest.
The hardest case is a strike 0.5 ns after a read at ss -40 C, with QN's weak 0 still lifted to
0.55 V by the read: recovered in 3.69 ns (limit 5 ns, project row); the writes complete within
13.25 ns of their wordline at ss -40 C (limit 20 ns) and 3.53 ns at the five corners (clean-clone
`.ci/run` of commit ce1c67a). The writes of 1 in the bench's columns 0 and 1 take 12-13 ns at ss
-40 C, those of 0 about 5 ns; the mismatch bench's write of its critical cell completes in
3.52-4.11 ns there (wrmm, 50 samples, same run). Runs named
in the plot's caption; CI's figures in the table above.

## Supply current by block

<!-- supply current by block: from the supply bench's run (benches/supply.sp, row supply_current); rewrite from its next run -->
Average current of each block class at 50 MHz, tt, 1.2 V, 27 C, in uA, from the supply bench
(benches/supply.sp), whose mean is the figure of the row supply_current: the macro with each block
class of the periphery on its own supply pin (spice/sram16x16_split.sp, generated from the macro
level, same devices and nets) and all 256 cells as transistors with their drawn wire (the 11
extracted tiles and 168 schematic cells carrying the tile's extracted node wire, Q 4.02, QN 4.21,
S0 2.98, S1 3.27 fF: spice/cell12t_drawn.sp), the array's n-well from the well bias generator on
VDDA. A start-up read of word 15 is left out; then words 0-3 are written with the checkerboard
(every write flips its 16 cells, which start in the inverse) and words 4-7 read, so that A0-A3
toggle at the checkerboard's rates; each supply is averaged over the 4 write cycles and over the 4
read cycles. Run: the clean-clone `.ci/run` of commit ce1c67a, 2026-12-25, tiles extracted, other
blocks schematic.

| block class (supply pin) | write cycles | read cycles | mean of the two |
|---|---|---|---|
| array and its well bias generator (VDDA) | 20.37 | 0.95 | 10.66 |
| ctrl: PREN, ACT, WACT, SEEN (VDD_CTRL) | 16.63 | 11.30 | 13.97 |
| rowdec: latches, predecode, wordline drivers, dummy row, assist (VDD_DEC) | 6.85 | 9.27 | 8.06 |
| sedelay (VDD_SED) | 0.00 | 5.00 | 2.50 |
| precharge x16 (VDD_PC) | 14.82 | 10.17 | 12.50 |
| wdrv x16 (VDD_WD) | 17.93 | 1.48 | 9.70 |
| senseamp x16, with their output loads (VDD_SA) | 0.15 | 13.64 | 6.89 |
| all supplies | 76.74 | 51.81 | 64.28 |

Writes cost most: each one flips 16 cells from VDDA and pulls one bitline of each column to
ground, which the precharge restores at full swing, while the control swings PREN and WACT across
the 16 columns; in reads the sense amps and the control take the largest shares, then the row
decoder, the precharge (the return of the read split) and the SE delay. The array's read average
is now 0.95 uA (it was -0.16 before the well bias): the swings of a write's lines move the n-well,
which the well's junctions to VDDA bring back in the reads that follow. The mean, 64.28 uA, misses
the 60 uA limit (signoff/pending). Per cycle at tt: the start-up read 158.2 uA (left out), the
first write 68.8 and the later writes about 79.4, the first read after the writes 63.2 and the
later reads about 48.7. Against the run before the well bias (64.66 uA, P1/P3 4.0 um, clean-clone
run of commit b648336): the array's write share fell 21.78 to 20.37 uA with P1/P3 at 3.0 um, the
read share rose -0.16 to 0.95 uA, the write drivers 18.99 to 17.93 uA. The same bench at the other
corners was run with the earlier cell only (2026-12-25, working tree after commit e71d55a: ss 125 C
59.36, ff -40 C 71.14, sf 125 C 65.49, fs -40 C 65.56 uA), not with the well bias.
<!-- end of supply current by block -->

## Radiation hardness

- Recovery: 70 fC on QN (Q in state 0), S0 and S1, and 50 fC on S0 and S1 together, both stored
  values, from three starts (.ic; written and struck 20 ns later; struck 0.5 ns after a read): no
  flip at the five corners on the extracted tile, and none at ss, 1.08 V, -40 C, a crossing that
  none of the five corners holds (project rows strike_*_cold), every case back within 5 ns
  (strike_recovery rows); a struck row read again in the next cycle or 5 ns after the strike
  keeps its data (reread rows; figure table).
- Failure probability: the strikemc bench strikes every cell of one drawn tile once after a real
  write, 70 fC on QN/Q, S0 and S1 and 50 fC on S0 and S1 together, both stored values, and counts
  a sample as failed if any cell flipped. The reference cell's published case (its Table I) is
  40 fC on S0 and S1 together over 1000 Monte Carlo samples with no flip; this bench's strike set
  covers it with a larger charge (50 fC on each) rather than at 40 fC itself. `make
  sweep-strikemc` runs it over N fixed-seed samples at ss and ff (N = 1000 by default); results in
  runs/strikemc/.
- Critical charge over mismatch: `make sweep-qcrit` (runs/qcrit/).

<!-- sweeps: results of make sweep-strikemc and make sweep-qcrit -->
Sweeps run so far, small, to show the targets work (2026-12-24, circuits and benches of commit
4e99937, the P1/P3 8.0 um cell and SES 3; not rerun with the 4.0 um cell; full records in runs/):

| sweep | command | samples | result |
|---|---|---|---|
| strikemc, ss_1v08_125c | `make sweep-strikemc N=20 STRIKEMC_CORNERS=ss_1v08_125c SWEEP_J=1` | 20 | 0 of 20 samples flipped any cell (unwritten 0 in every sample); excursion 1896-1900 mV |
| qcrit, ss_1v08_125c | `make sweep-qcrit N=4 QCRIT_CORNERS=ss_1v08_125c SWEEP_J=1` | 4 | QN/Q, S0, S1, S0+S1: nothing flips up to the 200 fC bound in any sample (bracketed 0); 6T 6.25-7.03 fC |

The default sweep (N = 1000 at ss and ff) has not been run.
<!-- end of sweeps -->

## What changed from the cell's original 65 nm design, and why

The reference cell was designed and simulated in a 65 nm twin-well process at 1.2 V, room
temperature. Here it runs on 130 nm sg13_lv devices from 1.08 to 1.32 V and
-40 to 125 C, and the following changed:

1. **pMOS thresholds against a 1.08 V supply.** The cell keeps its 0 through pMOS devices (the
   access devices P5/P6 in a write, P7/P8 in hold), which pass a 0 only down to about |Vtp|. On
   SG13G2 |Vtp| is 0.45 V at tt 27 C and up to 0.57 V at ss -40 C (one-device DC runs of the
   design review), about half of a 1.08 V supply. Two things follow that the 65 nm figures do not
   show, with the cell's well on VDD: a write without the assist cannot flip the S0/S1 pair at
   1.08 V cold (P3, gated by Q's weak 0, has no overdrive against N3), and after a strike on S0 or
   S1 at cold the pull-up P1 (gated by QN's weak 0) barely holds S1 against N1 (the S-pair race).
   The unassisted write is kept on record (wrua bench, row write_unassisted: lowest V(Q) in a
   10 ns wordline at VSS): with the well on VDD 0.537 V at ss -40 C, where the S pair did not flip
   (clean-clone sign-off run of commit 90a8c46); with the well's bias (item 6) 0.459 V there, and
   the whole cell, S pair included, flips at ss and fs at both temperature ends (clean-clone
   `.ci/run` of commit 1ecf983, wrua's flipped and s_flipped).
2. **The S pair sized for the race and the current: P1/P3 3.0/0.13 um** (four 0.75 um
   fingers), N1/N3 weak (0.15/2.0 um). Without the well's bias (item 6) strikes right after a
   read at ss 1.08 V -40 C left S1 - S0 inverted 5 ns after the strike with P1/P3 at 1.0 to 8.0 um
   on the drawn tile; 4.0 um met the strike rows at the five corners (docs/failures.md, "The S
   pair stayed inverted after a strike at 1.08 V cold" and "Strikes and writes at ss 1.08 V -40 C
   on the extracted tile"). With the bias 3.0 um recovers every case there within 5 ns and 2.0 um
   does not, so P1/P3 went to 3.0 um for the supply current (docs/failures.md, "P1/P3 re-sized to
   the margin the bias leaves"). The access devices are 0.45/0.13 and P7/P8 and N2/N4 0.6/0.13 (a
   read lifts QN less and it settles sooner). Costs: the cell is 46.94 um2 drawn (the reference
   cell is 3.45 um2 in 65 nm), and the wide gates on Q and QN add to every write's charge.
3. **A write assist.** In a write the selected wordline goes about 0.12-0.13 V below VSS: the row
   drivers' pull-down source is bootstrapped by a kit MIM capacitor. Its depth was sized on the
   one-column assistv bench, where the row's other cells are gate loads, to keep every lv device
   within 1.5 V at 1.32 V (row assist_device_voltage, table above). With the whole row of cells
   on their bitlines the wordline falls further, and on the whole macro the 1.5 V figure fails at
   1.32 V at ss -40 C and at tt 27 C. With the assist every mismatch sample writes within the
   10 ns wordline at ss 1.08 V, both temperature ends (wrmm bench).
4. **The drawn spacing rule.** The pairs S0-QN and S1-QN (state 1), and S0-Q and S1-Q (state 0),
   cannot recover from a charge shared between them; the reference cell keeps QN's drains 1.5 um
   (its charge-sharing range) from S0 and S1. The drawn tile keeps QN's and Q's drains at least
   1.5 um from S0's and S1's in every cell: 1.55 um, measured on the GDS by the spacing bench
   (qn_spacing and q_spacing rows).
5. **The known weakness stays.** The reference cell's own Section III-B names the weak 0 through
   P7/P8 (a leaking P4-P8-N4 path) and a slow read through two series devices; both are here too.
   The read meets its limit with margin (2.21 ns at ss against 8 ns); the weak 0 is why 1 to 3
   and 6 were needed.
6. **The weak 0 against |Vtp| at 1.08 V cold: a forward-biased n-well.** At 1.2 V and room
   temperature in 65 nm the weak 0 that P7/P8 pass is a small fraction of the supply. Here, at
   1.08 V and -40 C on the slow corner, it sits at about |Vtp|: 0.53-0.55 V after a write and
   0.60 V right after a read, so P1/P3, gated by it, are subthreshold, and a strike into the low S
   node stranded the S pair 14-17 ns, past the 5 ns judge, while a write's S pair completed
   15-37 ns after its wordline. Wider P1/P3, other N1/N3 lengths, a wider P7 and the S/Q wiring
   did not recover it in time (docs/failures.md). The array's n-well is therefore held below VDD
   by the well bias generator (The well bias, above): 0.405 V at ss 1.08 V -40 C, little at fast
   and hot. Every pMOS threshold of the array falls, the weak 0 falls to 0.45 V after a write, and
   the cold crossing recovers within 3.7 ns with writes complete within 13.3 ns. The 65 nm cell
   had one well on VDD; this one has its array's well on its own net, a generator with a start-up
   aid, and the well's taps drawn apart from VDD.

## What does not apply

The macro has no feedback amplifier (the sense amplifier is a clocked latch), so no stability
row applies. Its one self-biased block is the well bias generator, whose start-up from power-up
is a row (wellbias_startup, The well bias above). No noise figure
is given: ngspice's devices are silent in transient and the macro is clocked.

## The real-number model

<!-- model: figures of the real-number model (model/sram16x16_rn.sv) against the transistors -->
`model/sram16x16_rn.sv` is a real-number SystemVerilog model of the macro at its pins (docs/model.md):
a read's bitline split grows as I_read t / C_bl from the wordline edge, SE follows the wordline by
the dummy wordline, the delay line's setting-0 delay and SES steps, a read is right when the split
at SE clears the sense amps' offset bound (trip point plus 4 sigma of the untrimmed offset,
166 mV), and Q follows SE by the sense amp's resolve time; a write flips the cell when its
wordline pulse is at least the write time. Like the macro it takes A, WE and D at CLK's fall. Its
parameters come from block decks at the same corner in each run (the column, the SE delay line,
the sense amp). The model bench compares its read access with the transistors' at each corner and
runs the full 256-bit March C- (three backgrounds) on it.

| corner | transistors' access (ns) | model's access (ns) | error (%) | model's split at SE (mV) | March errors |
|---|---|---|---|---|---|
| tt_1v20_27c | 1.275 | 1.186 | 7.0 | 526 | 0 of 3840 bits |
| ss_1v08_125c | 2.211 | 2.047 | 7.4 | 453 | 0 |
| ff_1v32_m40c | 0.803 | 0.757 | 5.8 | 615 | 0 |
| sf_1v08_125c | 1.712 | 1.612 | 5.8 | 508 | 0 |
| fs_1v08_m40c | 1.513 | 1.363 | 10.0 | 405 | 0 |

Clean-clone `.ci/run` of commit 1ecf983, 2026-12-25, the cell with the well's bias and P1/P3
3.0 um (rows model_access, at most 15 %, and model_march, 0; the model bench's printed figures);
the figures before the bias, with the P1/P3 4.0 um cell, are in docs/model.md (run of commit
62b8512). The model is
optimistic by 6-10 %: its sense amp resolves from the split at SE alone. The planted fault
sa_pair_length (one sense amp input 2.0 um long) must make the model's March fail: its offset
bound then exceeds the split.
<!-- end of model -->

## The March C- self-test controller

<!-- controller: bench, reset test and the routed controller's timing and layout picture -->
`rtl/march_cminus.sv` runs March C- (either(w0); up(r0,w1); up(r1,w0); down(r0,w1); down(r1,w0);
either(r0)) over the 16 words for three data backgrounds (solid, solid inverted, checkerboard),
480 operations, one a cycle on the macro's CLK; it drives A, WE and D from registers just after a
rising edge, so the macro takes them at the fall of that cycle, and compares a read's Q at the
next rising edge (Q valid about 13 ns after the issuing edge at tt; 18.5 ns is the flow's budget).
Ports: clk, rst (synchronous), start; A, WE, D, Q to the macro; busy, done, fail (sticky) and
fail_addr (the first word that read wrong). docs/controller.md has the whole description.

![the routed controller](img/march_layout.png)

Routed with OpenROAD-flow-scripts on the kit's standard cells (ihp-sg13g2 platform, slow and fast
Liberty, 5 % derate, 20 ns clock): 30 flip-flops, a design area of 3819 um2 at 45 % utilization,
a die of 128.8 um x 128.8 um. Runs of 2026-12-24 with the controller as it is now (`signoff sim`,
sources of commit 47e54b6): self-checking logic bench around the model, 12 cases (fault-free and
stuck-at, transition and coupling faults), failures 0; outputs unknown after reset 0 (RTL and
routed netlist); setup slack 0.149 ns (slow), hold slack 0.180 ns (fast); detailed-router and
antenna violations 0; the figure table above holds the same figures from the clean-clone run of
commit 90a8c46. The controller before, which compared two edges after a read, had setup 0.312 ns
and hold 0.162 ns (clean-clone run of commit 62b8512).
A co-simulation of the transistor macro with the controller (`make cosim`, ngspice d_cosim with
Icarus, tt) and the controller against the macro's pin timing over the whole March C- (`make
cosim-timing`) are in docs/controller.md.
<!-- end of controller -->
