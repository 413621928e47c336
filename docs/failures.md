# Design failures

Each entry: what failed, its cause, its fix. Figures name the run that made them.

## The bit cell did not write at tt (cell12t, first sizing)
- **Failed:** a 10 ns write of 0 into a cell holding 1 left Q at 0.48 V, S0 at 0.11 V and S1 high;
  the cell fell back to 1 on the next read (dev bench, tt_1v20_27c, 2026-12-23).
- **Cause:** with pMOS access, Q only falls to about |Vtp|, so P3 (gate Q) has a few hundred mV
  of overdrive against N3, whose gate sits at a full VDD. With P1/P3 0.3/0.13 and N1/N3
  0.15/0.5, N3 won and the S0/S1 pair never flipped.
- **Fix:** P1/P3 0.6/0.13 (strong) and N1/N3 0.15/2.0 (weak): both values write at tt,
  ss_1v08_125c, sf_1v08_125c and ff_1v32_m40c. With P1/P3 later 1.0/0.13 (the strike fix below)
  the write works at fs_1v08_m40c too (checkerboard errors 0 over 1024 checks, 2026-12-23, with
  the earlier sense amp). At ss, -40 C, 1.08 V the unassisted write still fails (lowest V(Q)
  0.53 V; wrmm fails = 2): the write assist of design-review finding R7 is the fix, not built
  yet (signoff/pending).

## Strike on S0 or S1 right after a read flips the cell
- **Failed:** strike bench, 2026-12-23: at fs_1v08_m40c, 70 fC on S0 (state 1) 0.5 ns after the
  read wordline closes flipped the S0/S1 pair (S1 to 0 V), while the same strike from the .ic
  start recovered; at ss_1v08_125c, 50 fC on S0 and S1 together right after a read flipped it
  (flips_s0s1 = 2), with P1/P3 0.6/0.13 and P7/P8/N2/N4 0.3/0.13.
- **Cause:** the read raises the 0-side node (QN in state 1) to about 0.6 V through the access
  device; after the wordline closes, P7 (a pMOS passing a 0) can only pull it back to about
  |Vtp|, 0.5 V at fs -40 C. P1's gate sits there, so P1 barely conducts and cannot hold S1
  against N1, whose gate the strike has driven above VDD.
- **Tried at fs_1v08_m40c:** N1/N3 0.15/4.0; P7/P8 and N2/N4 0.6 um; P1/P3 1.2 um; N1/N3
  0.15/0.5; P1/P3 1.2 um with N1/N3 0.3/0.3. Each still flipped the same strikes.
- **Fix at ss 125 C (and tt, ff, sf):** P1/P3 1.0/0.13 with P7/P8 and N2/N4 0.6/0.13 (a read lifts
  QN less and it settles sooner): no flip from any start at tt, ss, ff, sf.
- **Still open at fs_1v08_m40c:** flips_s0 = 2, flips_s1 = 2, flips_s0s1 = 4 (after a write and
  after a read). The weak 0 at |Vtp| is the reference cell's own weakness (its Section III-B);
  with the write assist built, QN is written lower and N1/N3 can be made stronger, the next
  attempt. Listed in signoff/pending.

## Precharge could fall before the wordline had closed (ctrl, first cut)
- **Failed:** WLN rise to PREN fall was 0.098 ns at tt (decctrl bench, 2026-12-23), against the
  0.2 ns non-overlap the plan asks at ff.
- **Cause:** two margin inverters only, and a replica of the row path that was 37 ps (ff) to
  88 ps (ss) faster than the real row, because its early stages were lighter loaded.
- **Fix:** the replica loaded as the row decoder loads its stages, and four margin stages (two
  long-channel): 0.27 ns at ff, the replica 4 ps later than the real row.

## ACT could rise too soon after PREN at ff (ctrl)
- **Failed:** PREN to ACT was 0.19 ns at ff_1v32_m40c.
- **Fix:** the middle inverter of the PREN-to-ACT delay made long-channel: 0.26 ns at ff.

## Sense amp repeated its last result (senseamp, first cut)
- **Failed:** after a +20 mV read every later read returned Q = 0 (sa bench, tt).
- **Cause:** a NAND latch straight on the StrongARM outputs loaded them unequally, depending on
  the latch's state: a memory of more than 30 mV.
- **Fix:** an inverter on each StrongARM output (the same state at the start of every read) and
  a NOR set-reset latch behind them.

## Sense amp offset sigma 20 mV (senseamp)
- **Failed:** 20 mV offset sigma at tt (30 samples) with a 2.0/0.30 input pair and 1.0/0.20 latch
  nMOS.
- **Cause:** the input pair's drains (about 3 fF) collapse into the tail within 50 ps, so the
  latch nMOS decide; a 10 mV threshold step on one of them moved the offset by 15 mV.
- **Fix:** 10 fF kit MIM capacitors on the drains, input pair 2.5/0.40, latch nMOS 1.2/0.40:
  sigma 10.1 mV over 30 samples (tt). Cost: about 80 fC a read and 0.84 ns to resolve at ss,
  both over their budgets (docs/review.md).

## ngspice traps met in the benches
- A subcircuit parameter named `ln` breaks ngspice (it is the logarithm): renamed.
- In a `.control` block, `>` inside `let` is an output redirect: `gt` and `lt` are used.
- With `.option interp` and a maximum step above the output step, a long macro run returned
  fewer rows than the grid and its measures fell out of range: the macro benches use
  `linearize` after the run instead.
- A macro run's operating point failed in gmin stepping (4000 devices): the macro benches start
  with `uic` from `.ic` on every cell and from the precharge phase (CLK high), which sets every
  latch of the periphery in the first 10 ns.

## Sense amps took most of the supply-current budget (senseamp with drain capacitors)
- **Failed:** 70-85 fC from VDD a read for each of the 16 sense amps (sa bench, tt), about 20 uA
  of the 60 uA limit at 50 MHz on reads alone, and a 0.3 V kick on the bitlines.
- **Cause:** the 10 fF drain capacitors and the large input pair that held the offset sigma to
  10 mV.
- **Fix:** a lean StrongARM (input pair 0.5/0.20, latch nMOS 0.4/0.20, no drain capacitors):
  23.5 fC a read and a 62 mV kick at tt. Cost: offset sigma >= 24.5 mV at tt (30 samples), over
  the plan's 10 mV budget; the split at SE is several hundred mV with the chosen setting.
- **Tried without success:** shrinking the pair and latch with a weaker or longer tail
  (15-17 mV per 10 mV latch step); latch nMOS 0.4/0.4 or 0.3/0.5 (worse); a double-tail latch
  (latch pMOS set the offset; 20-35 fC a read). Meeting both 10 mV and the charge budget needs
  another topology.

## Macro transients stopped with 'timestep too small' at ngspice's default tolerance
- **Failed:** the checkerboard at tt stopped at 613 ns (gear, reltol 1e-3) and at 373 ns (trap,
  reltol 1e-3), each at a node of a kit buffer that drives CLK (dev runs, 2026-12-23).
- **Fix:** reltol=1e-4 with gear for the macro benches: the whole 1280 ns ran at tt, ss and fs
  (about 48 min a run with six runs side by side). Every macro bench now prints no figure when
  its transient ends early, so a stop can never pass as a result.

## The first drawing of the tile broke ordinary logic rules (layout/tile2x4.py)
- **Failed:** `signoff run signoff/tile.toml --only drc,lvs`, 2026-12-24, first script (commit
  331b111): LVS matched, DRC found M1.c1 (136, contacts 25 nm inside the ends of 0.21 um Metal1
  strips), V1.c1 (40, the same at Via1), M1.d (16, P8's and P7's single-contact Metal1 at
  0.21 x 0.21 um), M1.b (56, the P row's Metal1 0.17 um above the Q track), Gat.b (8, a 0.175 um
  notch between N2's gate jog and its pad), pSD.c1 (4, the ptap's pSD flush with its Activ at the
  tile's ends) and M4.c1 (8, the VSS strap ending on its Via3).
- **Cause:** Metal1 strips ended 105 nm (half a track) past a contact or via centre where the kit
  wants a 50 nm end cap; a lone contact's pad under Metal1's least area; the P row placed by its
  poly pads alone.
- **Fix:** strips end 150 nm past each contact or via centre (ENDV), lone pads 0.30 um square, the
  P row 0.18 um of Metal1 above the Q track, the jog's riser as wide as its pad, pSD 30 nm past the
  ptap, the Metal4 strap over the whole tile: DRC clean, LVS match (same command, commit 50e5c58).

## Tile strike at fs_1v08_m40c (drawn tile, cell of commit 94da310)
- **Failed:** `signoff sim signoff/tile.toml tilestrike --corner fs_1v08_m40c`, 2026-12-24
  (commit ca6f706), extracted tile: unwritten = 2, so no flips figure. 20 ns after row 1's write
  wordline closed, its cells written to 1 still held S1 - S0 = -0.80 V (Q - QN only 0.33 V): the S
  pair had not flipped; the cells written to 0 had S1 - S0 of only -0.26 and -0.36 V and were
  inverted by their strikes. The same corner on the schematic tile (`--schematic`): unwritten = 0,
  flips = 4 (70 fC on S0 in state 1, on S1 in state 0, 50 fC on S0+S1 in both states invert the S
  pair at strike + 5 ns; it recovers by the end). tt, ss_1v08_125c, ff_1v32_m40c and sf_1v08_125c:
  flips = 0 on the extracted tile.
- **Cause:** the cell's weak 0 at |Vtp| on P1's/P3's gates at fs -40 C (the strike-after-read
  entry above, design-review V1); the drawn wires add about 2.6-2.9 fF to S0 and S1 and 2.7-3.2 fF
  to Q and QN (extracted, per cell), which slow the S pair's flip after a write further.
- **Fix:** not in the layout: the cell's resizing (P1/P3 4.0/0.13 in four fingers, access devices
  0.45/0.13). The tile redrawn with those sizes: unwritten 0 and flips 0 at all five corners,
  fs_1v08_m40c included, on the extracted tile (`signoff run signoff/tile.toml`, 2026-12-24,
  commit 7a01c49).

## The planted spacing fault stopped applying when the tile script changed
- **Failed:** `git apply --check tests/faults/qn_near_s0.patch`, 2026-12-24, after the tile script
  learnt folded devices (commit da2d176): "patch does not apply" at its QN_S_MIN line. signoff's
  fault run would have found no fault to plant.
- **Cause:** the patch carries three lines of context on each side, and the lines after QN_S_MIN
  had changed (the new finger-width helper).
- **Fix:** the patch rewritten against the new script (the same one-line change, 1.55 um typed
  0.95 um); applied by hand to a copy, the spacing measure gives qn_min_um below 1.5 (see the
  review table).

## Probes into the tiles of the macro benches (extracted tile)
- **Failed:** `signoff sim signoff/sram.toml read --corner tt_1v20_27c`, 2026-12-24, with the
  tile's layout key in signoff/sram.toml: ngspice stopped on `.ic syntax error` at
  `v(xdut.xarr.xtile_0_3.x0_0.q)`; the strike and strikemc benches (tile instantiated in the deck)
  ran on the extracted tile with their probes rewritten (`xta.x0_0_qn`).
- **Cause:** signoff rewrites a probe into an extracted cell (`x.y.n` to `x.y_n`) only where the
  deck itself instantiates the cell; checkerboard, read and standby reach the tiles through the
  included array (`xdut.xarr.xtile_0_3.x0_0.q`), which is left as written.
- **Fix:** not yet (signoff/pending, 'tool:' rows). A way on the project's side: the bench
  generator writes the extracted names of the tiles' nets (`xdut.xarr.xtile_0_3.x0_0_q`) in the
  macro benches, which then run on the extracted tile only. Tried by hand on that run's deck
  (names renamed, plain ngspice with the run's .spiceinit, 2026-12-24): the read ran to its end
  with t_access_ns = 2.24 and split_mv = 573 at tt (a hand run, no sign-off figure).
