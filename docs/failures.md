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
- **Fix:** not in the layout: the cell's resizing (access devices 0.45/0.13; P1/P3 first 4.0/0.13
  in four fingers, then 8.0/0.13 in eight). The tile redrawn with each: unwritten 0 and flips 0 at
  all five corners, fs_1v08_m40c included, on the extracted tile (`signoff run
  signoff/tile.toml`, 2026-12-24: four fingers at commit cca553a, eight fingers in two strips at
  commit 301a981).

## The planted spacing fault stopped applying when the tile script changed
- **Failed:** `git apply --check tests/faults/qn_near_s0.patch`, 2026-12-24, after the tile script
  learnt folded devices (commit da2d176): "patch does not apply" at its QN_S_MIN line. signoff's
  fault run would have found no fault to plant.
- **Cause:** the patch carries three lines of context on each side, and the lines after QN_S_MIN
  had changed (the new finger-width helper).
- **Fix:** the patch rewritten against the new script (the same one-line change, 1.55 um typed
  0.95 um); applied by hand to a copy of commit 6d25c5d, `make layout` and the spacing measure
  give qn_min_um = 0.95 (q_min_um 1.55), 2026-12-24, so the qn_spacing row fails on it.

## A tile drawn with the wrong finger count passed LVS
- **Failed:** `signoff run signoff/tile.toml --only lvs` (and `--only drc`), 2026-12-24, on a copy
  of the script of commit 8534a0a without its size check, P1 and P3 drawn in two 2.0 um fingers
  against the schematic's ng=4: LVS matched (96 devices) and DRC was clean (cell 7.49 um x
  6.175 um), so a drawing that is not the schematic's device passed both.
- **Cause:** LVS merges parallel devices before it compares sizes (total w within 1 %), so the
  number of fingers is never compared.
- **Fix:** layout/tile2x4.py reads w, l and ng of every device from spice/cell12t.sp and stops
  unless its own equal them (tests/test_tile2x4.py: another ng, swapped w and l, a missing device,
  a missing schematic all fail).

## Probes into the tiles of the macro benches (extracted tile)
- **Failed:** `signoff sim signoff/sram.toml read --corner tt_1v20_27c`, 2026-12-24, with the
  tile's layout key in signoff/sram.toml: ngspice stopped on `.ic syntax error` at
  `v(xdut.xarr.xtile_0_3.x0_0.q)`; the strike and strikemc benches (tile instantiated in the deck)
  ran on the extracted tile with their probes rewritten (`xta.x0_0_qn`).
- **Cause:** signoff rewrites a probe into an extracted cell (`x.y.n` to `x.y_n`) only where the
  deck itself instantiates the cell; checkerboard, read and standby reach the tiles through the
  included array (`xdut.xarr.xtile_0_3.x0_0.q`), which is left as written.
- **Fix:** the bench generator writes the extracted names of the tiles' nets
  (`xdut.xarr.xtile_0_3.x0_0_q`, scripts/gen_levels.py `cell_net`) in the macro benches, which
  therefore run on the extracted tile only (a `--schematic` run does not resolve them). read at
  tt_1v20_27c, signoff sim, 2026-12-24, commit 8e2f891: t_access_ns 2.27, split 581 mV, on the
  extracted tile.

## The S pair stayed inverted after a strike at 1.08 V cold (cell12t, design review V1, V3)
- **Failed:** strike bench, fs_1v08_m40c (sign-off run of commit 14dbffc): flips_s0 = 2,
  flips_s1 = 2, flips_s0s1 = 4, after a write and after a read; the review saw the same and worse
  at ss, 1.08 V, -40 C (S0 stranded at 1.31 V, S1 at 0.18 V for 3 us).
- **Cause, from a DC analysis** (one P1 and one N1 on the kit's models, 1.08 V, 2026-12-24): after
  the strike S0 sits above VDD (about 1.3 V, held by P3's drain junction) and its only pull-down,
  N3, is gated by S1; S1 is held by P1, whose gate is QN's weak 0, against N1, gated by S0. At
  ss -40 C, P1 (1.0/0.13) gives 2.4 uA at a gate of 0.50 V and 0.76 uA at 0.55 V, against N1
  (0.15/2.0) with its gate at 1.3 V: 11 uA (0.15/4.0: 5.9 uA; 0.15/10: 2.5 uA). With P1 at 1 um
  S1 falls to 0.24 V (QN 0.50 V) and N3 is off: S0 floats, the pair stays inverted until leakage
  brings S0 down. QN's weak 0 after a read (the worst start) is set by P7's subthreshold decay:
  from 0.75 V it reaches 0.58 V 0.5 ns later, 0.48 V after 20 ns, 0.38 V after 1 us (ss -40 C);
  a 4x wider P7 lowers it by 40 mV only. The criterion is the sign at strike + 5 ns, so S0 must
  also come down within 5 ns: through N3, whose gate (N1's, by symmetry) is on S0 as load. A
  longer N1/N3 is weaker against P1 but its gate (0.15 x L) loads S0 and slows that discharge;
  a stronger P1 costs only area and its gate's load on QN.
- **Attempts** (one-cell dev bench: write through the access path with its precharge and write
  driver, read, strike 20 ns after the write and 0.5 ns after the read; ss 1.08 V -40 C; the
  write's wordline at -0.3 V, the later assist's role, so that the cell is written at all;
  2026-12-24; "+5 ns" is S1-S0 at strike + 5 ns, negative = flipped):
  1. P1/P3 1.0, N1/N3 0.15/2.0 (the first cut): after a write recovered (QN written to 0.31 V);
     70 fC on S0 after a read flipped (+5 ns -0.97 V, still -0.95 V at 85 ns, Q-QN +0.12 V: the
     split state of V3).
  2. N1/N3 0.15/4.0: after a read -0.92 V, flipped; N1/N3 0.15/10 without the assist: the write
     itself failed. P1/P3 2.0 (two fingers) with N1/N3 0.15/4.0: recovered at the end but
     -0.81 V at +5 ns (flipped by the criterion). P7/P8 and N2/N4 1.2 um: worse, Q itself flipped
     (with S1 knocked down, P8 opens Q's pull-down P8-N4).
  3. P1/P3 3.0, N1/N3 0.15/6: -0.15 V at +5 ns (flipped); P1/P3 4.0 with N1/N3 0.15/10: -0.30 V;
     P1/P3 4.0 with N1/N3 0.15/4.0: +0.95 V, S0+S1 +0.10 V (thin); P1/P3 3.0 with 0.15/2.0: S0+S1
     after a read -0.93 V; **P1/P3 4.0 with N1/N3 0.15/2.0: +1.08 V (S0) and +1.06 V (S0+S1)**, at
     fs -40 C +1.08 V for both even without the assist.
- **Weighed and not taken:** P7/P8 in their own n-well tied to QN/Q (no body effect) lowers the
  weak 0 by 60-75 mV (dev transient), but it gives QN an n-well junction to the substrate: in
  state 0 a strike through that well pulls the high QN down, a 1 -> 0 upset of a node that the
  cell keeps to pMOS diffusions so that it has none; it also costs a well spacing in each cell.
  Capacitance on S0/S1: to keep 70 fC from lifting S0 past VDD it would need about 65 fF a node
  (about 5 um2 of MOS gate each), and it slows N3's discharge of S0 as much.
- **First fix:** P1/P3 4.0/0.13 in four 1 um fingers; N1/N3 stay 0.15/2.0. Strike bench (its
  wordlines then from kit buffers, unassisted), 2026-12-24, commit fcfb2d5: every strike and start
  recovers at tt_1v20_27c, ss_1v08_125c, ff_1v32_m40c, sf_1v08_125c and fs_1v08_m40c.
- **Still failed at ss 1.08 V -40 C** (the project's rows strike_*_cold; strike bench with the
  real row decoder and assisted writes, commits 3cce3df and a9e6714, 2026-12-24): flips_s0 1,
  flips_s1 1, flips_s0s1 2, all struck 0.5 ns after a read (QN at 0.55 V, higher than in the
  one-cell dev bench); each recovered by the end, but S1-S0 was still inverted at strike + 5 ns
  (-0.69 V for S0, -0.88 V for S0+S1). Every other start recovered.
- **Three more attempts, on that bench at ss -40 C** (cell12t edited in a copy of the run; the
  bench's tiles were then the schematic tile2x4, not yet extracted):
  P1/P3 6.0 (six fingers): S0 and S1 recover, S0+S1 after a read still -0.03 V at + 5 ns (2
  flips); P7/P8 1.2 um: no better (4 flips), and with P1/P3 6.0 worse than 6.0 alone; P1/P3 6.0
  with N1/N3 0.15/1.5 or 0.15/3.0: S0+S1 -0.18 V (2 flips); **P1/P3 8.0 (eight fingers): no flip
  (S1-S0 +1.06 V for S0, +1.04 V for S0+S1 at + 5 ns)**. The cost shows in Q: P3's drain-gate
  overlap couples S0's fall into Q, so Q-QN at + 5 ns after a read drops to 0.075 V (0.45 V with
  4 um); it stays right.
- **Fix:** P1/P3 8.0/0.13 in eight 1 um fingers (four inner drains on S1/S0). Runs of commit
  699e857 (schematic, signoff sim, 2026-12-24): strike bench, flips 0 for every strike and start
  (unwritten 0) at tt_1v20_27c, ss_1v08_125c, ff_1v32_m40c, sf_1v08_125c, fs_1v08_m40c and at ss
  1.08 V -40 C (also at tt and sf at -40 C); excursion 1.94-2.34 V; the 6T reference flips 2 of 2.
  hsnm, 50 samples: worst 343.8 mV (ss -40 C), 320.6 mV (ss 125 C), 335.6 mV (ff -40 C), 213.6 mV
  (ff 125 C) at 1.08 V; 189.4 mV at 0.9 V. The wide P1/P3 cost hold margin at ff 125 C (306 mV
  with 1 um, 244 mV with 4 um): P3's off-current there lifts the low S node that gates P7/P8.
  read at ss_1v08_125c: 3.96 ns, split 548 mV.

## The write assist, first cut (rowdec: VNEG bootstrap)
- **Built:** the 16 row drivers' pull-down nMOS share a source VNEG; a 4 um switch holds it at
  VSS; in a write, about 0.5 ns after WACT rises (the selected WLN is at VSS by then), the switch
  opens and a kit MIM capacitor (cap_cmim) driven from VDD to VSS pulls VNEG, and the selected
  WLN through its driver, below VSS. Benches: assistv (column16, two writes, every terminal pair
  of the drivers, the assist and the access devices, at 1.32 V) and wrmm.
- **Failed, in order (assistv and wrmm, dev runs, 2026-12-24):**
  1. No boost: the capacitor's driver had an even number of stages and held its plate high.
  2. VNEG rose to +0.17 V instead: the switch's gate, pulled to VNEG to keep the switch off,
     dumped its 1.32 V charge (about 7 fF) into VNEG. Fix: the switch's gate goes to VSS; while
     VNEG is boosted the switch sees VGS = the depth, 0.1-0.15 V, below threshold.
  3. 1.53 V at ff 1.32 V: with CB 2.3 x 2.3 um the depth was 0.20-0.21 V; VDD to WLN or VNEG is
     the stress of every access device (gate to the '1' bitline and to its n-well), every
     unselected driver nMOS and the selected driver pMOS. The depth of a capacitive divider is in
     proportion to VDD, so 0.18 V at 1.32 V leaves at most 0.147 V at 1.08 V. A threshold clamp
     was not used: its level moves by 0.2-0.3 V over corners and temperature.
  4. 1.56 V (ss 1.32 V -40 C) inside the switch's NAND3: with ACT on top of the stack, its inner
     nodes floated at VSS when ACT fell and the falling gates coupled them to -0.26 V. Fix: ACT,
     the first input to fall, at the bottom.
  5. 1.53 V gate to body on the NAND3's top device: the delayed WACT came from a long-channel
     stage that the NAND's rising inner node kicked 0.2 V above VDD. Fix: a short-channel last
     stage.
  6. 0.02 V more depth at 1.32 V from the release order: released on WACT through three stages,
     the switch closed after the selected row's driver gate had fallen and coupled VNEG down.
     Fix: the switch's gate is NAND3(ACT, WACT, WACT delayed), on one stage after ACT falls.
- **Result:** CB 1.8 x 1.8 um (about 4.9 fF). assistv, 1.32 V, 2026-12-24: greatest voltage
  1.478 V (ss -40 C), 1.475 V (ss 125 C), 1.472 V (ff -40 C), 1.465 V (ff 125 C), set by VDD to
  VNEG; VNEG at least -0.158 V. At 1.08 V ss -40 C the selected WLN reaches -0.126 V (wrmm).
  With that little assist the write at ss -40 C took 6-7.6 ns with 0.3/0.13 access devices (wrmm,
  two samples, CB 1.6 x 1.6 um): P1's and P3's 4 um gates load Q and QN; the access devices
  went to 0.45/0.13 (dev bench, ss -40 C, WLN at -0.13 V: S pair crossed 3.9 ns after the
  wordline opened, against 5.6 ns).
- **With the final cell** (commit 699e857, signoff sim, 2026-12-24): wrmm at ss_1v08_125c, 50
  samples each: -40 C fails 0, write time 4.45-6.38 ns, split at SE 421-444 mV, WLN down to
  -0.125..-0.127 V, lowest V(Q) 0.425-0.483 V; 125 C fails 0, 2.54-2.77 ns, 539-558 mV. assistv
  at 1.32 V: 1.478 V (ss -40 C), 1.475 V (ss 125 C), 1.472 V (ff -40 C), 1.465 V (ff 125 C), each
  set by VDD to VNEG across an unselected driver's nMOS. The unassisted margin stays on record
  (wrua, one cell, wordline at VSS): lowest V(Q) 0.555 V at ss -40 C (the S pair does not flip),
  0.393 V at ss 125 C, 0.525 V at fs -40 C, 0.356 V at fs 125 C (these three flip).

## Supply current at fs_1v08_m40c: the written cells fought the write (design review V2)
- **Failed:** checkerboard at fs_1v08_m40c, sign-off run of commit 14dbffc: 108.7 uA (VDDA 54.5,
  VDD 54.2) against 47-56 uA at the other corners.
- **Where it flows:** wrmm (column16, supply currents over the write of 0 and the precharge after
  it, 10-30 ns) on the first cut (commit 5772d54 with the current wrmm deck), 2026-12-24: VDDA
  5.6-5.9 uA at fs -40 C against 1.0-1.05 uA at fs 125 C; VDD 19.4-19.6 uA against 17.5 uA; write
  time 10.75 ns, longer than the wordline (fails = 2 at -40 C). One-cell dev bench (fs -40 C, a
  write of 1, each device's current averaged over the 10 ns wordline): 3.7 uA through P1 and N1
  (VDDA: P1 turns on as QN falls while N1 is still on, S0 not yet down) and 5.2 uA through N4
  (VDD: the write driver's high bitline through P6 into Q and down P8-N4; P8 stays on while S1
  stays low, and N4's gate is QN's weak 0, 0.5 V, on a fast nMOS).
- **Cause:** at fs -40 C the access pMOS pulls the 0 side only to |Vtp| (0.50 V), so P3 (1 um)
  barely beat N3 and the S pair flipped after the wordline had closed; both crowbars ran through
  the whole write pulse and past it, in every cell of the written word. Sixteen columns, half the
  cycles writes: the 45 uA more of VDDA and 12 uA more of VDD.
- **After the fixes above** (P1/P3 8 um, access 0.45 um, the write assist; commit 699e857):
  wrmm at fs -40 C, 2 samples, 2026-12-24: VDDA 1.53-1.63 uA (1.55-1.61 uA at 125 C: no excess
  left at -40 C), write time 2.8-3.0 ns; VDD 20.8 uA (20.9-21.0 uA at 125 C; the assist's switch,
  capacitor and deeper wordline add about 3 uA in this bench, whose decoder and control serve
  one column rather than sixteen). With P1/P3 at 4 um: VDDA 1.28-1.41 uA, 2.6-2.8 ns. Dev bench,
  same write with the new sizes and the wordline at -0.12 V: N4 0.8 uA. The checkerboard at fs
  was not rerun.

## Supply current at tt after the strike and assist fixes: 59.1 of 60 uA (not a failure, a thin margin)
- checkerboard at tt_1v20_27c, 2026-12-24, signoff sim: with P1/P3 4 um and the assist (commit
  3cce3df) 55.12 uA (VDDA 9.35, VDD 45.77), errors 0 of 1024; with the final P1/P3 8 um (commit
  699e857) 59.13 uA (VDDA 11.67, VDD 47.46), errors 0 of 1024; the first cut drew 51.59 uA.
  The wider P1/P3 add gate load on Q and QN and drain load on S0 and S1 that every flip charges;
  the assist's switch, capacitor and deeper wordline add to VDD. The margin to the 60 uA limit is
  0.9 uA; the checkerboard was not run at the other corners with the final cell.

## A Metal3 wordline strap tripled the wordline's capacitance (layout/tile2x4.py, withdrawn)
- **Tried:** each row's WLN strapped by a 0.2 um Metal3 line across the tile, contacted down to
  the poly on every cell's axis (`signoff run signoff/tile.toml`, 2026-12-24, commit fdd7592:
  DRC clean, LVS match, tile_strike 0 at five corners).
- **Failed:** the extracted wordline went from 1.10 to 2.67 fF a cell (a 16-cell row from 17.6
  to about 43 fF). At ss 1.08 V -40 C the decoder's wordline edge was 0.385 ns against its
  0.3 ns budget and the control's replica closed 0.16 ns before the real wordline (decctrl bench
  with that load, signoff sim, 2026-12-24); the load also charges every cycle (about 1.5 uA at
  50 MHz, with the supply current at 59.1 of 60 uA) and shares the assist capacitor's charge, so
  the write assist would be shallower.
- **Cause:** the strap's coupling to the other row's strap (about 1 fF a cell) and to the VDD
  rail (about 1.2 fF a cell) weighs more here than the poly's resistance.
- **Kept instead:** the poly wordline with a Metal1 pad on each cell's axis. Its resistance is in
  no bench (capacitance-only extraction): about 8 kOhm for 152 um of 0.13 um poly (gate poly
  about 7 Ohm/sq), with about 35 fF distributed along it, gives an Elmore delay of about
  0.38 x R x C = 0.1 ns at the far cell, against a 10 ns write pulse and an 8 ns access limit
  (an estimate, not a simulation: signoff/pending, wordline_resistance).

## Strikes and writes at ss 1.08 V -40 C on the extracted tile (project rows strike_*_cold)
- **Failed:** strike bench at ss_1v08_125c with temp = -40, the strike bench's two tiles
  extracted (signoff sim, 2026-12-24, commit 5ceac9c): unwritten 2, flips_s0 1, flips_s1 1,
  flips_s0s1 4, flips_after_read 4 of 8; flips_qn 0. The same bench with the schematic tile gave
  0 everywhere (commit 699e857), and the five sign-off corners give 0 on the extracted tile (same
  run). tile_strike, the tile alone, is met at the five corners. With P1/P3 back at 4.0 um for
  the supply current (one strip, S0/S1 wire 3.2-3.5 fF) the same bench gave flips_s0 1, flips_s1
  2, flips_s0s1 4, unwritten 1 (signoff sim, 2026-12-24, commit 7f624e3).
- **Corrected: the unwritten cells were no failed write.** This entry first read unwritten as
  cells that still held their old value after the assisted write. The waveforms say otherwise
  (that bench at ss 1.08 V -40 C with the cell of commit e71d55a, P1/P3 4.0 um: its run.sp with
  every struck cell's and twin's Q, QN, S0, S1 written out, 2026-12-25, working tree after commit
  e71d55a; same figures as above, unwritten 1): the assisted write flips Q and QN inside the
  wordline pulse, and the S pair follows only after the wordline has closed, 15.5-18.0 ns later
  for the unstruck twins of rows 0-2, each row followed by the next row's write. Row 3 was the
  last row written before the bench's idle cycles (precharge on): its unstruck twin holding 1 took
  37 ns, and its struck cell (50 fC on S0 and S1, state 1) still had S1-S0 = -0.74 V when
  struck 20 ns after the write (Q-QN +0.36 V): that was the unwritten cell. Nor was it a strike
  carried over from an earlier start (design review, V6): in that run every strike 20 ns after a
  write had both signs right again by the end of its phase, and every after-read start began in
  its written state.
- **The bench now** (benches/strike.sp, hand-written, 2026-12-25): each struck cell is written
  again before each start and the figures are printed for each start. `signoff sim
  signoff/sram.toml strike --corner ss_1v08_125c --at temp=-40`, working tree after commit
  e71d55a, extracted tile: flips_hold 0, flips_written 4, flips_after_read 4; flips_qn 0,
  flips_s0 2 (written 1, after read 1), flips_s1 2 (1, 1), flips_s0s1 4 (2, 2); unwritten 1
  (written start, row 3, which the bench follows with an idle cycle to keep that case: S0+S1 in
  state 1, S1-S0 -0.73 V at the strike; its twin's S pair completed 32.1 ns after the wordline
  closed). Read in that run's waveforms (its run.sp run by hand with the four nodes of every
  struck cell and twin written out):
  - the 0 node of Q/QN (QN in state 1, Q in state 0) just before the strike: 0.53-0.55 V 20 ns
    after a write (0.52 V in the unwritten cell), 0.60 V 0.5 ns after a read;
  - every counted flip is S1-S0 inverted at strike + 5 ns (-0.87 to -0.95 V against the written
    sign) that comes back: the time until Q-QN and S1-S0 both hold the written sign for good is
    15.6-17.0 ns after a write (16.7 S0, 16.8 S1, 15.6 and 17.0 S0+S1, the last in the unwritten
    cell) and 14.1-17.0 ns after a read (14.1 S0, 15.1 S1, 15.9 and 17.0 S0+S1). None flips for
    good: the written start's phase runs 68.5 ns past the strike, the after-read start's 25-85 ns,
    and every struck cell ends it in its written state;
  - the counted flips are all strikes into the low S node (S0 in state 1, S1 in state 0, and
    S0+S1); the strikes out of the high S node and those on QN or Q regain both signs within
    0.1-0.3 ns after a write or a read (0.8 ns in hold). Q-QN turns only for those 0.1-0.3 ns of a
    strike on QN or Q: at +5 ns it is +0.27 to +0.40 V after a write and +0.40 to +0.57 V after a
    read, in the written sign.
- **Cause:** the S pair recovers through N3 (gate S1) discharging S0 against P1, whose gate is
  the weak 0 of QN ("The S pair stayed inverted after a strike at 1.08 V cold"; design review V1
  and V7); at ss -40 C with the drawn wire
  on S0 and S1 that takes 14-17 ns, past the judge's 5 ns. The write's S pair completes by the
  same path, 15-18 ns after the wordline closes, up to 37 ns with the bitlines precharged.
- **Fixed by the well's forward bias** (design review V15; spice/wellbias.sp): every pMOS of the
  array has its body on the n-well VNW, which the well bias generator holds 0.405 V below VDD at
  ss 1.08 V -40 C. The weak 0 before a strike falls to 0.45 V after a write (0.53-0.55 V
  before), and P1/P3 conduct more. With P1/P3 then cut to 3.0 um (below, "P1/P3 re-sized to the
  margin the bias leaves") the strike bench on the drawn tile at ss 1.08 V -40 C gives flips 0
  from every start, unwritten 0, recovery at most 3.69 ns, write completion at most 13.25 ns
  from the wordline's opening; at the five corners recovery at most 1.24 ns and write completion
  at most 3.53 ns (clean-clone `.ci/run` of commit ce1c67a, 2026-12-25). The rows
  strike_*_cold are met and left signoff/pending; the new rows strike_recovery(_cold),
  write_complete(_cold) and strike_unwritten(_cold) hold the figures, and the re-read bench
  (benches/reread.sp) reads the struck row again in the next cycle and 5 ns after the strike:
  flips 0 at ss -40 C and at the five corners (same run).

## Supply current at tt over the limit with the drawn tile's wire (supply_current, open)
- **Failed:** checkerboard at tt_1v20_27c, clean-clone sign-off run of commit a68e7e7, 2026-12-24:
  70.07 uA (VDDA 12.88, VDD 57.19) against 60 uA, errors 0 over 1024 checks. The same bench gave
  51.59 uA with the first cut (commit 14dbffc), 55.12 uA with P1/P3 4 um and the assist, 59.13 uA
  with P1/P3 8 um (commit 699e857, wire still the first 6.0 x 2.0 um estimate).
- **Cause:** the last 11 uA came with the drawn tile's wire: every line now carries the extracted
  or pitch-based wire (bitlines 0.77/0.88 fF a cell against 0.3, the tiles' Q/QN/S0/S1 wire of
  4.2-4.7 fF that every flip charges, PREN/WACT/SE 22.9 fF against 14.4 fF, predecode and ACT
  lines 15-16 fF against 5 fF); VDD rose 9.7 uA (full-swing bitlines in writes, precharge after
  reads, the lines), VDDA 1.2 uA. The cell grew to 60.85 um2 for strike recovery at 1.08 V cold
  (P1/P3 8.0 um), which lengthens every line.
- **Where it goes** (dev runs, 2026-12-24, tt_1v20_27c: a 160 ns copy of the checkerboard's deck,
  writes from 20 to 80 ns and reads from 100 to 160 ns averaged apart, each block class of the
  periphery on its own VDD source; uA, write cycles / read cycles):

  | share | cell of a68e7e7 (P1/P3 8.0, SES 3) | attempt 1 (P1/P3 4.0, SES 1, tile redrawn) |
  |---|---|---|
  | VDDA, the array | 22.93 / 1.01 | 18.14 / 0.83 |
  | ctrl (PREN, ACT, WACT, replica) | 17.08 / 11.07 | 16.90 / 10.87 |
  | rowdec (latches, predecode, wordline, dummy row, assist) | 7.25 / 8.20 | 7.08 / 8.05 |
  | sedelay | 0.00 / 5.73 | 0.00 / 5.00 |
  | precharge x16 | 18.51 / 8.95 | 16.91 / 7.58 |
  | wdrv x16 | 20.54 / 2.76 | 17.11 / 2.76 |
  | senseamp x16 (with the 16 output loads) | 0.10 / 13.67 | 0.10 / 13.64 |
  | all, the mean of writes and reads | 68.9 | 62.5 |

  The break-down then came from the supplysplit bench (benches/supplysplit.sp, since replaced; row
  supply_current_split; datasheet, Supply current by block): tt_1v20_27c, signoff sim,
  2026-12-24, commit ae69554, write / read cycles in uA: VDDA 18.14 / 0.85, ctrl 16.90 / 10.90,
  rowdec 7.08 / 8.03, sedelay 0.00 / 5.00, precharge 16.91 / 7.56, wdrv 17.11 / 1.01, senseamp
  0.10 / 13.64; all 76.23 / 47.00, mean 61.61. The attempt-1 column above agrees within 0.05 uA
  except for wdrv in reads (2.76): the hand copy drove D with each read word's data through the
  reads; the same bench run driven that way gives 2.77 and a mean of 62.50. The checkerboard and
  the bench hold D through reads. The rest of the checkerboard's 63.48 uA is its start from uic
  (cycle 0, about 1.5 uA over its 64 cycles) and the first read after writes (about 0.5 uA).

  The row's figure now comes from the supply bench (benches/supply.sp, figure supply.i_avg_ua,
  which replaces supplysplit): all 256 cells with their drawn node wire (the 168 schematic cells
  had none: about 9 fC short a flipped cell), the start-up cycle left out, 4 writes and 4 reads.
  At tt_1v20_27c (signoff sim, 2026-12-25, working tree after commit e71d55a): 64.66 uA, writes /
  reads in uA: VDDA 21.78 / -0.16, ctrl 16.62 / 11.30, rowdec 6.84 / 9.24, sedelay 0.00 / 5.00,
  precharge 14.62 / 9.82, wdrv 18.99 / 1.47, senseamp 0.15 / 13.64; all 79.01 / 50.31. The drawn
  wire raised the array's write share from 18.14 to 21.78 uA. Still missed: signoff/pending.

  Writes cost most: every one flips 16 cells (the S node and Q or QN of each charge from 0 to
  VDD, about 23 fC a cell from VDDA and 18 fC through the write driver's pull-up and the access
  device) and restores one full-swing bitline a column (about 17 fF, precharge).
- **Attempt 1 (adopted):** P1/P3 4.0/0.13 in four fingers, drawn in one strip (9.53 x 5.175 um,
  49.3 um2; BL 0.66 and BLN 0.77 fF a cell, Q/QN/S0/S1 wire 3.2-4.3 fF, row lines 12.4-13.2 fF),
  and the sense-enable setting 1 instead of 3 (a smaller read split for the precharge to
  return). In the copy above 62.5 uA against 68.9 (the same copy of the a68e7e7 circuit gave
  68.9 where the whole checkerboard gave 70.07). 4 um was the size that met the strike rows at
  the five corners (fcfb2d5); on the drawn tile (commit 7f624e3, signoff sim): strike at
  fs_1v08_m40c flips 0 everywhere, unwritten 0; at ss_1v08_125c flips 0; at ss 1.08 V -40 C
  (project rows) flips_s0 1, flips_s1 2, flips_s0s1 4, unwritten 1 (with 8 um: 1, 1, 4,
  unwritten 2); tile_strike 0 at the five corners; wrmm at ss, 6 samples at each of -40 and 125 C:
  fails 0, write 6.08 ns at -40 C, split at SE 358 mV at -40 C and 440 mV at 125 C.
- **Attempt 2 (copy only, not adopted):** on attempt 1, precharge pull-ups 0.15/0.13 (from 0.3)
  and the write drivers' pull-down stacks 0.6/0.13 (from 0.8): 61.3 uA in the copy (-1.2 uA).
- **Attempt 3 (copy only, not adopted):** on attempt 2, access devices P5/P6 0.3/0.13 (from 0.45,
  also the dummy row's and the replica's access gates): 60.0 uA in the copy (-1.3 uA), about
  61 uA in the whole checkerboard by the copy's 1.1 uA offset. The 0.3 um access devices took
  6-7.6 ns of the 10 ns write at ss -40 C with P1/P3 at 4 um (the write assist, first cut), and
  the weaker precharge and write driver eat the slow corners' margins, for 4 % of the current.
- **Not met:** the limit needs about 10 uA below the a68e7e7 figure; the three attempts reach
  about 7 (attempt 1 measured by the whole checkerboard: signoff/pending). What is left is
  mostly CV of lines that a write or a read must swing at full VDD (bitlines in writes, PREN and
  WACT across the 16 columns, the wordline and dummy row, the 16 sense amps and their loads):
  a lower figure needs another write scheme (no full-swing bitline) or fewer cells flipped a
  write, not a resizing.

## The checkerboard's run time (design review R9, CI time)
- **Failed:** the clean-clone CI of a68e7e7 took 93 min, over the 75-minute bound; each of the
  five checkerboards ran 75-80 min (19,766 equations, about 7,300 PSP devices, 16,331 time
  points; matrix load 79 % of the time).
- **Tried (dev runs, 2026-12-24, the a68e7e7 deck at tt):**
  1. KLU instead of ngspice's sparse solver: the first 60 ns in 142 s against 169 s with the
     same 3,646 iterations; but the 160 ns copy of the supply-current breakdown ran over 25 min of
     CPU with KLU against 8.4 min without, and was stopped. Not used in the benches.
  2. trtol = 50 (a looser truncation-error bound, Newton still at reltol 1e-4), with KLU: the
     first 60 ns took 72 s (418 time points against 953), but the whole checkerboard stopped at
     993 ns at tt (no figure) and earlier at fs. Not used.
  3. reltol = 1e-3: 68 s for the first 60 ns, but the whole bench stopped with 'timestep too
     small' at 613 ns before (this file, "Macro transients stopped"). Not used.
- **What came down:** P1/P3 at 4 um (the supply current's attempt 1) takes eight finger devices
  out of each of the 88 extracted cells. The checkerboard's share is otherwise unchanged: its
  devices and cycles are what the rows ask.

## The controller compared a read one edge too late (rtl/march_cminus.sv, model/sram16x16_rn.sv)
- **Failed:** with the transistor macro's pin timing the controller reported a false fail in M5 of
  the checkerboard background: `cosim/pin_timing_tb.sv` (Icarus, the whole March C- against a
  fault-free memory, Q 13.4 ns after the read's edge as the tt co-simulation measured) raised
  fail at 9400 ns, fail_addr 0 (2026-12-24).
- **Cause:** the model took A, WE and D at CLK's rise and did the access in the low phase after
  it, one cycle later than the macro, whose input latches are open while CLK is high and close at
  its fall; the controller was written to the model and compared two edges after issuing a read.
  On the macro a following read replaces Q before that edge, which only M5 (two reads in a row)
  shows; the logic bench, run on the model, could not see it.
- **Fix:** the controller compares one edge after issuing a read; the model, its test doubles and
  the fault wrapper take their inputs at CLK's fall. `make cosim-timing` runs the controller
  against the macro's pin timing with Q at 10.5, 13.4, 18.5 and 19.5 ns and fails unless every run
  ends with fail low.

## Tool facts met in the co-simulation (cosim/gen_deck.py)
- **Met:** ngspice lowers the case of a model's string parameters, so a path to the compiled
  controller that holds capitals does not reach d_cosim as written. **So:** the deck names the
  compiled controller relative to the run folder, in lower case, and ngspice runs there.
- **Failed:** the co-simulation ran 3.5 times slower than the same analog deck. **Cause:** ngspice
  lowers the truncation-error tolerance trtol from 7 to 1 once a deck holds XSPICE devices.
  **Fix:** the run folder's .spiceinit sets xtrtol=7, the benches' trtol.

## The hold-SNM bench's first point on the wrong branch (benches/hsnm.sp)
- **Failed:** in the clean-clone run of commit 62b8512 the stretch row hold_0v9 was not measured:
  at ff, 0.9 V, 125 C, sample 38, the sweep of QN down from VDD in state 0 started with Q high
  (Q 0.87 V, S0 0.005 V, S1 0.87 V) and rhbd.snm stopped on it, as it must.
- **Cause:** the first point of each forced sweep was solved from a .nodeset of the rails; with QN
  held at VDD the cell has a second solution with Q high, and the solver took it, although a
  transient from state 0 with the same forcing held Q at 0.20 V. An op of the free cell from the
  same .nodeset, tried first, landed between the states (Q = QN = 0.69 V) in sample 13.
- **Fix:** before each sweep a 50 ns transient of the free cell from the rails (.ic, uic) finds the
  held state, and its node voltages are the sweep's .nodeset. hsnm, 50 samples (signoff sim,
  2026-12-24): ff 0.9 V 125 C worst 216.77 mV, every sample measured; ff 1.08 V 125 C 244.06 mV;
  ss 1.08 V -40 C 347.26 mV.

## The model bench stopped on the planted sense-amp fault (python/rhbd/model_bench.py)
- **Failed:** in the clean-clone run of commit 62b8512 the fault check of sa_pair_length failed:
  at three corners the bench exited at the failed measure of Q15's fall (the faulted sense amp
  never turned Q), so no row went from pass to fail.
- **Cause:** with SES = 1 the split at SE is smaller than at setting 3, and the transistors' read
  with the faulted amp no longer turns Q; the bench took a missing crossing for a broken run.
- **Fix:** a timed read whose Q has not turned the asked way by the end of its access phase is
  printed as no read (1000 ns) and the access error as 100 %, and the bench goes on to the
  model's March (march_errors 3840 on the patched copy at tt, signoff sim, 2026-12-24).

## Two tests typed in the cell's old figures (tests/test_logic_bench.py, tests/test_model_params.py)
- **Failed:** CI on commit 6034ff8: two pytest cases failed after the cell change, one expecting
  the SE setting 3 and one the bitline wire 12.32 fF of the P1/P3 8.0 um cell.
- **Cause:** each typed in a design figure instead of reading it from the file it checks.
- **Fix:** the setting is read from spice/ses.sp's own header line and the wire from
  spice/column16.sp; pytest 275 passed in the clean-clone run of commit 90a8c46.

## The wordline's poly ladder against the assist's 1.5 V rule (not merged)
- **Failed:** with the row's poly resistance as an RC ladder in the array and column netlists,
  assistv at ss 1.32 V -40 C gave 1.503 V against the 1.5 V rule, across an unselected row
  driver's nMOS (signoff sim, 2026-12-24, on a branch of commit 62b8512).
- **Cause:** the assist capacitor's fast edge now meets only the driver's end of the 7-11 kOhm row,
  so VNEG went to -0.183 V against -0.142 V.
- **Fix tried:** the capacitor driver at 0.3/0.4 um (from 0.6/0.13) gives 1.471 V and keeps the far
  cell's assist at -0.105 V, checked at ss and ff only; a 0.15/1.0 um driver gave 1.442 V but a
  shallow VNEG (-0.122 V). Neither the ladder nor the change is in the macro yet
  (signoff/pending, wordline_resistance).

## The well started far from its level in the benches that start from uic (rhbd.wellpass)
- **Failed:** the first macro runs with the well bias (benches/sim.sp at tt, signoff sim,
  2026-12-25) started VNW at 1.456 V, 0.26 V above VDD, where the generator's DC level is
  0.945 V; the read cycle's VDDA current came out +2.5 uA (the well discharging into VDDA).
- **Cause:** the generator holds the well with about 0.1 uA, so from power-up it settles in about
  a microsecond, far longer than a bench. From uic every node without an .ic starts at 0 V; an
  .ic on VNW alone is no help, since VDDA, the bitlines and the wordlines, starting at 0 and
  rising to VDD in the first picoseconds, carry the well up through the junction and gate
  capacitances (0.9447 V set, 2.1447 V at t = 0 in a one-device check: the .ic plus VDD). The
  generator's own power-on timer, from 0 V, also runs its start-up aid (1-2.5 uA for
  microseconds).
- **Fix:** python/rhbd/wellpass.py: a first pass in the same ngspice session solves the generator
  with the whole array's well as its load at DC; `alterparam` and `reset` then load the bench,
  which starts from uic with VNW and the generator's inner nets at that solution (the timer at
  rest) and with the well's supply, the bitlines and the wordlines at VDD. The sim run then
  started 14 mV above the DC level 2 ns in, and the cycles moved it by some 15 mV, as the lines'
  swings move the real well (tests/test_wellpass.py runs both passes on a stand-in).

## The strikes lifted the shared well (benches/strike.sp)
- **Failed:** the strike bench at ss 1.08 V -40 C on the drawn tile, the first run with the well
  bias (P1/P3 4.0 um, 2026-12-25): flips_after_read 3 (flips_s1 1, flips_s0s1 2), recovery up to
  6.82 ns; flips 0 from hold and after a write. VDD - VNW, 0.405 V at the start, was 0.332 V
  after the hold start's strikes, 0.275 V after the written start's and 0.216 V at the
  after-read strikes (the run's run.sp with VNW measured, same date).
- **Cause:** the strike sources took their current from VSS. A strike into a node at 0 (QN or Q,
  or the low S node) drives it above VDD and its p+ drain into forward bias against the well:
  the charge ends in VNW, 21-25 mV a pair of struck cells, and the generator brings the well back
  at about 1 mV in 20 ns. The bench strikes 30 times in 350 ns, each an isolated event in use,
  so the after-read start met half the bias. Copies of that run: VNW an ideal source at the
  generator's DC level, flips 0 and recovery at most 3.22 ns; 30 pF more on VNW, flips 0 and
  3.47 ns (the well drifted 17 mV over the bench).
- **Fix:** the current of a strike into a node at 0 is the collection of its off pMOS's p+
  drain, whose other side is the n-well: holes to the node, electrons to the well, so the
  sources now run from VNW into the node (strikes out of a node at 1, through an nMOS's n+ drain
  in the substrate, still return to VSS). With the well on an ideal VDD the two returns had
  been one. Same run, 4.0 um: flips 0, recovery at most 2.32 ns; the well then drifts the other
  way over the bench's strikes, to 0.468 V of bias by the last (a lift in the bench's packing of
  strikes, in the helping direction: the ideal-source copy above, with no drift, gives 3.22 ns).
  The same return in benches/reread.sp, strikemc (scripts/gen_benches.py), the qcrit bench and
  tilestrike (whose well is VDD).

## P1/P3 re-sized to the margin the bias leaves (cell12t)
- **Tried** (strike bench at ss 1.08 V -40 C, the struck cells' return through the well, the
  drawn 4.0 um tile's extracted netlist with P1's and P3's fingers dropped, 2026-12-25): two of
  four fingers (2.0 um): flips_after_read 3, recovery 4.85-6.65 ns in the four after-read cases
  of the low S node and S0+S1; three of four (3.0 um): flips 0, recovery at most 3.43 ns;
  four (4.0 um): 2.32 ns.
- **Chosen:** 3.0/0.13 in four 0.75 um fingers, drawn (cell 9.53 x 4.925 um, 46.94 um2, from
  49.32; tile DRC clean, LVS 96 devices): recovery at most 3.72 ns at ss 1.08 V -40 C and
  1.25 ns at the five corners, write completion 13.29 / 3.53 ns (strike bench, drawn tile, all
  six conditions, 2026-12-25). The supply current at tt fell from 65.02 uA (4.0 um with the
  bias) to 64.41 uA (3.0 um), against 64.66 uA before the bias (supply bench, signoff sim,
  2026-12-25). 2.0 um is out: it misses the 5 ns recovery at ss -40 C.
- **Not tried:** pMOS length on P1/P3 or P7/P8 (the kit's pMOS is weaker at a longer length at
  every corner but ss cold; tools notes), no longer needed for the cold rows.

## The well bias generator settled slowly at 125 C (spice/wellbias.sp)
- **Failed:** the diode and sink alone (10/0.13 diode pMOS, 0.15/200 sink) left VNW 8.0 / 9.4 mV
  off its DC level 2 us after a 100 ns / 1 us supply ramp at ss 1.08 V 125 C (14-15 mV with an
  earlier, larger well load), against the 10 mV budget, no margin for mismatch.
- **Cause:** near its level VNW is held by the diode's conductance alone, I/(n VT) at about
  0.07 uA: with 3 pF of well a time constant near 2 us, whatever the ramp.
- **Fix:** a start-up aid: a copy of the generator, nine to ten times stronger, on its own node,
  joined to VNW by a pMOS switch while a power-on timer runs; the switch opens first, then the
  copy's sink stops. Start-up error at most 2.41 mV (nominal) and 7.3 mV (50 samples) at ss 125 C.
  On the way: a copy with a 20-device sink coupled VDD's ramp into VNW (overshoot: its sink
  became two devices); the copy's diode switched on its source side lifted VNW 11 mV after
  release (now its own node and one switch); the copy's sink gated by the timer's first inverter
  stepped VNW 7-9 mV at release (now a third stage, EN, after the switch's YB, and a feedback
  pMOS for one clean edge); the copy at ten diodes sat 4.4-4.8 mV shallower at ss 125 C (the
  well's leakage loads only the main diode: nine); without the feedback pMOS the timer's DC
  operating point failed in 6 of 200 mismatch samples at ss -40 C (0 of 1600 with it); wbstart at
  a 10 ns step stopped with 'timestep too small' at the aid's release in 1-4 of 100 samples (2 ns
  step and vntol 1e-7: none in 900). All benches/wellbias.sp and benches/wbstart.sp, signoff sim,
  2026-12-25.

## The kit's well diode in a listed cell, and the undrawn generator in the tile's configuration
- **Failed:** signoff refused spice/wellload.sp as a [[cell]] ("the schematic of wellload has no
  .subckt ddnwpsub", the kit's n-well to substrate diode from its .lib sections); and the tile's
  own configuration failed tile_strike with the generator in its bench ("wellbias has no layout
  yet; met on the schematic").
- **Cause:** signoff checks a listed cell's subcircuits against those it knows; a configuration
  of kind analog holds its rows to drawn cells.
- **Fix:** spice/wellload.sp is a load model, not a block of the macro: the decks and the levels
  include it as they include spice/cell12t_drawn.sp. The tile's bench (tilestrike) ties the
  tile's well to its VDD, the well without forward bias, the harder case for a recovery; the
  macro's benches take VNW from the generator. Drawing the generator would bring it into the
  tile's configuration.

## Two benches broken by the well's first pass (checkerboard, hsnm)
- **Failed:** the clean-clone `.ci/run` of commit b1e35c8 (2026-12-25): the checkerboard gave no
  figure at any corner ("vector full is not available"); hold_0v9 was not measured in 8 of 200
  runs (ss 0.9 V -40 C: "Transient op failed, timestep too small"); the 400 hsnm runs took 75
  core-minutes against 17 before, and with the rest the run took over an hour.
- **Cause:** the checkerboard sets `let full` before its run; after the first pass's `op` the
  current plot was that operating point's, and a vector made there is not seen from the
  transient's plot (before, `let` wrote into the constant plot, seen from every plot). hsnm
  held the generator (37 devices) and the well's load beside a 12-device cell in each of its 400
  runs, and its first operating point, of the free cell with the generator, failed in 8 of 50
  samples at ss 0.9 V -40 C.
- **Fix:** the first pass ends with `setplot const` (rhbd.wellpass; tests/test_wellpass.py now
  checks that a vector made before the run is seen after it). hsnm takes the well's level from a
  first pass of the generator and its load alone, then holds the cell's VNW there: 50 of 50
  samples measured at ss 0.9 V -40 C (worst 309.89 mV) and about 1.5 s a run at ff 1.08 V 125 C
  (signoff sim, 2026-12-25).

## The planted spacing fault stopped building with the VNW taps (tests/faults/qn_near_s0.patch)
- **Failed:** in the clean-clone `.ci/run` of commit b1e35c8 (2026-12-25) the fault's build
  failed ("an ntap within 30 nm of pSD"), which is no catch.
- **Cause:** the n-well taps now stand apart from every p+ diffusion (they are on VNW, the
  sources on VDD), in the VDD diffusion's gap; the fault's QN-side spacing of 0.95 um shortens
  that gap until the tap meets pSD, and the script's own tap check stops.
- **Fix:** the slip typed as 1.15 um instead of 1.55 um (0.4 um nearer S0, still under the 1.5 um
  rule): the tile builds and the spacing bench gives qn_min_um 1.15 um on the patched copy
  (2026-12-25).

## CI over an hour with the well bias (design review R9, CI time)
- **Failed:** the clean-clone `.ci/run` of commit b1e35c8 took 3929 s and that of ec3e119 3851 s
  (2026-12-25), against the 60-minute bound.
- **Cause:** hsnm carried the generator in each of its 400 runs (75 core-minutes, 17 before;
  "Two benches broken by the well's first pass"); the strike and re-read benches ran at a 25 ps
  step (46 core-minutes); the cold strike, needed only by the project's rows, started behind
  every locked row's runs, 47.5 minutes in. The second run also shared the machine with a
  checkerboard run beside it for its first 27 minutes (its checkerboards took 36.7 minutes).
- **Fix:** hsnm's first pass of the generator alone; the strike and re-read benches at a 50 ps
  step (the same judgments, benches' comments). The clean-clone `.ci/run` of commit ce1c67a,
  alone on the machine: 2715 s (45 min), spec rows 36 min, faults 8 min (docs/review.md, CI time).
- **Again over the bound, with no change to the benches:** the clean-clone `.ci/run` of commit
  1ecf983 (2026-12-25/26) took 5411 s and that of 1a1e552 5113 s, with the same spec table as
  ce1c67a's. Cause: the machine; every bench took about twice as long (checkerboard 47 min a
  corner against 25), and `make sim` alone on an idle core took 204 s against 128 s. Fix: none in
  the project; what would bring CI under the bound on such a machine is in docs/review.md (V10).

## The write assist's 1.5 V figure holds on one column only (rowdec, benches/assistv.sp)
- **Failed:** the 1.5 V rule across any two terminals of the wordline-driver, assist and access
  devices at 1.32 V holds on the assistv bench (at most 1.4616 V, row assist_device_voltage) but
  not on the whole macro, at ss -40 C and at tt 27 C. No bench of the project simulates the whole
  row of cells in a write at 1.32 V, so the macro's figure is not in its runs.
- **Cause:** assistv is built on column16, where the selected row has one real cell and its
  other 15 cells are gate loads (access-device gates with source, drain and body on VDD). In the
  macro each of the row's 16 cells is on its own bitline pair, one line of which its write driver
  pulls low; under the boosted wordline their access devices' channels and the cells' low nodes
  couple into the floating VNEG/WLN net, so the wordline keeps falling through the write phase.
- **Fix:** not made. The datasheet, the conventions, rowdec's header and the row's description
  say that the depth was sized on one column and that the figure fails on the macro. What is
  left: an assistv on the whole row (every cell on its bitlines, precharge and write driver), and
  an assist whose depth holds with the row's cells loading VNEG, at every corner and both
  temperature ends.

