# Crossings

The specification asks that benches "reach both ends of the temperature range". The five
sign-off corners run ss and sf at 125 C (ss_1v08_125c, sf_1v08_125c) and ff and fs at -40 C
(ff_1v32_m40c, fs_1v08_m40c), ff at 1.32 V only, and each corner has its own resistor and capacitor section (ss:
wcs, ff: bcs). The crossings below take each block's shortest bench to the other ends, once,
outside CI (design review, finding V4):

| crossing | name below | devices | supply | temperature | resistors, capacitors | how run |
|---|---|---|---|---|---|---|
| slow and cold | ss -40 C | ss | 1.08 V | -40 C | wcs | `signoff sim ... --corner ss_1v08_125c --at temp=-40 --samples 0` |
| fast and hot at low supply | ff 1.08 V 125 C | ff | 1.08 V (vdd and vdrv) | 125 C | bcs | `signoff sim ... --corner ff_1v32_m40c --at temp=125 --at vdd=1.08 --at vdrv=1.08 --samples 0` |
| passives against transistors | ss + bcs | ss | 1.08 V | 125 C | bcs | by hand: signoff's run.sp of ss_1v08_125c (for qcrit, its header) with `res_bcs` and `cap_bcs` |
| passives against transistors | ff + wcs | ff | 1.32 V | -40 C | wcs | by hand: signoff's run.sp of ff_1v32_m40c (for qcrit, its header) with `res_wcs` and `cap_wcs` |

`scripts/crossings.sh CROSSING BENCH...` runs them (configuration `scripts/crossings.toml`: the
sign-off configuration and the block benches sa and sedelay, which CI does not run; decctrl is in
signoff/sram.toml for its row at ss -40 C). Every
run is nominal (no mismatch sample), schematic, on 2026-12-24. signoff's `--at` cannot change the
resistor and capacitor sections, hence the runs by hand (an `--at res=wcs` is accepted and only
becomes a `.param res=wcs`; the models stay the corner's). Beside each passive crossing, the same
corner with its own passives was run in the same step and is quoted as "corner".

Commits: the periphery benches (sa, sedelay and the first decctrl and read runs) ran at commit
7600e71, before the cell and write-assist changes were merged; sa and sedelay do not contain the
cell, the row decoder or the control, so they stand for the later commits too. decctrl and read
ran again at commit 3d35819 (the write assist in rowdec, access devices 0.45/0.13); the row
decoder, the control and their benches did not change after it, while the read bench's cells did
(P1/P3 4.0 um at 3d35819, 8.0 um at b337204; read at ss -40 C ran on both). hsnm, wrmm, strike and qcrit ran
on the cell as it lands: at 3d35819 and 82be7ed (P1/P3 4.0/0.13; the strike bench's wordlines
from the real row decoder from 82be7ed) and again at b337204 (P1/P3 8.0/0.13), whose figures the
table gives first. The qcrit bench drives its wordline with the write assist from commit 5faf43c.
The later merge 66adfe2 changed no netlist and no bench deck, so b337204's figures stand for it.

## Table

Figures are the benches' own (`name = value` in their logs under build/crossings/). "Budget" is
the architecture's design budget where there is no locked limit.

| bench | crossing | commit | result | against | state |
|---|---|---|---|---|---|
| sa | ss -40 C | 7600e71 | errors 0 (100 mV and 20 mV reads, the sweep monotonic); resolve 0.48 ns (Q rises) / 0.58 ns (Q falls); kickback 43 mV | plan budget 0.5 ns at ss: over, as at the corner (ss_1v08_125c 0.52 / 0.62 ns) | works; slower than budget (not the crossing's doing) |
| sa | ff 1.08 V 125 C | 7600e71 | errors 0; 0.31 / 0.37 ns; kickback 60 mV | | works |
| sa | ss + bcs | 7600e71 | errors 0; 0.51 / 0.61 ns (corner 0.52 / 0.62) | as ss -40 C | works |
| sa | ff + wcs | 7600e71 | errors 0; 0.19 / 0.23 ns (corner 0.19 / 0.23); kickback 68 mV (corner 81) | | works |
| sedelay | ss -40 C | 7600e71 | monotonic (nonmono 0); setting 0: 0.517 ns; steps 0.583-0.629 ns; setting 15: 9.32 ns | monotonic at every corner; setting 0 <= 0.5 ns | monotonic; setting 0 0.517 ns, as at the corner (0.514 ns at ss_1v08_125c) |
| sedelay | ff 1.08 V 125 C | 7600e71 | monotonic; setting 0: 0.314 ns; steps 0.614-0.666 ns; setting 15: 10.22 ns | | works; at low supply and hot the fast corner's steps are longer than at ss -40 C |
| sedelay | ss + bcs | 7600e71 | monotonic; 0.499 ns; steps 0.883-0.905 ns; 13.79 ns (corner 0.514, 13.81) | | works |
| sedelay | ff + wcs | 7600e71 | monotonic; 0.212 ns; steps 0.317-0.320 ns; 4.997 ns (corner 0.206, 4.990) | | works |
| decctrl | ss -40 C | 7600e71, 3d35819 | **no figure**: the operating point fails (gmin and source stepping, then the transient's own; first trouble at the CLK buffer's inner node). By hand with `uic` (3d35819): phase errors 0, selected WLN 10-90 % 0.190 / 0.168 ns, PREN-to-WLN 0.754 ns, WLN-to-PREN 0.606 ns, PREN-to-ACT 0.654 ns | WL edge <= 0.3 ns at ss; non-overlap >= 0.2 ns | failed as a bench (its start); the bench now starts from `uic` in the precharge phase: phase errors 0, WLN fall 0.24 ns, WLN-to-PREN 0.57 ns (signoff sim, 2026-12-24, commit 5ceac9c, with the drawn pitch's wire). Project row decctrl_cold, met |
| decctrl | ff 1.08 V 125 C | 3d35819 | phase errors 0; WLN 0.145 / 0.117 ns; non-overlap 0.464 / 0.462 ns; PREN-to-ACT 0.411 ns; no unselected dip | as above | works |
| decctrl | ss + bcs | 3d35819 | phase errors 0; WLN 0.192 / 0.170 ns (corner 0.208 / 0.184); non-overlap 0.754 / 0.685 ns | as above | works |
| decctrl | ff + wcs | 3d35819 | phase errors 0; WLN 0.097 / 0.081 ns (corner 0.090 / 0.076); non-overlap 0.285 / 0.275 ns (corner 0.293 / 0.276); PREN-to-ACT 0.267 ns | as above | works |
| read | ss -40 C | 7600e71 | **no figure**: the write of 1 failed (no write assist yet), both reads found BL low (split -282 mV), Q never rose | read access <= 8 ns (locked at ss 125 C) | failed before the write assist |
| read | ss -40 C | 3d35819 | access 3.04 ns (1: 2.92, 0: 3.04); split at SE 433 mV; SE 2.42 ns after WLN | as above | works with the write assist |
| read | ss -40 C | b337204 | access 3.04 ns (1: 2.92, 0: 3.04); split at SE 433 mV; SE 2.42 ns after WLN | as above | works on the cell with P1/P3 8.0/0.13 |
| read | ff 1.08 V 125 C | 3d35819 | 2.72 ns; split 657 mV; SE 2.35 ns after WLN | | works |
| read | ss + bcs | 3d35819 | 3.91 ns (corner 3.96 ns); split 556 mV (corner 552) | <= 8 ns, stretch 5 ns | works |
| read | ff + wcs | 3d35819 | 1.44 ns (corner 1.43 ns); split 729 mV | | works |
| hsnm | ss -40 C | b337204 | 371.7 mV (nominal; 376.0 mV at 3d35819) | >= 150 mV | works; also a CI row (hold_snm, 50 samples, ss and ff at 1.08 V, both temperature ends) |
| hsnm | ff 1.08 V 125 C | b337204 | 225.0 mV (nominal; 257.2 mV at 82be7ed with P1/P3 4.0 um) | >= 150 mV | works, with less room than before the cell's last change; also the CI row hold_snm |
| hsnm | ss + bcs, ff + wcs | | not run: the deck holds no kit resistor or capacitor (one cell on ideal bias sources), so the passives cannot move it | | not applicable |
| wrmm | ss -40 C | b337204 | fails 0; write 5.00 ns (4.88 ns at 3d35819); split 436 mV; WL edge 0.192 ns | locked: within a 10 ns wordline pulse (also a CI row, 50 samples); plan: flipped <= 3 ns | works; over the plan's 3 ns write budget |
| wrmm | ff 1.08 V 125 C | b337204 | fails 0; write 1.27 ns; split 654 mV | | works |
| wrmm | ss + bcs | b337204 | fails 0; write 2.55 ns (corner 2.62); split 555 mV | | works |
| wrmm | ff + wcs | b337204 | fails 0; write 0.83 ns (corner 0.81); split 728 mV | | works |
| strike | ss -40 C | b337204 | flips 0 for every strike and start (.ic, written, after a read); 6T 2; excursion 2109 mV (P1/P3 8.0/0.13, schematic tile) | locked strike rows hold at the five corners; 0 flips | worked with the 8 um cell on the schematic tile; the cell as it lands (4 um, extracted) fails, the row above |
| strike | ss -40 C | working tree after 4c70acb (P1/P3 4.0/0.13, extracted tile, every start freshly written) | **flips_s0 2, flips_s1 2, flips_s0s1 4** (each start apart: hold 0, written 4 of 8, after a read 4 of 8), flips_qn 0, unwritten 1; every counted flip is S1-S0 inverted at strike + 5 ns that comes back 14.1-17.0 ns after the strike, none for good (signoff sim, 2026-12-25) | 0 flips | **failed on the cell as it lands**: project rows strike_*_cold on signoff/pending |
| strike | ss -40 C | 3d35819, 82be7ed | **flips_s0 1, flips_s1 1, flips_s0s1 2**, flips_qn 0; all four from the after-read start (4 of 8), none from .ic or after a write. 70 fC on S0 in state 1 right after a read: S1-S0 -0.69 V at strike + 5 ns, back to +1.08 V at the end of the phase | 0 flips | failed with P1/P3 4.0/0.13; met at b337204 |
| strike | ff 1.08 V 125 C | b337204 | flips 0 for every strike and start; 6T 2; excursion 1933 mV (1941 mV at 82be7ed, also 0 flips) | 0 flips | works |
| strike | ss + bcs | b337204 | flips 0; 6T 2; excursion 1946 mV (corner 1946 mV) | 0 flips | works |
| strike | ff + wcs | b337204 | flips 0; 6T 2; excursion 2344 mV (corner 2342 mV) | 0 flips | works |
| qcrit | ss -40 C | b337204 | QN/Q, S0, S1, S0+S1: nothing flips at the 200 fC bound (bracketed 0: > 200 fC); 6T 8.59 fC (bracketed 1). At 3d35819, before the bench's own write assist, the search stopped: the unassisted write of 1 left S1-S0 at -0.84 V before the strike, an error | reported, no limit | works with the assisted write |
| qcrit | ff 1.08 V 125 C | b337204 | 12T > 200 fC at every node; 6T 7.81 fC | | works |
| qcrit | ss + bcs | b337204 | 12T > 200 fC; 6T 7.03 fC (corner 7.03) | | works |
| qcrit | ff + wcs | b337204 | 12T > 200 fC; 6T 14.06 fC (corner 14.06) | | works |

## Failing cases

- **decctrl at ss -40 C** (project row decctrl_cold): the bench stopped before its first figure: its
  operating point fails (gmin stepping, source stepping, then the transient's own, the first
  trouble at the CLK buffer's inner node), at 7600e71 and at 3d35819. The circuit is not at fault
  as far as one run shows: the same deck with `uic` (3d35819) gave phase errors 0, a 0.190 / 0.168
  ns wordline edge and 0.754 / 0.606 ns non-overlaps. Fixed in the bench's start: it now runs from
  `uic` in the precharge phase (scripts/gen_decctrl.py); decctrl_cold met with phase errors 0
  (signoff sim, 2026-12-24, commit 5ceac9c).
- **strike at ss -40 C** failed at 3d35819 and 82be7ed (P1/P3 4.0/0.13): 70 fC on S0 or S1, and
  50 fC on both, struck 0.5 ns after a read, left the S pair inverted at strike + 5 ns with Q and
  QN right, and back by the end of the phase; the judge (design review, R3) counts it as a flip.
  It is the after-read weak 0 of design review V1, at the one end that none of the five corners
  reaches. With P1/P3 8.0/0.13 (b337204) every strike recovered there on the schematic tile, but
  not on the extracted one (5ceac9c), and the cell went back to 4.0 um for the supply current. On
  the cell as it lands, extracted, with every start freshly written (signoff sim, 2026-12-25,
  working tree after 4c70acb): flips_s0 2, flips_s1 2, flips_s0s1 4, four 20 ns after a write and
  four 0.5 ns after a read, every one back 14.1-17.0 ns after the strike (docs/failures.md,
  Strikes and writes at ss 1.08 V -40 C). The project rows strike_s0_cold, strike_s1_cold and
  strike_s0s1_cold hold the case, on signoff/pending.
- **read at ss -40 C** failed at commit 7600e71 (the write of 1 did not flip the cell, the read
  found the old 0); with the write assist (3d35819) it reads in 3.04 ns.

Figures over a plan budget but not a locked limit, the same at the neighbouring corner: the sense
amp resolves in 0.58 ns (falling) at ss -40 C and 0.62 ns at ss_1v08_125c against a 0.5 ns budget;
the SE delay's setting 0 is 0.517 ns at ss -40 C (0.514 ns at ss_1v08_125c) against 0.5 ns; wrmm's
write takes 5.00 ns at ss -40 C against the plan's 3 ns (the locked row asks for a write within the
10 ns wordline pulse, met).

## Notes

- The qcrit bench's bound was 200 fC in these runs; it is now 2000 fC (python/rhbd/qcrit_bench.py), and still no
  node of the 12T cell brackets at tt (the tables print "> 2000"). 200 fC was about three times the specification's 70 fC. At fs_1v08_m40c
  (82be7ed, P1/P3 4.0/0.13) 500 fC and 1000 fC on S0, on S0+S1 and on QN/Q were also run by hand in the bench's
  own session: none flipped either stored value.
- The strike bench's 20 ps step: in the qcrit deck, the same pulse into an isolated 1 pF held 2.1 %
  more charge than asked with a 20 ps largest step (3 % with 50 ps, 0.7 % with 10 ps; tt,
  2026-12-24); the qcrit deck adds breakpoints over the pulse (0.03 %). The strike bench's 70 fC is
  then about 71.5 fC (the harsher side); nothing there depends on it.
- Not run: hsnm with other passives (none in its deck); any crossing with mismatch samples (hsnm
  and wrmm hold them in CI at ss -40 C and, for hsnm, ff 1.08 V 125 C); the checkerboard and
  standby benches (45 and 3 minutes a run; not the blocks' shortest benches).

## The critical-charge bench at the five corners

`signoff sim signoff/sram.toml qcrit --corner tt_1v20_27c,ss_1v08_125c,ff_1v32_m40c,sf_1v08_125c,fs_1v08_m40c -j 1`,
commit b337204, 2026-12-24, schematic, nominal; 14-17 s a corner, 1 min 31 s for the five on one
core. The lower of both stored values; "> 200" is the bound with bracketed = 0 (nothing flipped).

| corner | qn_fc | s0_fc | s1_fc | s0s1_fc | cell6t_fc |
|---|---|---|---|---|---|
| tt_1v20_27c | > 200 | > 200 | > 200 | > 200 | 10.16 |
| ss_1v08_125c | > 200 | > 200 | > 200 | > 200 | 7.03 |
| ff_1v32_m40c | > 200 | > 200 | > 200 | > 200 | 14.06 |
| sf_1v08_125c | > 200 | > 200 | > 200 | > 200 | 7.03 |
| fs_1v08_m40c | > 200 | > 200 | > 200 | > 200 | 10.16 |

The 6T figures are the least charge seen to flip, within the search's 1 fC (steps of 0.78 fC from
0..200 fC; bracketed 1, both stored values flipped there). On the first cut's cell (P1/P3
1.0/0.13, commit 355cd85, unassisted bench wordline) the same bench gave, at fs_1v08_m40c, s0_fc and
s1_fc 9.38 fC and s0s1_fc 7.03 fC (bracketed 1): the S pair inverted at strike + 5 ns for any
charge above that and came back about 11.6 ns after the strike (the +5 ns judge counts it).
