# co-simulation: sram16x16 and the March C- controller at tt_1v20_27c, 4 words of r0,w1

Command: `make cosim COSIM_WORDS=4` (ngspice -b build/cosim/words4/cosim.sp, written by cosim/gen_deck.py; the controller compiled by iverilog -g2012)  
ngspice started 2026-12-24 16:12:27 UTC, finished 2026-12-24 17:24:26 UTC, exit status 0; checked 2026-12-24 17:24 UTC, checker exit status 0 (0: every check met); commit 8d75f76; the simulated sources (cosim/gen_deck.py, cosim/cosim_top.sv, rtl, spice, scripts/gen_levels.py) as of commit 47e54b6.

Checked (cosim/check_cosim.py): the operations at the macro's pins (A, WE, D sampled 9 ns after each clock edge) are M0 w0 over the 16 words and then M1 r0,w1 in order; CLK rises within 0.5 ns of each planned edge; every read's Q at the end of its own cycle (19 ns after its edge), just before the controller's compare edge, equals the word last written there, the cells' start word 16'hFFFF before any write (a bit between 40 % and 60 % of VDD counts as unknown, and wrong); the controller's fail stays 0 and busy 1 at every 0.1 ns point from the first operation's edge to the end. Not checked: that each read fired (Q is held from the read before, and M1's r0 reads all return 16'h0000 after the first; the first read's 16'h0000 follows the 16'hFFFF of the idle reads of word 0 before the start), and the cells' states at the end.

```
read 16 word 0 at 380.0 ns, end of its cycle, before the compare edge (399.0 ns): Q=0000 unknown=0000 want 0000: ok
read 18 word 1 at 420.0 ns, end of its cycle, before the compare edge (439.0 ns): Q=0000 unknown=0000 want 0000: ok
read 20 word 2 at 460.0 ns, end of its cycle, before the compare edge (479.0 ns): Q=0000 unknown=0000 want 0000: ok
read 22 word 3 at 500.0 ns, end of its cycle, before the compare edge (519.0 ns): Q=0000 unknown=0000 want 0000: ok
ops_planned = 24
ops_checked = 24
sequence_errors = 0
clock_errors = 0
reads_checked = 4
q_samples_checked = 4
read_bit_errors = 0
controller_fail = 0
busy_errors = 0
cosim_failed = 0
```

ngspice's figures:

```
t_last_ns = 5.45E-07
i_vdda_ua = 14.2611
i_vdd_ua = 49.6333
```
