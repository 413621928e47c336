# Long sweeps' results

Written by the Makefile targets `sweep-strikemc` and `sweep-qcrit`, outside CI, one file pair per
bench, corner and sample count: `runs/BENCH/CORNER-NN.md` (the command, start and end time, exit
status, the commit, signoff's output and table, and every run's printed figures; a run that
printed no figure shows an empty line, so failures stay on record) and `CORNER-NN.csv`
(signoff's values.csv of the run). Samples are signoff's fixed-seed mismatch samples 1..N.

- `make sweep-strikemc [N=1000] [STRIKEMC_CORNERS="ss_1v08_125c ff_1v32_m40c"] [SWEEP_J=2]`: the
  strikemc bench (one drawn tile, extracted, written through its access path; 70 fC on QN/Q, S0
  and S1, 50 fC on S0 and S1 together, both stored values; flipped = 1 when any cell flipped).
- `make sweep-qcrit [N=1000] [QCRIT_CORNERS="ss_1v08_125c ff_1v32_m40c"] [SWEEP_J=2]`: the qcrit
  bench (bisection of every node's critical charge, schematic cell12t and cell6t) through
  `runs/sweeps.toml`, which samples its rows.
- `make checkerboard-full CORNER=NAME`: the checkerboard (benches/checkerboard.sp) on the full
  array, all 256 positions storing (the 11 drawn tiles extracted and 168 cell12t_drawn), every
  output bit and cell judged, through `runs/full.toml`; one run a corner, 39-41 minutes on one
  core (the five corners side by side, 2026-12-25). Record: `runs/checkerboard_full/CORNER.md`
  (command, start and end time, exit status, commit, signoff's output and table).
