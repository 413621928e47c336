# checkerboard on the full array (all 256 cells) at tt_1v20_27c

Command: `make checkerboard-full CORNER=tt_1v20_27c`, which runs `signoff sim runs/full.toml checkerboard_full --corner tt_1v20_27c --out build/checkerboard_full/tt_1v20_27c` on build/checkerboard_full/checkerboard_full.sp (written by scripts/gen_levels.py --checkerboard-full from benches/checkerboard.sp)  
Started 2026-12-25 02:30 UTC, finished 2026-12-25 03:11 UTC; exit status 0 (1: a row missed, 2: no run); commit e99b636.

## signoff's output

```
checkerboard_full tt_1v20_27c: ia=-1.1775e-05, ip=-5.4423e-05, errors=0, errors_output=0, errors_cells=0, bits_checked=512, cells_checked=512, i_avg_ua=66.198, i_vdda_ua=11.775, i_vdd_ua=54.423
row checkerboard_full, met on the schematic: 0 (at most 0) at tt_1v20_27c
Not a sign-off. Schematic of sg13g2_buf_2, sg13g2_inv_1, ctrl, rowdec, sedelay and 5 more; runs in build/checkerboard_full/tt_1v20_27c/spec
```

## signoff's table

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| checkerboard and inverse written and read, 50 MHz, all 256 cells as transistors (the drawn tiles extracted, the other cells schematic with the drawn node wire) | at most 0 | 0 |  | tt_1v20_27c | 0 | 0 | met on the schematic |
