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

Model bench at the five corners (`signoff sim signoff/sram.toml model --corner C`, schematic
blocks and the drawn tile extracted, 2026-12-24; tt at commit 767d47c, the others at commit
81d6a54; the commits between change tests, the plot and docs only). Transistors = the macro's read
access simulated in the bench.

| corner | transistors, ns | model, ns | t_access_err_pct | march_errors | split at SE, mV | os_bound, mV | model supply, uA | bench time |
|---|---|---|---|---|---|---|---|---|
| tt_1v20_27c | 2.2868 | 2.1727 | 4.99 | 0 | 568.5 | 166.1 | 68.2 | 316 s |
| ss_1v08_125c | 4.0220 | 3.8143 | 5.16 | 0 | 493.9 | 166.1 | 63.8 | 369 s |
| ff_1v32_m40c | 1.4469 | 1.3857 | 4.23 | 0 | 666.8 | 166.1 | 73.6 | 392 s |
| sf_1v08_125c | 3.2424 | 3.0882 | 4.76 | 0 | 567.3 | 166.0 | 74.7 | 315 s |
| fs_1v08_m40c | 2.4953 | 2.3352 | 6.42 | 0 | 419.4 | 166.1 | 66.8 | 345 s |

Parameters (same runs):

| corner | t_wl | t_wloff | t_wldum | t_se0 | t_step | i_read, uA | c_bl, fF | t_sa | t_write | q_read, fC | q_write, fC |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_1v20_27c | 0.954 | 0.513 | 0.007 | 0.363 | 0.494 | 6.289 | 20.48 | 0.321 | 1.500 | 682 | 2047 |
| ss_1v08_125c | 1.581 | 0.856 | 0.012 | 0.599 | 0.884 | 3.343 | 22.09 | 0.551 | 2.702 | 656 | 1897 |
| ff_1v32_m40c | 0.605 | 0.330 | 0.005 | 0.231 | 0.315 | 10.70 | 18.93 | 0.206 | 0.851 | 741 | 2204 |
| sf_1v08_125c | 1.200 | 0.661 | 0.011 | 0.436 | 0.738 | 4.390 | 20.59 | 0.427 | 1.703 | 910 | 2076 |
| fs_1v08_m40c | 1.205 | 0.640 | 0.008 | 0.477 | 0.486 | 4.442 | 20.60 | 0.390 | 3.009 | 577 | 2094 |

Times in ns. The chosen SE setting is 3 (spice/ses.sp) at every corner.

What the figures say:
- The model's access is 4-6.5 % short of the transistors' at every corner, always on the same
  side. Two parts: SE comes earlier in the model (ss: t_wldum + t_se0 + 3 t_step = 3.26 ns
  against 3.38 ns in the macro and 3.43 ns in the column deck) because the sed deck drives IN
  with a kit buffer's sharp edge where the macro's WLDUM is a driver on a loaded dummy line; and
  the sense amp resolves faster in the sa deck (ss 0.55 ns) than in the macro (Q - SE 0.65 ns),
  whose SE edge is the slower one of a line with 16 amps on it.
- The split at SE clears the offset bound by 250-500 mV at every corner; fs (fast nMOS, slow
  pMOS, -40 C: the pMOS read path is weakest) has the least split.
- Writes take 0.85-3.0 ns of a wordline pulse of 9.3-9.7 ns (10 ns + t_wloff - t_wl).
- The model's supply current over the March (half reads, half writes) is 64-75 uA; the
  checkerboard bench, also half reads and half writes, gave 70.07 uA at tt on transistors (the
  clean-clone sign-off run of commit a68e7e7; README). No row judges the model's figure.
- Bench time: in the runs of the table the transistors' read of the whole macro was 250-300 s
  of each run (the column deck 48-70 s, the sed and sa decks about 10 s each, Icarus under 1 s),
  on the shared machine with other runs beside it. With the read deck on KLU (commit f29676e)
  tt_1v20_27c and ss_1v08_125c gave the same figures to the last printed digit in 256 s and
  252 s (read deck 195 s and 192 s, column 44 s; signoff sim, 2026-12-24): still over the
  plan's 3 minutes a corner, by the macro's own read.

![model against transistors](model.png)

`docs/model.png` is written by `python3 model/plot_model.py docs/model.png
build/signoff/model_*/spec/model/*/command.log` from the five runs above.

## Planted fault

`tests/faults/sa_pair_length.patch` ([[fault]] with fails = "spec:model_march"): the sense
amp's BLN-side input device XM2 typed 2.0 um long where XM1 is 0.2 um. The sa deck's bisection
finds the trip points at -524.3 / -527.6 mV, the offset bound becomes 693.2 mV against a split at
SE of 490 mV, every read of the model is unknown, and the sense amp does not turn Q over at the
column's split (t_sa 1000 ns): at ss_1v08_125c march_errors = 3840, model_march fails (signoff
sim on a patched copy of commit e72883f, 2026-12-24; model_access fails too, 22003 %, as no read
of the model turns Q and its access is then its equation's 1003 ns; the same with commit
7dc8171). Without
the patch the same corner gives march_errors = 0 (the table above). At ff_1v32_m40c, the corner
with the largest split, the patched copy of commit 82b9280 gives trip points at the search's
edge, -599.9 mV (x_trip_clipped = 1: the trip lies beyond), so the bound is taken at the full
supply plus 4 sigma, 1485.6 mV, against a split of 661.7 mV: march_errors = 3840 (signoff sim,
2026-12-24; with commit fe548d5, before the edge was handled so, the bound was 765.5 mV and
march_errors 3840 as well). The same commit without the patch at ff: march_errors = 0,
t_access_err_pct 4.23 %, bound 166.1 mV, 276 s. tt, sf and fs were not run with the patch by hand; signoff reruns the row at every
corner.
