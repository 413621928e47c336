# The real-number model

`model/sram16x16_rn.sv` (module `sram16x16_rn`) is a real-number SystemVerilog model of the
macro at its pins: `CLK, A[3:0], WE, D[15:0], Q[15:0], SES[3:0]`, no supplies. CLK high is the
precharge phase and CLK low the access phase, one access a 20 ns cycle. A, WE and D are taken at
CLK fall, as the macro's input latches (open while CLK is high), so an operation driven just
after a rise is done in that cycle. A write stores D at A; a read drives Q with the word at A after the access time and
holds it until the next read's (the macro's output latches). All 256 bits are stored.

Its parameters are reals read at time 0, one plusarg each (`+t_wl_ns=...`); a missing one is
`$fatal`. They come from block simulations at the corner being judged
(`python/rhbd/model_params.py`, `extract(workdir)` and `plusargs(params)`), never from a typed-in
figure, except the sense amp's offset sigma (below).

## Equations

A read, with t = 0 at CLK fall:

| quantity | equation |
|---|---|
| wordline edge | t_wl |
| bitline split | v_split(t) = I_read (t - t_wl) / C_bl, at most VDD (uA x ns / fF = V) |
| sense enable | t_se = t_wl + t_wldum + t_se0 + SES x t_step |
| decision | right when v_split(t_se) > os_bound; otherwise every bit of the word is unknown (x), which the March counts as an error |
| output | Q = the word at t_se + t_sa |
| access (as the read bench: wordline edge to Q) | t_access = t_wldum + t_se0 + SES x t_step + t_sa |

A write: the wordline is open from CLK fall + t_wl to the following CLK rise + t_wloff; the cell takes
D when that pulse is at least t_write, and keeps its old value otherwise.

Supply: each cycle draws q_read or q_write; the model prints the average current over the run
(`model_i_avg_ua`, fC / ns = uA). No row judges it.

## Parameters and the block run that gives each

Three decks, written by `model_params.py` into the bench's run folder and simulated through
`$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` at the corner (schematic blocks; the benches share no
results):

- **column**: the circuit of `spice/column16.sp` (16 cell12t on one bitline pair with a wlload on
  every wordline, precharge, wdrv, senseamp, the real rowdec, sedelay and ctrl, the control lines'
  loads, the chosen SE setting of `spice/ses.sp`) with 0 V ammeters between each bitline and the
  critical cell (row 15, farthest from the periphery), and the shared periphery, the column's own
  periphery and the cells on three supplies. Four 20 ns cycles at row 15: write 0 (the cell starts
  at 1), read, write 1, read.
- **sed**: sedelay alone, IN driven as WLDUM by a kit buffer, OUT loaded as the macro's SE line
  (one senseamp, the other 15 amps' SE gates and the wire as column16 has them, a kit inverter);
  settings 0 and 15 in one session (alterparam).
- **sa**: senseamp alone, bitlines through 50 kOhm on 15 fF each (the load of `benches/sa.sp`),
  Q on a kit inverter and 5 fF; one session: two bisections of 13 steps over -600..+600 mV
  (0.15 mV), each step a read that sets Q to the other value and then the read at the searched
  split; then a read at plus and at minus the column's split at SE, whose SE and Q go to files
  for the resolve time (no turn of Q: 1000 ns, an unresolved read, not a crash).

| parameter | meaning | deck and measure |
|---|---|---|
| vdd_v | supply | the corner |
| t_wl_ns | CLK fall to WLN15 fall (50 %) | column, the latest of the four cycles |
| t_wloff_ns | CLK rise to WLN15 rise at the end of a write | column, the earlier of the two writes |
| t_wldum_ns | WLN15 fall to WLDUM fall (50 %) | column, reads, the later |
| t_se0_ns | SE delay at setting 0, IN fall to OUT rise (50 %) | sed |
| t_step_ns | (delay at 15 - delay at 0) / 15 | sed |
| i_read_ua | charge into the cell from the falling bitline between WLN15's fall and SE's rise, over that time | column, the read whose line falls slowest |
| c_bl_ff | the same charge over the line's fall in that window (C = Q / dV) | column, the same read |
| os_bound_mv | max(trip_up, -trip_dn, 0) + 4 sigma_os | sa, and the offset's mismatch run (below) |
| t_sa_ns | SE rise to Q (50 %) at plus and minus the column's split at SE, the slower (1000 ns when Q does not turn) | sa |
| t_write_ns | WLN15 fall to the last of Q, QN, S0, S1 past VDD/2 the written way | column, the slower write (1000 ns when a write never flips the cell) |
| q_read_fc, q_write_fc | charge a cycle of the macro: the shared periphery (ctrl, rowdec, sedelay) once plus 16 times the column's own (cells and wlloads, precharge, wdrv, senseamp), the worst read and the worst write cycle after the first (which holds the start from uic) | column |

## Offset bound

os_bound = max(trip_up, -trip_dn, 0) + k x sigma_os, with k = 4.

- trip_up and trip_dn are the least splits the sense amp reads right at the corner (bisection in
  the sa deck): above trip_up a read turns Q from 0 to 1, below trip_dn from 1 to 0. Without
  mismatch they sit at +-0.51 mV (ss, model bench below). A search that ends within two steps
  of its range's end (+-600 mV) has found no trip point inside it; that trip is taken as the
  full supply, so that no split the model can give clears the bound (`x_trip_clipped` = 1).
- sigma_os is the sense amp's untrimmed offset sigma, which a run without mismatch cannot give.
  It comes from a mismatch run of the same search (`model/offset.toml`, a plain deck written by
  `python3 -m rhbd.model_params offset-deck`, -150..+150 mV in 0.15 mV steps, 40 fixed-seed
  samples; run outside CI). The larger of the two corners run is typed into
  `model_params.SIGMA_OS_MV` (41.4 mV), with the run named beside it.
- k = 4: the macro has 16 sense amps and each reads both ways, so the chance that any one of them
  has |offset| > 4 sigma is 16 x 6.3e-5 = 1e-3.

Offset runs (`signoff sim model/offset.toml saos --samples 40`, schematic sense amp, the deck of
commit 9d915c2, 2026-12-24):

| corner | trip_up sigma | trip_dn sigma | trip_up range over the samples |
|---|---|---|---|
| tt_1v20_27c | 40.5 mV | 40.6 mV | -86.4 .. +50.3 mV |
| ss_1v08_125c | 41.3 mV | 41.4 mV | -86.8 .. +52.4 mV |

So 4 sigma = 165.6 mV and os_bound = 166.1 mV at every corner run (trip points +-0.51 mV). This sigma is four times the
plan's budget of 10 mV and above the sense amp's own note (">= 24.5 mV", a sweep clipped at +-31
mV): the amp traded offset for charge (spice/senseamp.sp). The split at SE, 490-570 mV at the
chosen setting, still clears it at every corner (figures below).

## The bench

`signoff sim signoff/sram.toml model --corner C` (a command bench, `python3 -m rhbd.model_bench`,
its cells the blocks it simulates): the three decks, then the transistors' read access at the
same corner, simulated in the bench, then the model's March C- in Icarus.

- **Transistors' read access**: the whole macro as `benches/read.sp` builds it (the read bench's
  own stimulus, circuit and start, imported from `scripts/gen_benches.py`), with the read bench's
  definition: WLN15 (50 %) to Q15 (50 %) at row 15, column 15, reading 1 after a 0 and 0 after a 1,
  the worse. Four cycles instead of the read bench's six: write word 15 = all 1, read it (timed),
  write word 15 = all 0, read it (timed); the output latches start at 0, so each timed read turns
  Q over as in the read bench. Same figure: 2.2868 ns at tt_1v20_27c (read bench 2.2870 ns, its
  reads of 1 2.2188 / 2.2169 ns) and 4.0220 ns at ss_1v08_125c (read bench 4.0219 ns) (signoff
  sim of read and of model, 2026-12-24, commits 9d915c2 and 81d6a54). It costs two thirds of
  the read bench, and runs on KLU (the same figures, about 20 % faster; bench time below).
- **March C-**: `model/tb_march_model.sv`, {either(w0); up(r0,w1); up(r1,w0); down(r0,w1);
  down(r1,w0); either(r0)} over the 16 words with the backgrounds solid 0, solid 1 and the
  checkerboard (0x5555 in even words, 0xAAAA in odd ones), at the SE setting of `spice/ses.sp`; a
  read is checked bit by bit with `!==`, so an unknown bit is an error; 3840 bits a run.
- Printed: `t_access_err_pct` = |model - transistors| / transistors x 100 (row model_access, at
  most 15), `march_errors` (row model_march, 0), and beside them the transistors' access, the
  model's access and split at SE, its supply current, every parameter (`p_*`) and the checks
  (`x_*`: the column's own SE time and split, the read current of each value). The bench exits
  non-zero when a simulation, the Icarus compile or run fails, or a figure is missing.
- A timed transistor read that has not turned Q15 the asked way by the end of its access phase
  is no read: its access is printed as 1000 ns and `t_access_err_pct` as 100 (the row fails,
  whatever the model gives), and the bench goes on to the model's March. The planted fault
  sa_pair_length (one sense amp's BLN input 2.0 um long) does this at tt with SES = 1: the
  transistors' read of 0 never turns, and the model, its offset bound above the split, reads
  every bit unknown: march_errors 3840 (signoff sim of the patched copy, tt_1v20_27c,
  2026-12-24). Before this rule the bench stopped at the failed measure, and signoff's fault
  check found no row that went from pass to fail (clean-clone run of commit 62b8512).

## Figures

Model bench at the five corners in the clean-clone sign-off run of commit 62b8512 (2026-12-24;
schematic blocks and the drawn tile extracted; SES = 1). Transistors = the macro's read access
simulated in the bench. That run's model took A, WE and D at CLK's rise; taking them at CLK's
fall, as now, moves no access or March figure below and the model's supply current by under
0.1 uA (the clean-clone run of commit 90a8c46, the model as it is now: the same access figures,
tt 61.94 uA, fs 61.29 uA).

| corner | transistors, ns | model, ns | t_access_err_pct | march_errors | split at SE, mV | os_bound, mV | model supply, uA | bench time |
|---|---|---|---|---|---|---|---|---|
| tt_1v20_27c | 1.2762 | 1.1866 | 7.02 | 0 | 488.5 | 166.1 | 61.9 | 314 s |
| ss_1v08_125c | 2.2136 | 2.0462 | 7.56 | 0 | 423.0 | 166.1 | 57.8 | 301 s |
| ff_1v32_m40c | 0.8039 | 0.7559 | 5.97 | 0 | 577.6 | 166.1 | 66.8 | 312 s |
| sf_1v08_125c | 1.7107 | 1.6122 | 5.76 | 0 | 490.7 | 166.0 | 62.9 | 265 s |
| fs_1v08_m40c | 1.5141 | 1.3626 | 10.01 | 0 | 356.8 | 166.1 | 61.2 | 295 s |

Parameters (same runs):

| corner | t_wl | t_wloff | t_wldum | t_se0 | t_step | i_read, uA | c_bl, fF | t_sa | t_write | q_read, fC | q_write, fC |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_1v20_27c | 0.943 | 0.499 | 0.007 | 0.363 | 0.494 | 10.62 | 18.79 | 0.322 | 1.278 | 624 | 1852 |
| ss_1v08_125c | 1.561 | 0.829 | 0.011 | 0.599 | 0.884 | 5.727 | 20.23 | 0.552 | 2.323 | 594 | 1718 |
| ff_1v32_m40c | 0.599 | 0.322 | 0.005 | 0.231 | 0.315 | 18.28 | 17.42 | 0.206 | 0.714 | 683 | 1988 |
| sf_1v08_125c | 1.188 | 0.642 | 0.010 | 0.436 | 0.738 | 7.833 | 18.90 | 0.428 | 1.410 | 739 | 1779 |
| fs_1v08_m40c | 1.189 | 0.623 | 0.008 | 0.477 | 0.486 | 6.942 | 18.91 | 0.391 | 2.748 | 535 | 1914 |

Times in ns. The chosen SE setting is 1 (spice/ses.sp) at every corner. i_read is the mean
current over the wordline-to-SE window, so it is larger at the earlier setting 1 than it was at
setting 3 (6.3 uA at tt, commit 767d47c).

What the figures say:
- The model's access is 6-10 % short of the transistors' at every corner, always on the same
  side, and the most at fs (10.0 %, limit 15 %). Two parts: SE comes earlier in the model,
  because the sed deck drives IN with a kit buffer's sharp edge where the macro's WLDUM is a
  driver on a loaded dummy line; and the sense amp resolves faster in the sa deck than in the
  macro, whose SE edge is the slower one of a line with 16 amps on it. At setting 1 SE comes one
  step after the delay line's setting-0 delay, so these fixed parts weigh more against the
  shorter access than at setting 3 (4-6.5 % there).
- The split at SE clears the offset bound by 190-410 mV at every corner; fs (fast nMOS, slow
  pMOS, -40 C: the pMOS read path is weakest) has the least split.
- Writes take 0.7-2.7 ns of a wordline pulse of 9.3-9.7 ns (10 ns + t_wloff - t_wl).
- The model's supply current over the March (half reads, half writes) is 58-67 uA; the
  checkerboard bench gave 63.48 uA at tt on transistors in the same run. No row judges the
  model's figure.
- Bench time: 265-314 s a corner in that run, most of it the transistors' read of the whole
  macro (on KLU), over the plan's 3 minutes a corner.

![model against transistors](model.png)

`docs/model.png` is written by `python3 model/plot_model.py docs/model.png
build/signoff/sram/spec/model/*/command.log` from the five runs above (the run folders of the
clean-clone sign-off run of commit 62b8512).

## Planted fault

`tests/faults/sa_pair_length.patch` ([[fault]] with fails = "spec:model_march"): the sense
amp's BLN-side input device XM2 typed 2.0 um long where XM1 is 0.2 um. The sa deck's bisection
then finds trip points hundreds of mV off centre, the offset bound rises above the split at SE,
and every read of the model is unknown. With SES = 1 the transistors' own read of 0 does not turn
Q15 either. At tt_1v20_27c (signoff sim on a patched copy of commit 9bafec9, 2026-12-24): offset
bound 752.6 mV against a split of 482.2 mV, march_errors = 3840, model_march fails; the
transistors' access printed as 1000 ns and the model's as its equation's 1000.9 ns, so the access
error came out at 0.09 % and model_access passed on two reads that never happened. Since commit
19d9a53 a transistor read that never turns Q gives 100 % (unit test
test_no_transistor_read_is_no_agreement; the patched run was not repeated). Without the patch the
same corner gives 0 errors and 7.02 %.
In the clean-clone run of commit 62b8512 the bench stopped at the failed measure at three of the
five corners, and signoff found no row of the fault that went from pass to fail (a failed fault
check); the no-read rule above is the fix. With SES = 3 and P1/P3 8.0 um the transistors still
read and the fault gave march_errors 3840 at ss and ff (commits e72883f and 82b9280).
