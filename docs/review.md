# Review table

Each finding of the plan's design review (R1-R9), of its second review (C1-C4), of the review of
the first cut (V1-V4), of the review of the model, logic and datasheet landing (V5-V12) and of
the review of the sign-off-time landing and of the well bias (V13-V18), the test or run that
covers it, and its state. Figures are schematic, from the runs named beside them.

| # | finding | test or run that covers it | state |
|---|---|---|---|
| R1 | load cells were selectable | CI's checkerboard runs the specification's array model, `spice/array_crit.sp` (generated): the 11 drawn tiles on row 15 and column 15 (88 cells that store, simulated extracted) and, at the 168 other positions, loads that cannot be selected: each WLN carries two access gates a position (pMOS with drain, source and bulk on VDD) and the drawn wire, each bitline one access junction a position whose device's gate sits on VDD; benches/checkerboard.sp checks the 32 reads' outputs of the tile cells and every tile cell after each read sweep, and prints bits_checked and cells_checked (176 and 176) beside errors. `make checkerboard-full` (runs/full.toml) runs the same deck on `spice/array.sp`, all 256 positions storing (168 cell12t_drawn), 512 bits and 512 cells judged | covered: errors 0 over 176 output bits and 176 cells at all five corners (clean-clone `.ci/run` of commit ce1c67a, 2026-12-25, the well bias and the 3.0 um cell); on the full array (`make checkerboard-full`, commit e99b636, 2026-12-25, runs/checkerboard_full/, the 4.0 um cell without the bias, not rerun since): errors 0 over 512 output bits and 512 cells at tt_1v20_27c, ss_1v08_125c, ff_1v32_m40c, sf_1v08_125c and fs_1v08_m40c; average current there 66.20, 60.50, 72.95, 66.71, 67.87 uA (from t = 0, start cycle included) |
| R2 | the column bench's wordlines carried one cell | `spice/column16.sp`: a wlload on every WLN (15 cells' access gates, 0.45/0.13 as the cell's, and 15 cells of the drawn tile's extracted wordline, 1.10 fF each), the critical cell at the far end; the lines PREN, WACT, SE carry the other 15 columns' gates as lumps and the drawn pitch's wire; benches/wrmm.sp prints wl_edge_ns | covered. wrmm wl_edge_ns 0.23-0.24 ns (ss 1.08 V -40 C) and 0.26-0.27 ns (ss 125 C), 3 samples each (signoff sim, 2026-12-24, commit 5ceac9c); the decoder's own bench (decctrl, full row load) gives 0.24 ns at ss -40 C, same run |
| R3 | strike recovery judged by levels | benches/strike.sp: flipped = the sign of Q-QN or S1-S0 after the strike (at strike + 5 ns and at the end of its phase) differs from its sign just before; excursion_mv against an unstruck twin; the 6T cells (flips_6t) are the flipped case in the same run | covered |
| R4 | strikes from .ic hide the real weak 0 | benches/strike.sp: three starts, each from a freshly written cell and printed apart (flips_hold, flips_written, flips_after_read, unwritten_* and flips_<node>_<start>): from .ic; written through the access path by the real row decoder (assisted writes) and struck 20 ns after its wordline closed; written again, read, and struck 0.5 ns after the read wordline closed; `unwritten` counts cells that did not hold their data 50 ps before the strike; the tile alone: benches/tilestrike.sp (signoff/tile.toml) | covered at the five corners and at ss 1.08 V -40 C (project rows strike_*_cold): flips 0 from every start, unwritten 0 (rows strike_unwritten, strike_unwritten_cold), on the extracted tile with the well's forward bias (V15; clean-clone `.ci/run` of commit ce1c67a, 2026-12-25); tile_strike 0 at the five corners, the tile alone with its well on VDD (same run). Before the bias, at ss -40 C: flips 0 from hold, 4 of 8 written, 4 of 8 after a read, unwritten 1, none flipped for good (clean-clone run of commit b648336, 2026-12-25) |
| R5 | butterfly from two sweeps | benches/hsnm.sp: four DC sweeps of one cell in one session, each from a .nodeset of its lobe's held state, found by a 50 ns transient of the free cell from the rails; python/rhbd/snm.py checks each sweep's first point; tests/test_snm.py: hysteretic pair whose answer changes if a branch is swapped, wrong-state starts fail | covered; hold_snm worst 254.43 mV (ff, 1.08 V, 125 C), best 404.14 mV, every one of 200 runs measured; hold_0v9 worst 226.57 mV, 200 of 200 measured, with the cell's well at the generator's level (clean-clone `.ci/run` of commit ce1c67a, 2026-12-25); at the well's 0.45 V ceiling itself 167.25 mV (V17). Earlier: 244.06 mV worst without the well bias (clean-clone runs of b648336 and 7700e31) |
| R6 | critical charge that never brackets | python/rhbd/qcrit.py returns (bound, bracketed = 0) when the upper bound does not flip and fails on a crashed or undecided step, in a bounded number of steps; tests/test_qcrit.py; the qcrit command bench (python/rhbd/qcrit_bench.py: one ngspice session per struck node, alterparam and reset, cells written through their access path, the strike bench's judge, upper bound 2000 fC) prints qcrit.*_bracketed beside each figure; an unbracketed figure is written "> 2000" in the tables (python/rhbd/bounds.py, V11); tests/test_qcrit_bench.py with a stand-in simulator | covered. 12T: no node flips at the 2000 fC bound at any of the five corners (bracketed 0, written "> 2000"); 6T 6.84 fC (sf), 7.81 (ss 125 C), 10.74 (tt, fs), 14.65 (ff), bracketed 1 (clean-clone `.ci/run` of commit b648336, 2026-12-25); at ss 1.08 V -40 C last run with the 200 fC bound (commit b337204; docs/crossings.md) |
| R7 | the write cannot flip S0/S1 at 1.08 V cold | write assist in rowdec (VNEG bootstrap on a kit MIM capacitor, selected WLN about 0.12 V below VSS in writes); wrmm at ss both temperature ends (50 samples); the unassisted margin kept as the stretch row write_unassisted (benches/wrua.sp) | covered: mismatch_write_read fails 0 of 50 at ss 1.08 V -40 C (write 2.86-3.42 ns of the 10 ns pulse, complete 3.52-4.11 ns) and 125 C (2.51-2.78 ns, complete 3.80-4.24 ns), with the well's forward bias (clean-clone `.ci/run` of commit ce1c67a, 2026-12-25); before the bias 6.03-9.13 / 2.85-3.15 ns (clean-clone runs of b648336 and 7700e31); unassisted lowest V(Q) 0.459 V at ss -40 C, 0.304-0.459 V over ss and fs at both ends (row write_unassisted, same run) |
| R8 | the current budget did not add up | benches/supply.sp (row supply_current): each block class on its own supply, write and read averages apart (datasheet, Supply current by block); read wordline closed once SE fires (ctrl) | **missed**: supply.i_avg_ua 64.28 uA at tt against 60 (writes 76.74, reads 51.81; clean-clone `.ci/run` of commit ce1c67a, 2026-12-25); by class in the datasheet and M3; signoff/pending |
| R9 | CI time | each bench timed in the clean-clone run (below); `make test` prints its run time | **over the 30-minute aim; under the 60-minute bound in the run of ce1c67a, over it in that of 1ecf983 (the machine slower)**: the clean-clone `.ci/run` of commit ce1c67a, 2026-12-25 took 2715 s (45 min) on 8 cores: set-up, pytest and the tile's configuration about 1.5 min, the macro's spec rows 2146 s (36 min), the four planted faults 477 s (8 min). Two earlier clean-clone runs that day took 65 and 64 min (commits b1e35c8 and ec3e119: the hsnm bench with the generator inside, the strike benches at 25 ps, and in the second a checkerboard run beside it; docs/failures.md). The clean-clone `.ci/run` of commit 1ecf983 (the same circuits and benches, 2026-12-25) took 5411 s (90 min), over the bound: every bench about twice as long (checkerboard 47 min a corner against 25), and the machine then ran `make sim` in 204 s against 128 s |
| C1 | a read that destroys the stored bit passes every row | checkerboard: every cell's Q-QN and S1-S0 signs against the written data just before the cycle after each read sweep (errors_cells); wrmm: all 16 cells after each read | fixed in the benches |
| C2 | inputs may change at CLK rise while the write wordline is still open | A latched in rowdec, WE in ctrl, D in each wdrv, transparent only while PREN is low; ctrl lets PREN fall only after a replica of the wordline path has closed; benches change every input right at CLK rise | fixed in the circuit; checked by the checkerboard at every corner |
| C3 | no bench judges the 1.5 V device limit under the write assist | benches/assistv.sp (generated): two writes of column16 at 1.32 V, every terminal pair of the selected and an unselected wordline driver, the assist's devices and the access devices; project row assist_device_voltage (at most 1.5 V, ss and ff, -40 and 125 C); tests/test_assistv.py | covered on one column only: at most 1.4616 V (ss and ff, -40 and 125 C, 1.32 V, the row's other 15 cells as gate loads; clean-clone `.ci/run` of commit ce1c67a, 2026-12-25). On the whole macro the 1.5 V figure fails at 1.32 V, ss -40 C and tt 27 C; no project bench judges the whole row |
| C4 | strikes on Q in state 0 were in no locked row | strike.flips_qn counts the QN strikes in state 1 and the Q strikes in state 0; flips_q prints the state-0 part as a detail | fixed in the bench |
| V1 | S-pair race at 1.08 V cold (P1 at QN's weak 0 against N1 at S0 stranded above VDD) | DC analysis and attempts in docs/failures.md (the S pair stayed inverted ...); P1/P3 8.0/0.13 in eight fingers, then back to 4.0/0.13 in four for the supply current (docs/failures.md); strike bench at the five corners and the project rows strike_s0_cold, strike_s1_cold, strike_s0s1_cold (ss 1.08 V -40 C); qcrit_s0, qcrit_s1 at the corners and at ss -40 C; tile_strike on the extracted tile | met at the five corners and at ss 1.08 V -40 C on the extracted tile, with the well's forward bias (V15) and P1/P3 3.0 um: flips 0, recovery at most 3.69 ns at ss -40 C (clean-clone `.ci/run` of commit ce1c67a, 2026-12-25). Without the bias no P1/P3 from 1 to 8 um recovered the drawn tile at ss -40 C within 5 ns (docs/failures.md; the 4 um cell: flips_s0 2, flips_s1 2, flips_s0s1 4, clean-clone runs of b648336 and 7700e31); qcrit of S0, S1, S0+S1 above 2000 fC at the five corners (clean-clone `.ci/run` of commit ce1c67a, 2026-12-25). The cell is 46.94 um2 |
| V2 | supply current at fs cold (checkerboard 108.7 uA at fs_1v08_m40c) | wrmm prints the write cycle's VDDA and VDD currents; docs/failures.md (Supply current at fs_1v08_m40c) | cause found: in the first cut the written cells' S pair flipped only after the wordline closed (10.75 ns), so P1-N1 and the write driver through P6 into P8-N4 fought through the whole pulse; with the final cell and the assist the write cycle's VDDA at fs -40 C fell from 5.6-5.9 to 1.53-1.63 uA (wrmm, signoff sim, 2026-12-24, commit 699e857); checkerboard at fs_1v08_m40c 70.64 uA, VDDA 16.74 uA (was 54.5), VDD 53.90 uA (clean-clone sign-off run of commit a68e7e7, 2026-12-24) |
| V3 | split state after a read (S pair inverted, Q/QN right, for over 60 ns) | the strike bench's after-read start (0.5 ns after the read wordline has closed; ACT leads the decoder so the timing holds); the judge at strike + 5 ns stays | covered at the five corners and at ss 1.08 V -40 C: the after-read start recovers within 3.69 ns there (0.5 ns after the read wordline closed: 0.28 ns after WLN's 50 % rise at ss -40 C), flips 0 (clean-clone `.ci/run` of commit ce1c67a, 2026-12-25); the re-read bench reads the struck row again (V7) |
| V4 | crossings not run (slow-cold, fast-hot at low supply, passives against transistors) | docs/crossings.md: sa, sedelay, decctrl, read, hsnm, wrmm, strike, qcrit at ss -40 C, ff 1.08 V 125 C, ss devices with bcs passives and ff devices with wcs, once, outside CI; the slow-cold cases kept as project rows (strike_*_cold, decctrl_cold) | run; every block worked at every crossing on the P1/P3 8 um cell with the schematic tile (commit b337204). On the cell as it lands (P1/P3 4.0 um, extracted tile) the strike at ss 1.08 V -40 C fails: flips_s0 2, flips_s1 2, flips_s0s1 4, each back 14.1-17.0 ns after the strike (strike bench with every start freshly written, signoff sim, 2026-12-25; docs/crossings.md, docs/failures.md; signoff/pending). The other crossings ran with the 4.0 um cell only before the tile was drawn (commits 3d35819, 82be7ed, schematic), and have not been rerun on the extracted tile. decctrl at ss -40 C gave no figure from an operating point; the bench now starts from uic in the precharge phase (project row decctrl_cold met, phase errors 0). Over design budgets, not limits: sense-amp resolve 0.58 ns (budget 0.5), SE setting 0 0.517 ns (budget 0.5), write at ss -40 C up to 6.4 ns (budget 3). With the well's forward bias and the 3.0 um cell the strike at ss 1.08 V -40 C is met (rows strike_*_cold, strike_recovery_cold; clean-clone `.ci/run` of commit ce1c67a, 2026-12-25); the other crossings of docs/crossings.md were not rerun with the bias |
| M1 | the real-number model against the transistors (model_access, model_march) | model bench (python/rhbd/model_bench.py: block decks at the corner, the macro's read in the same bench, March C- in Icarus); planted fault sa_pair_length | met with the 3.0 um cell, the well bias and SES 1, the macro's read on the specification's array model: error 5.82-9.95 % (worst fs_1v08_m40c), March errors 0 at the five corners (clean-clone `.ci/run` of commit ce1c67a, 2026-12-25); the planted fault sa_pair_length caught (same run). Earlier: 5.79-10.01 % (clean-clone runs of b648336 and 7700e31) |
| M2 | controller's compare edge against the transistor macro's pin timing | d_cosim co-simulation of the transistor macro with the controller (`make cosim`, M0 and 4 words of M1, tt); `make cosim-timing`: the whole March C- in Icarus against a fault-free memory with the macro's pin timing, Q 10.5, 13.4, 18.5 and 19.5 ns after the read's edge; the logic bench (logic_bench) and the model bench (model_access, model_march) on the model that takes its inputs at CLK's fall | fixed: the controller compares a read one edge after issuing it and the model takes A, WE and D at CLK's fall, as the macro's input latches; cosim-timing done with fail low at all four Q times (with the earlier controller fail rose in M5 of background 2); logic bench failures 0 of 12 at tt, 12 with the planted fault march_m4_up; model bench at ss_1v08_125c t_access_err 7.56 %, march_errors 0 (signoff sim, 2026-12-24) |
| M3 | supply current over the limit at tt | the supply bench (benches/supply.sp, row supply_current: all 256 cells with their drawn wire, 4 writes and 4 reads, the start-up cycle left out; each block class on its own supply, which replaces supplysplit); three attempts (docs/failures.md) | **open**: 64.28 uA against 60 at tt, writes 76.74 and reads 51.81 by block in the datasheet (clean-clone `.ci/run` of commit ce1c67a, 2026-12-25); 64.66 uA before the well bias and P1/P3 3.0 um |
| V5 | the supply figure was taken on cells lighter than drawn, and from t = 0 | benches/supply.sp (row supply_current, figure supply.i_avg_ua): all 256 cells as transistors with their drawn wire (the 11 tiles extracted, the 168 others cell12t_drawn: the schematic cell with the tile's Q 4.02, QN 4.29, S0 3.19, S1 3.47 fF), the start-up cycle left out, 4 writes that flip their words and 4 reads, each block class on its own supply; tests/test_supply.py | covered; the row is **missed**: 64.28 uA at tt (clean-clone `.ci/run` of commit ce1c67a, 2026-12-25; M3, signoff/pending) |
| V6 | the strike bench struck one cell three times without rewriting it | benches/strike.sp (hand-written): each struck row written again before each start, flips and unwritten printed for each start and struck node; the ss -40 C waveforms of the written start read (docs/failures.md, Strikes and writes at ss 1.08 V -40 C); tests/test_strike_deck.py runs the deck's judge on a toy of ideal sources | covered: every start 0 flips, unwritten 0 at the five corners and at ss 1.08 V -40 C, with the weak 0, the recovery and the write completion printed for each case (clean-clone `.ci/run` of commit ce1c67a, 2026-12-25) |
| V7 | a strike right after a read at ss 1.08 V -40 C strands the cell for 14-17 ns, and a re-read inside that window flips it for good | the strike bench's after-read start (0.5 ns after the read wordline closed) with the recovery time of every case (strike to the last instant at which Q-QN or S1-S0 has the wrong sign; a case still wrong at its phase's end prints the phase's length as a lower bound and counts in recovery_open): rows strike_recovery (five corners) and strike_recovery_cold (ss 1.08 V -40 C), at most 5 ns; benches/reread.sp (hand-written): one drawn tile with a sense amp on every column, each cell struck 0.5 ns after a read of its row, the row read again in the next cycle and with the wordline opening 5 ns after the strike, rows reread_flips (five corners) and reread_cold; tests/test_strike_deck.py, tests/test_reread_deck.py | covered: the lever is the well's forward bias (V15), then P1/P3 at 3.0 um: recovery at most 3.69 ns at ss 1.08 V -40 C and 1.24 ns at the five corners, flips 0; re-read flips 0 of 16 at ss -40 C and at the five corners, the at-5-ns re-read's wordline opening 4.70-5.04 ns after the strike, reads right 32 of 32 (clean-clone `.ci/run` of commit ce1c67a, 2026-12-25) |
| V8 | the wordline's poly resistance meets the control and the assist in no bench | see W1 | **open** (signoff/pending, wordline_resistance) |
| V9 | the mismatch write was judged on a cell lighter than drawn | spice/column16.sp (generated): its 16 cells are cell12t_drawn (the tile's node wire), and the 15 other columns' gates on SE, PREN and WACT are devices of the present sizes (SE: the tail 0.3/0.13 and two 0.15/0.13 resets an amp, 0.078 um2, where the old lump assumed 0.18 um2); wrmm, 50 samples, ss both temperature ends | covered: fails 0 of 50 at ss 1.08 V -40 C (write 2.86-3.42 ns) and 0 of 50 at 125 C (2.51-2.78 ns) with the cells' drawn node wire and the well's forward bias (clean-clone `.ci/run` of commit ce1c67a, 2026-12-25); before the bias 6.03-9.13 / 2.85-3.15 ns (clean-clone runs of b648336 and 7700e31) |
| V10 | CI at 89 min against the 30-minute aim and the 120-minute limit | the checkerboard on the specification's array model (spice/array_crit.sp) at every corner; the full 256-cell checkerboard as `make checkerboard-full` outside CI; the supply current on all 256 cells over 9 cycles; the read and model benches' macro read on the array model; the CI time table below | **over the aim, under the limit**: the clean-clone `.ci/run` of commit ce1c67a, 2026-12-25 took 2715 s (45 min) on 8 cores; core-minutes by bench below. Over the 30-minute aim: the five checkerboards are 120 of 281 core-minutes |
| V11 | a search bound printed as a measured critical charge | python/rhbd/qcrit_bench.py: upper bound 2000 fC; python/rhbd/bounds.py writes an unbracketed figure as "> 2000" in the README's and the datasheet's tables (tests/test_bounds.py) | covered: no 12T node brackets at 2000 fC at any of the five corners, so the tables print "> 2000"; the 6T cell brackets, 6.84-14.65 fC (clean-clone `.ci/run` of commit ce1c67a, 2026-12-25) |
| V12 | long control lines and a dummy row cost a fifth of the current | the supply bench's current by block class (datasheet, Supply current by block) | **open** (signoff/pending, supply_current): the changes the review names (SE from the replica, data-steered write enable, a finer SE step, the data latch idle in reads) are not built |
| V13 | a write is not complete when its cycle ends at the cold crossing; the strike bench and wrmm measured different things | one definition, printed by both benches: from the write wordline's opening (WLN 50 % fall) to the instant after which Q-QN and S1-S0 stay in the written sign beyond 90 % of their settled values (settled: just before the cell's next disturbance). The strike bench times its 48 cell writes (rows write_complete and write_complete_cold, at most 20 ns) and counts the struck cells not in their written state 50 ps before the strike (rows strike_unwritten and strike_unwritten_cold, 0); wrmm prints write_complete_ns for the critical cell of column16 in every sample (an incomplete write prints failed) | covered: strike bench 13.25 ns at ss 1.08 V -40 C and 3.53 ns at the five corners, unwritten 0 (clean-clone `.ci/run` of commit ce1c67a, 2026-12-25); wrmm 3.52-4.11 ns at ss -40 C and 3.80-4.24 ns at 125 C in 50 samples each, write (t_write_ns) 2.86-3.42 / 2.51-2.78 ns (was 6.03-9.13 / 2.85-3.15 ns before the bias), split at SE 390-410 / 446-465 mV, fails 0 (same run). The two still differ at -40 C: the strike bench's writes of 1 take 12-13 ns (its writes of 0 about 5 ns), column16's 3.6-4.2 ns: the same definition on different circuits (the extracted tile and the strike bench's drivers against the schematic cell with its lumped node wire); both within the 20 ns row |
| V14 | the README's main job hides its figures | `make sim` ends with scripts/sim_report.py: read access in ns, the write and read cycles' supply current and their mean in uA, errors, the corner, from the run's log; a missing, repeated or garbled figure fails (tests/test_sim_report.py) | covered: `make sim` at tt_1v20_27c, 2026-12-25, tree of commit b1e35c8: read access 1.272 ns, write 67.32 uA, read 59.45 uA, mean 63.39 uA, errors 0 |
| V15 | the weak 0 at about \|Vtp\| is the common cause of V1, V7 and V13 | every pMOS of the cell has its body on VNW, the array's n-well (spice/cell12t.sp port VNW; the tile's n-well taps on their own net and a VNW rail, layout/tile2x4.py, DRC clean, LVS 96 devices and 13 ports); spice/wellbias.sp holds VNW below VDD (a diode-connected 10/0.13 pMOS and a 0.15/200 sink, so that VDD - VNW follows \|Vtp\|), the macro's VNW from it; P1/P3 cut from 4.0 to 3.0 um to the margin the bias leaves (docs/failures.md); the strike bench prints the 0 node before each strike (weak0_max_v); rows strike_*_cold, strike_recovery(_cold), write_complete(_cold) | covered: the weak 0 before a strike 0.45 V after a write and 0.55 V after a read at ss 1.08 V -40 C (was 0.53-0.55 and 0.60 V); flips 0 from every start at the five corners and at ss -40 C (clean-clone `.ci/run` of commit ce1c67a, 2026-12-25); pMOS length not used (not needed; a longer pMOS is weaker at every corner but ss cold) |
| V16 | the well settles slowly at 125 C | the generator's start-up aid (a copy nine to ten times stronger, switched onto VNW while a power-on timer runs); benches/wbstart.sp: VDD ramps from 0 in 100 ns and in 1 us, the whole array's well as load, VDD - VNW 2 us after the ramp against its DC level, row wellbias_startup (at most 10 mV, ss 1.08 V at -40 and 125 C); benches that start from uic start VNW and the generator's inner nets at the generator's DC solution (python/rhbd/wellpass.py, tests/test_wellpass.py) | covered: 2.72 mV (ss 125 C, 1 us ramp) and 0.08 mV (ss -40 C) nominal (clean-clone `.ci/run` of commit ce1c67a, 2026-12-25); 50 mismatch samples at each corner and end, worst 7.3 mV at ss 125 C (signoff sim, 2026-12-25) |
| V17 | the 0.45 V ceiling breaks hold SNM at fast and hot | rows wellbias_fast_hot (ff 1.32 V and sf 1.08 V at 125 C) and wellbias_fast_hot_1v08 (ff 1.08 V 125 C), at most 0.2 V; wellbias_ceiling (at most 0.45 V at every corner and both ends); benches/hsnm.sp with the cell's VNW from the generator (the DC sweeps solve it with the whole array's well as load): rows hold_snm and hold_0v9, 50 samples at ss and ff, 1.08 V (0.9 V), -40 and 125 C | covered: VDD - VNW 0.053 V (ff 1.32 V 125 C), 0.069 V (sf 125 C), 0.044 V (ff 1.08 V 125 C), at most 0.405 V (ss -40 C) (clean-clone `.ci/run` of commit ce1c67a, 2026-12-25); hold SNM worst 254.43 mV, 0.9 V worst 226.57 mV (same run); at the ceiling itself, the well held at VDD - 0.45 V, ff 1.08 V 125 C, 50 samples: worst 167.25 mV (a copy of the hsnm bench, signoff sim, 2026-12-25, the 3.0 um cell) |
| V18 | the bias adds current on a missed row | the supply bench, VDDA with the generator and the array's forward-biased junctions; P1/P3 cut to 3.0 um in the same change; standby at ff 1.32 V 125 C (stretch row standby_current, reported) | supply current at tt 64.66 uA before the bias, 65.02 uA with it and P1/P3 at 4.0 um, 64.41 uA with 3.0 um (signoff sim, 2026-12-25); CI: 64.28 uA (clean-clone `.ci/run` of commit ce1c67a, 2026-12-25), still over the 60 uA limit (M3, signoff/pending); the generator draws 0.13 uA at tt 27 C (0.06-0.25 uA over the corners); standby at ff 1.32 V 125 C 26.61 uA before, 34.17 uA with the bias (4.0 um cell, signoff sim, 2026-12-25), 30.47 uA in clean-clone `.ci/run` of commit ce1c67a, 2026-12-25 |
| W1 | the wordline's poly resistance is in no bench (the tile is extracted for capacitance only) | `python3 -m rhbd.wlres` on the drawn tile (tests/test_wlres.py): 66.90 squares a cell, 7.5 kOhm a row at tt 27 C, 10.9 kOhm at ss 125 C (1070 squares x 7.8 Ohm/sq x (1 + 3100 ppm/K x 98 K)) | **open** (signoff/pending, wordline_resistance): an RC ladder in the netlists, tried on a branch, raised assistv to 1.503 V at ss 1.32 V -40 C; with a slower assist capacitor driver 1.471 V, at ss and ff only; not merged (docs/failures.md) |

## CI time (R9)

The clean-clone `.ci/run` of commit ce1c67a, 2026-12-25: 2715 s on 8 cores, every bench side by side in the order of the rows that use it.
Each run's time below is its run folder's first file time to its last (the deck written, the
last log line), so it includes the contention of the other runs. Faults run after the spec rows
(their time: the fault's folder, first file to last).

| bench | runs | longest run | core-min |
|---|---|---|---|
| checkerboard (array model, 64 cycles) | 5 | 24.7 min | 119.6 |
| wrmm | 100 | 0.64 min | 55.1 |
| strikemc | 100 | 0.32 min | 24.7 |
| hsnm | 400 | 0.08 min | 18.9 |
| model | 5 | 3.3 min | 15.1 |
| strike (50 ps step) | 6 | 2.7 min (ss -40 C) | 14.3 |
| reread | 6 | 2.4 min (ss -40 C) | 10.9 |
| supply | 1 | 8.6 min | 8.6 |
| read | 1 | 3.3 min | 3.3 |
| flow, reset | 1, 1 | 2.2, 2.1 min | 4.3 |
| qcrit, assistv, standby, march, decctrl, wrua, wbstart, wellbias, spacing | 5, 4, 1, 1, 1, 4, 2, 11, 1 | under 1.1 min each | 6.5 |
| faults: sa_pair_length (model), p7_gate_s1 (strike), march_m4_up, qn_near_s0 | 5, 5, 1, 1 | 7.9, 5.6, 0.9, 0.0 min (each fault's folder) | |
| tile configuration (DRC, LVS, extraction, tile_strike) | 1 | under 1 min in all | under 1 |

Spec rows 281 core-minutes in 35.8 minutes. The same runs in the earlier clean-clone run of commit
b1e35c8 (65 min): hsnm 74.6 core-minutes (the generator in each of its 400 runs, now a first pass
of the generator alone), strike 27.5 and reread 18.9 (25 ps steps), and the cold strike started
47.5 minutes in, behind the locked rows' runs, so that the spec rows took 52.5 minutes.

Not run in CI: the full-array checkerboard (`make checkerboard-full`, 39-41 min a corner, the five
side by side on commit e99b636, 2026-12-25) and the supply bench at the four other corners (8-9
min each, docs/datasheet.md). What would bring CI to the 30-minute aim is not done: the
checkerboards hold 25 minutes of the spec phase's 36, and the faults run after it.
