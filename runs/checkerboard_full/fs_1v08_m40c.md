# checkerboard on the full array (all 256 cells) at fs_1v08_m40c

Command: `make checkerboard-full CORNER=fs_1v08_m40c`, which runs `signoff sim runs/full.toml checkerboard_full --corner fs_1v08_m40c --out build/checkerboard_full/fs_1v08_m40c` on build/checkerboard_full/checkerboard_full.sp (written by scripts/gen_levels.py --checkerboard-full from benches/checkerboard.sp)  
Started 2026-12-25 02:30 UTC, finished 2026-12-25 03:11 UTC; exit status 0 (1: a row missed, 2: no run); commit e99b636.

## signoff's output

```
checkerboard_full fs_1v08_m40c: ia=-1.6139e-05, ip=-5.1732e-05, errors=0, errors_output=0, errors_cells=0, bits_checked=512, cells_checked=512, i_avg_ua=67.871, i_vdda_ua=16.139, i_vdd_ua=51.732
row checkerboard_full, met on the schematic: 0 (at most 0) at fs_1v08_m40c
Not a sign-off. Schematic of sg13g2_buf_2, sg13g2_inv_1, ctrl, rowdec, sedelay and 5 more; runs in build/checkerboard_full/fs_1v08_m40c/spec
```

## signoff's table

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| checkerboard and inverse written and read, 50 MHz, all 256 cells as transistors (the drawn tiles extracted, the other cells schematic with the drawn node wire) | at most 0 | 0 |  | fs_1v08_m40c | 0 | 0 | met on the schematic |
