# Review table

Each finding of the plan's design review (R1-R9), of its second review (C1-C4), of the review of
the first cut (V1-V4) and of the review of the model, logic and datasheet landing (V5-V12), the
test or run that covers it, and its state. Figures are schematic, from the runs named beside them.

| # | finding | test or run that covers it | state |
|---|---|---|---|
| R1 | load cells were selectable | `spice/array.sp` (generated): all 256 positions are cells (11 tile2x4 on row 15 and column 15, simulated from the drawn tile's extraction, and 168 cell12t with the drawn tile's wire); benches/checkerboard.sp checks all 32 read words' outputs and every one of the 256 cells after each read sweep, and prints bits_checked (1024) beside errors; supply_current | covered: errors 0 over 1024 checks at all five corners (clean-clone sign-off run of commit a68e7e7, 2026-12-24); supply current missed (R8) |
| R2 | the column bench's wordlines carried one cell | `spice/column16.sp`: a wlload on every WLN (15 cells' access gates, 0.45/0.13 as the cell's, and 15 cells of the drawn tile's extracted wordline, 1.10 fF each), the critical cell at the far end; the lines PREN, WACT, SE carry the other 15 columns' gates as lumps and the drawn pitch's wire; benches/wrmm.sp prints wl_edge_ns | covered. wrmm wl_edge_ns 0.23-0.24 ns (ss 1.08 V -40 C) and 0.26-0.27 ns (ss 125 C), 3 samples each (signoff sim, 2026-12-24, commit 5ceac9c); the decoder's own bench (decctrl, full row load) gives 0.24 ns at ss -40 C, same run |
| R3 | strike recovery judged by levels | benches/strike.sp: flipped = the sign of Q-QN or S1-S0 after the strike (at strike + 5 ns and at the end of its phase) differs from its sign just before; excursion_mv against an unstruck twin; the 6T cells (flips_6t) are the flipped case in the same run | covered |
| R4 | strikes from .ic hide the real weak 0 | benches/strike.sp: three starts, each printed (flips_ic, flips_written, flips_after_read): from .ic; written through the access path by the real row decoder (assisted writes) and struck 20 ns after the last wordline closes; struck 0.5 ns after the row's read wordline has closed; `unwritten` counts cells that did not hold their data before the strike; the tile alone: benches/tilestrike.sp (signoff/tile.toml) | covered: every start recovers at the five corners on the extracted tile (flips 0, unwritten 0); at ss 1.08 V -40 C (project rows strike_*_cold) unwritten 2, flips_written 2, flips_after_read 4 (clean-clone sign-off run of commit a68e7e7, 2026-12-24; signoff/pending); tile_strike 0 at the five corners (same run) |
| R5 | butterfly from two sweeps | benches/hsnm.sp: four DC sweeps of one cell in one session, each from a .nodeset of its lobe's held state, found by a 50 ns transient of the free cell from the rails; python/rhbd/snm.py checks each sweep's first point; tests/test_snm.py: hysteretic pair whose answer changes if a branch is swapped, wrong-state starts fail | covered; hold_snm met in the clean-clone run of commit 62b8512 (2026-12-24), worst 244.06 mV (ff, 125 C, 1.08 V), best 379.11 mV; in that run hold_0v9 was not measured in 1 of 200 runs (a sweep's first point on the other branch; docs/failures.md), fixed in the bench: 50 samples at ff 0.9 V 125 C worst 216.77 mV, every sample measured (signoff sim, 2026-12-24) |
| R6 | critical charge that never brackets | python/rhbd/qcrit.py returns (bound, bracketed = 0) when the upper bound does not flip and fails on a crashed or undecided step, in a bounded number of steps; tests/test_qcrit.py; the qcrit command bench (python/rhbd/qcrit_bench.py: one ngspice session per struck node, alterparam and reset, cells written through their access path, the strike bench's judge) prints qcrit.*_bracketed beside each figure; tests/test_qcrit_bench.py with a stand-in simulator | covered. 12T: no node flips at the 200 fC bound at any of the five corners nor at ss 1.08 V -40 C (bracketed 0: '> 200 fC'); 6T 10.16 fC (tt), 7.03 (ss 125 C, sf), 14.06 (ff), 10.16 (fs), 8.59 (ss -40 C), bracketed 1 (signoff sim, 2026-12-24, commit b337204; docs/crossings.md) |
| R7 | the write cannot flip S0/S1 at 1.08 V cold | write assist in rowdec (VNEG bootstrap on a kit MIM capacitor, selected WLN about 0.12 V below VSS in writes); wrmm at ss both temperature ends (50 samples); the unassisted margin kept as the stretch row write_unassisted (benches/wrua.sp) | covered: mismatch_write_read fails 0 of 50 at ss 1.08 V -40 C (write 5.09-7.82 ns of the 10 ns pulse) and 125 C (2.61-2.86 ns) (clean-clone sign-off run of commit a68e7e7, 2026-12-24); unassisted lowest V(Q) 0.555 V at ss -40 C (the S pair does not flip), 0.393 V at ss 125 C, 0.525 / 0.356 V at fs -40 / 125 C (signoff sim, 2026-12-24, commit 699e857; docs/failures.md) |
| R8 | the current budget did not add up | benches/checkerboard.sp prints i_vdda_ua (array) and i_vdd_ua (periphery) apart; read wordline closed once SE fires (ctrl) | **missed**: at tt 70.07 uA (VDDA 12.88, VDD 57.19) against 60 (clean-clone sign-off run of commit a68e7e7, 2026-12-24; 51.59 uA with the first cut); where it grew in docs/failures.md; signoff/pending. Other corners (no limit): ss 125 C 64.23, ff 77.52, sf 75.95, fs 70.64 uA (same run; fs no longer stands out, V2). The periphery's break-down by block is in the block benches (sa, sedelay, decctrl), not yet in a datasheet |
| R9 | CI time (the clean-clone run of the current main was not made: see below) | each bench timed once (below); `make test` prints its run time | **over**: the clean-clone `.ci/run` of commit a68e7e7 (2026-12-24) took 5585 s (93 min) on 8 cores, over the 30-minute aim and the 75-minute bound: the five checkerboards ran side by side for about 75-80 min each (44 min with the first cut), now with the extracted tiles' capacitors, the drawn pitch's wire and the wider cell; the spec rows took 4925 s, the two faults 630 s. Not yet brought down |
| C1 | a read that destroys the stored bit passes every row | checkerboard: every cell's Q-QN and S1-S0 signs against the written data just before the cycle after each read sweep (errors_cells); wrmm: all 16 cells after each read | fixed in the benches |
| C2 | inputs may change at CLK rise while the write wordline is still open | A latched in rowdec, WE in ctrl, D in each wdrv, transparent only while PREN is low; ctrl lets PREN fall only after a replica of the wordline path has closed; benches change every input right at CLK rise | fixed in the circuit; checked by the checkerboard at every corner |
| C3 | no bench judges the 1.5 V device limit under the write assist | benches/assistv.sp (generated): two writes of column16 at 1.32 V, every terminal pair of the selected and an unselected wordline driver, the assist's devices and the access devices; project row assist_device_voltage (at most 1.5 V, ss and ff, -40 and 125 C); tests/test_assistv.py | covered: at most 1.461 V (ss and ff, -40 and 125 C, 1.32 V; clean-clone sign-off run of commit a68e7e7, 2026-12-24) |
| C4 | strikes on Q in state 0 were in no locked row | strike.flips_qn counts the QN strikes in state 1 and the Q strikes in state 0; flips_q prints the state-0 part as a detail | fixed in the bench |
| V1 | S-pair race at 1.08 V cold (P1 at QN's weak 0 against N1 at S0 stranded above VDD) | DC analysis and attempts in docs/failures.md (the S pair stayed inverted ...); P1/P3 8.0/0.13 in eight fingers; strike bench at the five corners and the project rows strike_s0_cold, strike_s1_cold, strike_s0s1_cold (ss 1.08 V -40 C); qcrit_s0, qcrit_s1 at the corners and at ss -40 C; tile_strike on the extracted tile | met at the five corners on the extracted tile: strike flips 0 for every strike and start (signoff sim, 2026-12-24, commit 5ceac9c); at ss 1.08 V -40 C met with the schematic tile (commit 699e857) but missed on the extracted tile: flips_s0 1, flips_s1 1, flips_s0s1 4, unwritten 2 (commit 5ceac9c; signoff/pending, docs/failures.md); tile_strike 0 at five corners (signoff run signoff/tile.toml, 2026-12-24); qcrit of S0, S1, S0+S1 above 200 fC. Cost: a 60.85 um2 cell (docs/conventions.md), hold SNM at ff 1.08 V 125 C down to 213.6 mV (from 306 mV) |
| V2 | supply current at fs cold (checkerboard 108.7 uA at fs_1v08_m40c) | wrmm prints the write cycle's VDDA and VDD currents; docs/failures.md (Supply current at fs_1v08_m40c) | cause found: in the first cut the written cells' S pair flipped only after the wordline closed (10.75 ns), so P1-N1 and the write driver through P6 into P8-N4 fought through the whole pulse; with the final cell and the assist the write cycle's VDDA at fs -40 C fell from 5.6-5.9 to 1.53-1.63 uA (wrmm, signoff sim, 2026-12-24, commit 699e857); checkerboard at fs_1v08_m40c 70.64 uA, VDDA 16.74 uA (was 54.5), VDD 53.90 uA (clean-clone sign-off run of commit a68e7e7, 2026-12-24) |
| V3 | split state after a read (S pair inverted, Q/QN right, for over 60 ns) | the strike bench's after-read start (0.5 ns after the read wordline has closed; ACT leads the decoder so the timing holds); the judge at strike + 5 ns stays | covered at the five corners (no flip from the after-read start, extracted tile, commit 5ceac9c); at ss -40 C the after-read start flips 4 of 8 on the extracted tile (0 on the schematic tile, where Q-QN kept only 0.075 V at strike + 5 ns; docs/failures.md); open on signoff/pending |
| V4 | crossings not run (slow-cold, fast-hot at low supply, passives against transistors) | docs/crossings.md: sa, sedelay, decctrl, read, hsnm, wrmm, strike, qcrit at ss -40 C, ff 1.08 V 125 C, ss devices with bcs passives and ff devices with wcs, once, outside CI; the slow-cold cases kept as project rows (strike_*_cold, decctrl_cold) | run; every block worked at every crossing on the P1/P3 8 um cell with the schematic tile (commit b337204). On the cell as it lands (P1/P3 4.0 um, extracted tile) the strike at ss 1.08 V -40 C fails: flips_s0 2, flips_s1 2, flips_s0s1 4, each back 14.1-17.0 ns after the strike (strike bench with every start freshly written, signoff sim, 2026-12-25; docs/crossings.md, docs/failures.md; signoff/pending). The other crossings ran with the 4.0 um cell only before the tile was drawn (commits 3d35819, 82be7ed, schematic), and have not been rerun on the extracted tile. decctrl at ss -40 C gave no figure from an operating point; the bench now starts from uic in the precharge phase (project row decctrl_cold met, phase errors 0). Over design budgets, not limits: sense-amp resolve 0.58 ns (budget 0.5), SE setting 0 0.517 ns (budget 0.5), write at ss -40 C up to 6.4 ns (budget 3) |
| M1 | the real-number model against the transistors (model_access, model_march) | model bench (python/rhbd/model_bench.py: block decks at the corner, the macro's read in the same bench, March C- in Icarus); planted fault sa_pair_length | met with the cell of P1/P3 8 um and SES 3 (signoff sim, 2026-12-24, branch commits 767d47c-82b9280): error 4.2-6.4 %, March errors 0 at five corners; the fault gave 3840 errors at ss and ff. Not rerun with the 4 um cell and SES 1 (commit 7f624e3) |
| M2 | controller's compare edge against the transistor macro's pin timing | d_cosim co-simulation of the transistor macro with the controller (`make cosim`, M0 and 4 words of M1, tt); `make cosim-timing`: the whole March C- in Icarus against a fault-free memory with the macro's pin timing, Q 10.5, 13.4, 18.5 and 19.5 ns after the read's edge; the logic bench (logic_bench) and the model bench (model_access, model_march) on the model that takes its inputs at CLK's fall | fixed: the controller compares a read one edge after issuing it and the model takes A, WE and D at CLK's fall, as the macro's input latches; cosim-timing done with fail low at all four Q times (with the earlier controller fail rose in M5 of background 2); logic bench failures 0 of 12 at tt, 12 with the planted fault march_m4_up; model bench at ss_1v08_125c t_access_err 7.56 %, march_errors 0 (signoff sim, 2026-12-24) |
| M3 | supply current over the limit at tt | the supply bench (benches/supply.sp, row supply_current: all 256 cells with their drawn wire, 4 writes and 4 reads, the start-up cycle left out; each block class on its own supply, which replaces supplysplit); three attempts (docs/failures.md) | **open**: 64.66 uA against 60 at tt, writes 79.01 and reads 50.31 by block in the datasheet (signoff sim, 2026-12-25, working tree after commit e71d55a); 63.48 uA on the earlier checkerboard figure (clean-clone run of 62b8512) |
| W1 | the wordline's poly resistance is in no bench (the tile is extracted for capacitance only) | `python3 -m rhbd.wlres` on the drawn tile (tests/test_wlres.py): 66.90 squares a cell, 7.5 kOhm a row at tt 27 C, 10.9 kOhm at ss 125 C (1070 squares x 7.8 Ohm/sq x (1 + 3100 ppm/K x 98 K)) | **open** (signoff/pending, wordline_resistance): an RC ladder in the netlists, tried on a branch, raised assistv to 1.503 V at ss 1.32 V -40 C; with a slower assist capacitor driver 1.471 V, at ss and ff only; not merged (docs/failures.md) |

## CI time (R9)

Wall time of one run on this machine (8 cores). Rows marked a68e7e7 are from the clean-clone
`.ci/run` of that commit, 2026-12-24 (runs side by side on all cores); the others from dev runs
under `signoff sim` as named.

| bench | runs | time a run | core-min |
|---|---|---|---|
| checkerboard | 5 | about 75-80 min (a68e7e7, five side by side with the other benches) | 390 |
| read | 1 | 4-5 min (ss) | 5 |
| standby | 1 | not timed alone | |
| strike | 6 (+5 for the P7 fault) | about 4.5 min (the real row decoder, two extracted tiles) | 50 |
| strikemc | 100 | 15 s (tt, 2026-12-23) | 25 |
| hsnm | 400 | 0.85 s (2026-12-23) | 6 |
| wrmm | 100 | 80 s (ss, 2026-12-23) | 133 |
| qcrit | 5 | 14-17 s a corner (one session a node; commit b337204) | 2 |
| assistv, wrua, decctrl | 4, 4, 1 | under 2 min each (not timed apart) | 15 |
| tilestrike (signoff/tile.toml) | 5 | 18 s for the five (a68e7e7) | 1 |
| tile DRC, LVS, extraction (signoff/tile.toml) | 1 | 9 s, 1 s, 1 s (a68e7e7) | 1 |
| spacing | 1 (+1 for its fault, with `make layout`) | under 1 s | 0 |
