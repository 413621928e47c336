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

## Block ports (the order in each `.subckt` line)

| block | ports |
|---|---|
| cell12t | BL BLN WLN VDD VNW VSS (VNW: the n-well, every pMOS's body) |
| tile2x4 | BL0 BL1 BL2 BL3 BLN0 BLN1 BLN2 BLN3 WLN0 WLN1 VDD VNW VSS |
| cell6t | BL BLN WL VDD VSS |
| wlload | WLN VDD |
| rowdec | A0 A1 A2 A3 PREN ACT WACT SEEN WLN0 .. WLN15 WLDUM VDD VSS |
| precharge | BL BLN PREN VDD |
| wdrv | BL BLN D PREN WACT VDD VSS |
| senseamp | BL BLN SE Q VDD VSS |
| sedelay | IN SES0 SES1 SES2 SES3 OUT VDD VSS |
| ctrl | CLK WE SE PREN ACT WACT SEEN VDD VSS |
| wellbias | VNW VDD VSS (VDD: the array's supply, VDDA in the macro) |
| wellload | VNW VDD VSS, parameters ncell, nbl, nnw (a load model, not a block) |

- Input latches: A0..3 are latched in rowdec, WE in ctrl, each D in its wdrv; each latch is
  transparent only while PREN is low (precharge) and holds through the access phase, so inputs may
  change right at CLK rise while a wordline is still closing.
- ctrl: CLK falls -> PREN rises (precharge off) -> ACT rises (>= 0.2 ns later at ff); WACT = ACT in a
  write cycle (latched WE high); SEEN high in a read cycle. In a read, ACT falls once SE has fired
  (SE-fired latch, reset by CLK high). CLK rises -> ACT and WACT fall -> PREN falls once the
  wordlines are closed (>= 0.2 ns at ff).
- rowdec: WLNi low while ACT is high and the latched address is i. WLDUM, the 17th driver on a
  dummy line matched to a real wordline, falls while ACT and SEEN are both high (reads only), so
  SE never fires in a write. In WACT cycles the write assist takes the selected WLN about 0.12 V
  below VSS (the drivers' pull-downs on VNEG, bootstrapped by a kit MIM capacitor; the depth was
  sized for 1.5 V across any lv device at 1.32 V on benches/assistv.sp (one column). On the whole
  macro that figure fails at 1.32 V, ss -40 C and tt 27 C).
- sedelay: IN is WLDUM (active low); OUT (= SE, active high) rises a chosen delay after IN falls
  and falls after IN rises again. The setting SES0..3 comes from signoff/ses.sp (one file, every
  bench includes it).

## Pitch and wire estimates
- Drawn cell pitch (layout/tile2x4.py): 9.53 um along the wordline (x) by 4.925 um along the
  bitlines (y), 46.94 um2; the tile 38.12 um x 9.85 um. Extracted wire (Magic, capacitance only,
  `signoff run signoff/tile.toml --only drc,lvs,pex`, 2026-12-25, P1/P3 3.0 um in one strip, the
  VNW rail): the wordline (poly) 1.11 fF a cell, BL 0.67 fF and BLN 0.78 fF a cell; inside a cell
  Q 4.02 fF, QN 4.21 fF, S0 2.98 fF, S1 3.27 fF (P1/P3 4.0 um, 9.53 x 5.175 um, commit 7f624e3:
  1.10, 0.66, 0.77, Q 4.0, QN 4.3, S0 3.2, S1 3.5 fF; P1/P3 8.0 um in two strips, 9.53 x 6.385
  um: BL 0.77, BLN 0.88, Q 4.4, QN 4.7, S0 4.2, S1 4.4 fF).
- The cells outside the tile (168 schematic cell12t in the array, the column bench's cells and
  wlload) carry the drawn tile's extracted wire: wordline 1.10 fF a cell, BL 0.66 and BLN 0.77 fF
  a cell (scripts/gen_levels.py; a row's wordline 17.6 fF plus 32 access gates). Lines that run
  along the array use the drawn pitch at 0.15 fF/um: across the 16 columns (PREN, WACT, SE)
  16 x 9.53 um, 22.9 fF; along the 16 rows (predecode lines, ACT) 16-17 x 5.175 um, 12.4-13.2 fF
  (the 4.0 um cell's pitch; with the 4.925 um pitch about 5 % shorter, not changed in the netlists).
  The first estimate (6.0 um x 2.0 um pitch, 0.9 and 0.3 fF a cell) was left behind once the tile
  was drawn.
- The wordline runs in poly with a Metal1 pad on each cell's axis; its resistance (about 8 kOhm a
  row) is in no bench, since the tile is extracted for capacitance only (signoff/pending,
  wordline_resistance; a Metal3 strap was tried and withdrawn, docs/failures.md).
- Wire loads are `Xw NET VSS cparasitic c=...` lines, one per estimated wire.
