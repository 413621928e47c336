# Conventions for blocks and benches

- One block a file: `spice/NAME.sp` holds `.subckt NAME ...`, hand-written, with the reason for each
  size in a short comment beside each device. Devices are the kit's `sg13_lv_nmos` / `sg13_lv_pmos`
  instantiated as subcircuits (`XMn d g s b sg13_lv_nmos w=.. l=..`), L 0.13-10 um, W 0.15-10 um.
  Where diffusion is shared (stacks, the bit cell), give as/ad/ps/pd explicitly.
- Wire loads: the kit's `cparasitic` subcircuit, `Xw NET VSS cparasitic c=2f`, one for each estimated
  wire, with the estimate in the comment.
- Supplies: VDD periphery, VDDA the array's cells only, VSS ground. 1.08-1.32 V, -40..125 C.
- Cycle: 20 ns. CLK high = precharge (first 10 ns of a cycle), CLK low = access. Host inputs (A, WE,
  D) change right at CLK rise and are latched in the macro, transparent only while PREN is low.
- Polarity: PREN low = precharge on (high in the access phase). WLN active low. SE active high.
  ACT high = wordline phase. WACT high = write phase. SEEN high = reads (SE allowed).
  Sense amp output Q = 1 when V(BL) > V(BLN) (the cell's Q side is BL).
- Benches: plain ngspice decks in benches/, top to bottom: supplies, stimulus through kit cells
  (sg13g2_buf_*) on the supply `vdrv` from PWL sources with 100 ps edges, circuit, measures printed
  as `name = number`. Save only what is measured.
- Working runs: `signoff sim CONFIG BENCH --corner tt_1v20_27c` from the project root, one bench, one
  corner. Corners: tt_1v20_27c, ss_1v08_125c, ff_1v32_m40c, sf_1v08_125c, fs_1v08_m40c.
