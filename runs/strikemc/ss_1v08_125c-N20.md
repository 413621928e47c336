# strikemc at ss_1v08_125c, N = 20 mismatch samples

Command: `signoff sim signoff/sram.toml strikemc --corner ss_1v08_125c --samples 20 -j 1 --out build/sweeps/strikemc_ss_1v08_125c`  
Started 2026-12-24 09:56 UTC, finished 2026-12-24 10:01 UTC; exit status 0 (1: a row missed, 2: no run); commit 4532400.

## signoff's output

```
strikemc ss_1v08_125c mismatch: dq0p=0.71708..0.73908(sigma 0.00527), dq0a=0.63524..0.6595(sigma 0.00577), dq0b=0.69099..0.71508(sigma 0.00575), ds0p=1.0798..1.0798(sigma 8.41e-06), ds0a=1.0801..1.0802(sigma 3.08e-05), ds0b=1.0798..1.0798(sigma 8.31e-06), dq1p=0.72047..0.74666(sigma 0.00666), dq1a=0.71278..0.74233(sigma 0.00736), dq1b=0.7328..0.75942(sigma 0.00682), ds1p=1.0798..1.0798(sigma 8.32e-06), ds1a=1.0296..1.0494(sigma 0.00503), ds1b=1.0798..1.0798(sigma 8.3e-06), dq2p=-0.7476..-0.72265(sigma 0.00631), dq2a=-0.6642..-0.63651(sigma 0.00688), dq2b=-0.71918..-0.69137(sigma 0.0069), ds2p=-1.0798..-1.0798(sigma 7.9e-06), ds2a=-1.0809..-1.0807(sigma 4.45e-05), ds2b=-1.0798..-1.0798(sigma 7.69e-06), dq3p=-0.74252..-0.72474(sigma 0.00536), dq3a=-0.7442..-0.72466(sigma 0.00565), dq3b=-0.75873..-0.73962(sigma 0.00557), ds3p=-1.0798..-1.0798(sigma 8.65e-06), ds3a=-1.08..-1.0799(sigma 1.87e-05), ds3b=-1.0798..-1.0798(sigma 8.47e-06), dq4p=0.6996..0.71792(sigma 0.00537), dq4a=0.70482..0.72602(sigma 0.00569), dq4b=0.72275..0.74293(sigma 0.00574), ds4p=1.0798..1.0798(sigma 1.05e-05), ds4a=1.0797..1.0798(sigma 2.28e-05), ds4b=1.0798..1.0798(sigma 1.08e-05) and 38 more
row failure_probability, measured on the schematic: 0 (no limit) at ss_1v08_125c, mean of 20 samples
Not a sign-off. Schematic of sg13g2_buf_2, precharge, wdrv; runs in build/sweeps/strikemc_ss_1v08_125c/spec
```

## signoff's table

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| failure probability: samples in which any strike of the set flipped a cell, over samples (transistors) | no limit | 0 |  | ss_1v08_125c, mean of 20 samples | 0 | 0 | measured on the schematic (stretch) |

## every run's figures

```
ss_1v08_125c_sample_1: unwritten = 0 flipped = 0 cells_struck = 8 excursion_mv = 1899.28 
ss_1v08_125c_sample_2: unwritten = 0 flipped = 0 cells_struck = 8 excursion_mv = 1899.61 
ss_1v08_125c_sample_3: unwritten = 0 flipped = 0 cells_struck = 8 excursion_mv = 1897.31 
ss_1v08_125c_sample_4: unwritten = 0 flipped = 0 cells_struck = 8 excursion_mv = 1896.81 
ss_1v08_125c_sample_5: unwritten = 0 flipped = 0 cells_struck = 8 excursion_mv = 1897.92 
ss_1v08_125c_sample_6: unwritten = 0 flipped = 0 cells_struck = 8 excursion_mv = 1899.45 
ss_1v08_125c_sample_7: unwritten = 0 flipped = 0 cells_struck = 8 excursion_mv = 1897.76 
ss_1v08_125c_sample_8: unwritten = 0 flipped = 0 cells_struck = 8 excursion_mv = 1898.51 
ss_1v08_125c_sample_9: unwritten = 0 flipped = 0 cells_struck = 8 excursion_mv = 1898.53 
ss_1v08_125c_sample_10: unwritten = 0 flipped = 0 cells_struck = 8 excursion_mv = 1899.08 
ss_1v08_125c_sample_11: unwritten = 0 flipped = 0 cells_struck = 8 excursion_mv = 1896.65 
ss_1v08_125c_sample_12: unwritten = 0 flipped = 0 cells_struck = 8 excursion_mv = 1899.12 
ss_1v08_125c_sample_13: unwritten = 0 flipped = 0 cells_struck = 8 excursion_mv = 1897.55 
ss_1v08_125c_sample_14: unwritten = 0 flipped = 0 cells_struck = 8 excursion_mv = 1896.91 
ss_1v08_125c_sample_15: unwritten = 0 flipped = 0 cells_struck = 8 excursion_mv = 1899.3 
ss_1v08_125c_sample_16: unwritten = 0 flipped = 0 cells_struck = 8 excursion_mv = 1898.27 
ss_1v08_125c_sample_17: unwritten = 0 flipped = 0 cells_struck = 8 excursion_mv = 1898.66 
ss_1v08_125c_sample_18: unwritten = 0 flipped = 0 cells_struck = 8 excursion_mv = 1896.9 
ss_1v08_125c_sample_19: unwritten = 0 flipped = 0 cells_struck = 8 excursion_mv = 1898.25 
ss_1v08_125c_sample_20: unwritten = 0 flipped = 0 cells_struck = 8 excursion_mv = 1898.36 
```
