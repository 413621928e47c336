# The real-number model

`model/sram16x16_rn.sv` (module `sram16x16_rn`) is a real-number SystemVerilog model of the
macro at its pins: `CLK, A[3:0], WE, D[15:0], Q[15:0], SES[3:0]`, no supplies. A, WE and D are
sampled at CLK rise; CLK high is the precharge phase and CLK low the access phase, one access a
20 ns cycle. A write stores D at A; a read drives Q with the word at A after the access time and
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

A write: the wordline is open from CLK fall + t_wl to the next CLK rise + t_wloff; the cell takes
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
  Q on a kit inverter and 5 fF; one session: two bisections of 10 steps over -100..+100 mV
  (0.2 mV), each step a read that sets Q to the other value and then the read at the searched
  split; then the resolve time at plus and minus the column's split at SE.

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
| t_sa_ns | SE rise to Q (50 %) at plus and minus the column's split at SE, the slower | sa |
| t_write_ns | WLN15 fall to the last of Q, QN, S0, S1 past VDD/2 the written way | column, the slower write (1000 ns when a write never flips the cell) |
| q_read_fc, q_write_fc | charge a cycle of the macro: the shared periphery (ctrl, rowdec, sedelay) once plus 16 times the column's own (cells and wlloads, precharge, wdrv, senseamp), cycles 1-3 | column |

## Offset bound

os_bound = max(trip_up, -trip_dn, 0) + k x sigma_os, with k = 4.

- trip_up and trip_dn are the least splits the sense amp reads right at the corner (bisection in
  the sa deck): above trip_up a read turns Q from 0 to 1, below trip_dn from 1 to 0. Without
  mismatch they sit within the search's 0.2 mV of zero.
- sigma_os is the sense amp's untrimmed offset sigma, which a run without mismatch cannot give.
  It comes from a mismatch run of the same search (`model/offset.toml`, a plain deck written by
  `python3 -m rhbd.model_params offset-deck`, -150..+150 mV in 0.15 mV steps, 40 fixed-seed
  samples; run outside CI): SIGMA_OS_RUNS below. The larger of the corners run is typed into
  `model_params.SIGMA_OS_MV`, with the run named beside it.
- k = 4: the macro has 16 sense amps and each reads both ways, so the chance that any one of them
  has |offset| > 4 sigma is 16 x 6.3e-5 = 1e-3.

SIGMA_OS_RUNS

## The bench

`signoff sim signoff/sram.toml model --corner C` (a command bench, `python3 -m rhbd.model_bench`,
its cells the blocks it simulates): the three decks, then the transistors' read access at the
same corner, simulated in the bench, then the model's March C- in Icarus.

- **Transistors' read access**: the whole macro as `benches/read.sp` builds it (the read bench's
  own stimulus, circuit and start, imported from `scripts/gen_benches.py`), with the read bench's
  definition: WLN15 (50 %) to Q15 (50 %) at row 15, column 15, reading 1 after a 0 and 0 after a 1,
  the worse. Four cycles instead of the read bench's six: write word 15 = all 1, read it (timed),
  write word 15 = all 0, read it (timed); the output latches start at 0, so each timed read turns
  Q over as in the read bench. READ_CHECK
- **March C-**: `model/tb_march_model.sv`, {either(w0); up(r0,w1); up(r1,w0); down(r0,w1);
  down(r1,w0); either(r0)} over the 16 words with the backgrounds solid 0, solid 1 and the
  checkerboard (0x5555 in even words, 0xAAAA in odd ones), at the SE setting of `spice/ses.sp`; a
  read is checked bit by bit with `!==`, so an unknown bit is an error; 3840 bits a run.
- Printed: `t_access_err_pct` = |model - transistors| / transistors x 100 (row model_access, at
  most 15), `march_errors` (row model_march, 0), and beside them the transistors' access, the
  model's access and split at SE, its supply current, every parameter (`p_*`) and the checks
  (`x_*`: the column's own SE time and split, the read current of each value). The bench exits
  non-zero when a simulation, the Icarus compile or run fails, or a figure is missing.

## Figures

FIGURES

## Planted fault

FAULT
