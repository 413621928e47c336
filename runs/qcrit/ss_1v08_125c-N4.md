# qcrit at ss_1v08_125c, N = 4 mismatch samples

Command: `signoff sim runs/sweeps.toml qcrit --corner ss_1v08_125c --samples 4 -j 1 --out build/sweeps/qcrit_ss_1v08_125c`  
Started 2026-12-24 09:56 UTC, finished 2026-12-24 09:57 UTC; exit status 0 (1: a row missed, 2: no run); commit f9ebe83.

## signoff's output

```
qcrit ss_1v08_125c: qn_fc=200, qn_bracketed=0, qn_flips_state1=0, qn_flips_state0=0, qn_end_flipped_state1=0, qn_end_flipped_state0=0, qn_steps=1, s0_fc=200, s0_bracketed=0, s0_flips_state1=0, s0_flips_state0=0, s0_end_flipped_state1=0, s0_end_flipped_state0=0, s0_steps=1, s1_fc=200, s1_bracketed=0, s1_flips_state1=0, s1_flips_state0=0, s1_end_flipped_state1=0, s1_end_flipped_state0=0, s1_steps=1, s0s1_fc=200, s0s1_bracketed=0, s0s1_flips_state1=0, s0s1_flips_state0=0, s0s1_end_flipped_state1=0, s0s1_end_flipped_state0=0, s0s1_steps=1, cell6t_fc=7.0312, cell6t_bracketed=1 and 5 more
qcrit ss_1v08_125c mismatch: qn_fc=200, qn_bracketed=0, qn_flips_state1=0, qn_flips_state0=0, qn_end_flipped_state1=0, qn_end_flipped_state0=0, qn_steps=1, s0_fc=200, s0_bracketed=0, s0_flips_state1=0, s0_flips_state0=0, s0_end_flipped_state1=0, s0_end_flipped_state0=0, s0_steps=1, s1_fc=200, s1_bracketed=0, s1_flips_state1=0, s1_flips_state0=0, s1_end_flipped_state1=0, s1_end_flipped_state0=0, s1_steps=1, s0s1_fc=200, s0s1_bracketed=0, s0s1_flips_state1=0, s0s1_flips_state0=0, s0s1_end_flipped_state1=0, s0s1_end_flipped_state0=0, s0s1_steps=1, cell6t_fc=6.25..7.0312(sigma 0.391), cell6t_bracketed=1 and 5 more
row qcrit_qn, measured on the schematic: 200 fC (no limit) at ss_1v08_125c
row qcrit_s0, measured on the schematic: 200 fC (no limit) at ss_1v08_125c
row qcrit_s1, measured on the schematic: 200 fC (no limit) at ss_1v08_125c
row qcrit_s0s1, measured on the schematic: 200 fC (no limit) at ss_1v08_125c
row qcrit_6t, measured on the schematic: 7.03125 fC (no limit) at ss_1v08_125c
row qcrit_qn_mc, measured on the schematic: 200 fC (no limit) at ss_1v08_125c sample 1; 4 values from 200 to 200
row qcrit_s0_mc, measured on the schematic: 200 fC (no limit) at ss_1v08_125c sample 1; 4 values from 200 to 200
row qcrit_s1_mc, measured on the schematic: 200 fC (no limit) at ss_1v08_125c sample 1; 4 values from 200 to 200
row qcrit_s0s1_mc, measured on the schematic: 200 fC (no limit) at ss_1v08_125c sample 1; 4 values from 200 to 200
row qcrit_6t_mc, measured on the schematic: 7.03125 fC (no limit) at ss_1v08_125c sample 1; 4 values from 6.25 to 7.0312
Not a sign-off. Schematic of cell12t, cell6t; runs in build/sweeps/qcrit_ss_1v08_125c/spec
```

## signoff's table

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| critical charge of QN (state 1) and Q (state 0), the lower, by bisection (transistors) | no limit | 200 | fC | ss_1v08_125c | 200 | 200 | measured on the schematic (stretch) |
| critical charge of S0, the lower of both stored values (transistors) | no limit | 200 | fC | ss_1v08_125c | 200 | 200 | measured on the schematic (stretch) |
| critical charge of S1, the lower of both stored values (transistors) | no limit | 200 | fC | ss_1v08_125c | 200 | 200 | measured on the schematic (stretch) |
| critical charge on each of S0 and S1 struck together (transistors) | no limit | 200 | fC | ss_1v08_125c | 200 | 200 | measured on the schematic (stretch) |
| critical charge of the plain 6T cell (transistors) | no limit | 7.0312 | fC | ss_1v08_125c | 7.0312 | 7.0312 | measured on the schematic (stretch) |
| critical charge of QN (state 1) and Q (state 0), the lower, every mismatch sample (transistors) | no limit | 200 | fC | ss_1v08_125c sample 1 | 200 | 200 | measured on the schematic (stretch) |
| critical charge of S0, the lower of both stored values, every mismatch sample (transistors) | no limit | 200 | fC | ss_1v08_125c sample 1 | 200 | 200 | measured on the schematic (stretch) |
| critical charge of S1, the lower of both stored values, every mismatch sample (transistors) | no limit | 200 | fC | ss_1v08_125c sample 1 | 200 | 200 | measured on the schematic (stretch) |
| critical charge on each of S0 and S1 struck together, every mismatch sample (transistors) | no limit | 200 | fC | ss_1v08_125c sample 1 | 200 | 200 | measured on the schematic (stretch) |
| critical charge of the plain 6T cell, every mismatch sample (transistors) | no limit | 7.0312 | fC | ss_1v08_125c sample 1 | 6.25 | 7.0312 | measured on the schematic (stretch) |

## every run's figures

```
ss_1v08_125c: qn_fc = 200 qn_bracketed = 0 qn_flips_state1 = 0 qn_flips_state0 = 0 qn_end_flipped_state1 = 0 qn_end_flipped_state0 = 0 qn_steps = 1 s0_fc = 200 s0_bracketed = 0 s0_flips_state1 = 0 s0_flips_state0 = 0 s0_end_flipped_state1 = 0 s0_end_flipped_state0 = 0 s0_steps = 1 s1_fc = 200 s1_bracketed = 0 s1_flips_state1 = 0 s1_flips_state0 = 0 s1_end_flipped_state1 = 0 s1_end_flipped_state0 = 0 s1_steps = 1 s0s1_fc = 200 s0s1_bracketed = 0 s0s1_flips_state1 = 0 s0s1_flips_state0 = 0 s0s1_end_flipped_state1 = 0 s0s1_end_flipped_state0 = 0 s0s1_steps = 1 cell6t_fc = 7.03125 cell6t_bracketed = 1 cell6t_flips_state1 = 1 cell6t_flips_state0 = 1 cell6t_end_flipped_state1 = 1 cell6t_end_flipped_state0 = 1 cell6t_steps = 10 
ss_1v08_125c_sample_1: qn_fc = 200 qn_bracketed = 0 qn_flips_state1 = 0 qn_flips_state0 = 0 qn_end_flipped_state1 = 0 qn_end_flipped_state0 = 0 qn_steps = 1 s0_fc = 200 s0_bracketed = 0 s0_flips_state1 = 0 s0_flips_state0 = 0 s0_end_flipped_state1 = 0 s0_end_flipped_state0 = 0 s0_steps = 1 s1_fc = 200 s1_bracketed = 0 s1_flips_state1 = 0 s1_flips_state0 = 0 s1_end_flipped_state1 = 0 s1_end_flipped_state0 = 0 s1_steps = 1 s0s1_fc = 200 s0s1_bracketed = 0 s0s1_flips_state1 = 0 s0s1_flips_state0 = 0 s0s1_end_flipped_state1 = 0 s0s1_end_flipped_state0 = 0 s0s1_steps = 1 cell6t_fc = 7.03125 cell6t_bracketed = 1 cell6t_flips_state1 = 0 cell6t_flips_state0 = 1 cell6t_end_flipped_state1 = 0 cell6t_end_flipped_state0 = 1 cell6t_steps = 10 
ss_1v08_125c_sample_2: qn_fc = 200 qn_bracketed = 0 qn_flips_state1 = 0 qn_flips_state0 = 0 qn_end_flipped_state1 = 0 qn_end_flipped_state0 = 0 qn_steps = 1 s0_fc = 200 s0_bracketed = 0 s0_flips_state1 = 0 s0_flips_state0 = 0 s0_end_flipped_state1 = 0 s0_end_flipped_state0 = 0 s0_steps = 1 s1_fc = 200 s1_bracketed = 0 s1_flips_state1 = 0 s1_flips_state0 = 0 s1_end_flipped_state1 = 0 s1_end_flipped_state0 = 0 s1_steps = 1 s0s1_fc = 200 s0s1_bracketed = 0 s0s1_flips_state1 = 0 s0s1_flips_state0 = 0 s0s1_end_flipped_state1 = 0 s0s1_end_flipped_state0 = 0 s0s1_steps = 1 cell6t_fc = 7.03125 cell6t_bracketed = 1 cell6t_flips_state1 = 1 cell6t_flips_state0 = 0 cell6t_end_flipped_state1 = 1 cell6t_end_flipped_state0 = 0 cell6t_steps = 10 
ss_1v08_125c_sample_3: qn_fc = 200 qn_bracketed = 0 qn_flips_state1 = 0 qn_flips_state0 = 0 qn_end_flipped_state1 = 0 qn_end_flipped_state0 = 0 qn_steps = 1 s0_fc = 200 s0_bracketed = 0 s0_flips_state1 = 0 s0_flips_state0 = 0 s0_end_flipped_state1 = 0 s0_end_flipped_state0 = 0 s0_steps = 1 s1_fc = 200 s1_bracketed = 0 s1_flips_state1 = 0 s1_flips_state0 = 0 s1_end_flipped_state1 = 0 s1_end_flipped_state0 = 0 s1_steps = 1 s0s1_fc = 200 s0s1_bracketed = 0 s0s1_flips_state1 = 0 s0s1_flips_state0 = 0 s0s1_end_flipped_state1 = 0 s0s1_end_flipped_state0 = 0 s0s1_steps = 1 cell6t_fc = 7.03125 cell6t_bracketed = 1 cell6t_flips_state1 = 1 cell6t_flips_state0 = 0 cell6t_end_flipped_state1 = 1 cell6t_end_flipped_state0 = 0 cell6t_steps = 10 
ss_1v08_125c_sample_4: qn_fc = 200 qn_bracketed = 0 qn_flips_state1 = 0 qn_flips_state0 = 0 qn_end_flipped_state1 = 0 qn_end_flipped_state0 = 0 qn_steps = 1 s0_fc = 200 s0_bracketed = 0 s0_flips_state1 = 0 s0_flips_state0 = 0 s0_end_flipped_state1 = 0 s0_end_flipped_state0 = 0 s0_steps = 1 s1_fc = 200 s1_bracketed = 0 s1_flips_state1 = 0 s1_flips_state0 = 0 s1_end_flipped_state1 = 0 s1_end_flipped_state0 = 0 s1_steps = 1 s0s1_fc = 200 s0s1_bracketed = 0 s0s1_flips_state1 = 0 s0s1_flips_state0 = 0 s0s1_end_flipped_state1 = 0 s0s1_end_flipped_state0 = 0 s0s1_steps = 1 cell6t_fc = 6.25 cell6t_bracketed = 1 cell6t_flips_state1 = 0 cell6t_flips_state0 = 1 cell6t_end_flipped_state1 = 0 cell6t_end_flipped_state0 = 1 cell6t_steps = 10 
```
