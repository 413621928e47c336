* cell12t: RHBD 12T bit cell (connectivity as read from "Novel Radiation-Hardened-by-Design
* (RHBD) 12T Memory Cell for Aerospace Applications in Nanoscale CMOS Technology", Section II).
* Ports: BL BLN WLN VDD VNW VSS. Inner nets: Q QN (pMOS diffusions only), S0 S1 (split nodes,
* one pMOS and one nMOS drain each), M0 M1 (middle of the series pull-down paths).
* Stored 1: Q=1 QN=0 S0=0 S1=1. Stored 0: Q=0 QN=1 S0=1 S1=0. WLN active low (pMOS access).
*
* Junctions: a contacted diffusion end is 0.34 um long (area W x 0.34, perimeter 2 x 0.34 + W);
* a diffusion shared between two gates with no contact is 0.24 um for each side (W x 0.24,
* 2 x 0.24). Q's and QN's strips: access, pull-up and follower drains meet in one pMOS strip each.
* Sizes: P1/P3 3.0/0.13 (four fingers) from the S-pair race at 1.08 V at the five corners and
* at ss 1.08 V -40 C with the well's forward bias, and the supply current (docs/failures.md,
* 2026-12-25); P5/P6 0.45/0.13 for the write with the assist. The unassisted write fails at ss
* -40 C (Q stops at about |Vtp|): the write assist in rowdec is for that case. Drawn:
* layout/tile2x4.py, 9.53 x 4.925 um (46.9 um2).
.subckt cell12t BL BLN WLN VDD VNW VSS
* Every pMOS has its body on VNW, the array's n-well, which spice/wellbias.sp holds below VDD
* (forward body bias, 0.06-0.41 V by corner and temperature): the weak 0 that P7/P8 pass sits
* lower, and P1/P3, gated by it, conduct more at slow and cold (design review, V15).
* S1 pull-up, gate QN: 3.0/0.13 folded in four 0.75 um fingers (S-D-S-D-S: two inner drains on
* S1). After a strike that drives S0 above VDD, N1 (gate S0, about 1.3 V) pulls S1 down while
* P1, its gate at QN's weak 0 (0.57 V right after a read at 1.08 V cold), holds it up; S0 comes
* back only through N3, gated by S1. DC race at ss -40 C without the well's bias: P1 gives
* 2.4 uA/um at a gate of 0.50 V and 0.76 uA/um at 0.55 V, N1 (0.15/2.0) 11 uA at 1.3 V; without
* the bias no width up to 8 um recovered the drawn tile there within 5 ns. With the well 0.40 V
* below VDD (spice/wellbias.sp) the strike bench on the drawn tile, 0.5 ns after a read at ss
* 1.08 V -40 C: 2.0 um left three cases inverted at strike + 5 ns (up to 6.7 ns), 3.0 um
* recovers every case in 3.7 ns, 4.0 um in 2.3 ns; at the five corners 3.0 um recovers within
* 1.25 ns (docs/failures.md, 2026-12-25). 3.0 um: P1/P3 are gate load on Q and QN that every
* write charges (4.0 to 3.0 um took 0.61 uA off the supply current at tt) and cell height. A longer
* N1/N3 puts its gate on S0 and slows N3's discharge of S0 (worse).
XP1 S1 QN VDD VNW sg13_lv_pmos w=3.0u l=0.13u ng=4 ad=0.57p as=0.795p pd=1.52u ps=3.62u
* QN pull-up, gate Q: minimum, so that the access device wins the write of QN's low side
XP2 QN Q VDD VNW sg13_lv_pmos w=0.15u l=0.13u ad=0.036p as=0.036p pd=0.48u ps=0.48u
* S0 pull-up, gate Q: as P1 (3.0/0.13, four fingers). In a write it must beat N3 (gate S1 at
* VDD) with its gate at the written Q: about |Vtp| unassisted (fails at ss -40 C), about 0.13 V
* lower with the write assist (rowdec)
XP3 S0 Q VDD VNW sg13_lv_pmos w=3.0u l=0.13u ng=4 ad=0.57p as=0.795p pd=1.52u ps=3.62u
* Q pull-up, gate QN: minimum, the access device must overpower it in a write
XP4 Q QN VDD VNW sg13_lv_pmos w=0.15u l=0.13u ad=0.036p as=0.036p pd=0.48u ps=0.48u
* QN access to BLN, gate WLN: 0.45/0.13 (chosen with P1/P3 at 8 um). P3's and P1's wide gates put
* 5-10 fF more on Q and QN, and the write assist may go only about 0.13 V below VSS at 1.08 V (the 1.5 V rule at 1.32 V):
* with 0.3 um the write at ss -40 C took 5.6 ns (dev bench, S pair crossed), with 0.45 um 3.9 ns;
* 0.6 um (3.2 ns) cut the margin of a 50 fC S0+S1 strike right after a read (its lift of QN) to
* 0.62 V. Its bitline end is contacted and shared with the mirrored row.
XP5 QN WLN BLN VNW sg13_lv_pmos w=0.45u l=0.13u ad=0.108p as=0.0765p pd=0.48u ps=0.64u
* Q access to BL, as P5
XP6 Q WLN BL VNW sg13_lv_pmos w=0.45u l=0.13u ad=0.108p as=0.0765p pd=0.48u ps=0.64u
* QN pull-down, upper, gate S0: pMOS follower, passes the weak 0 (about |Vtp|), read path;
* 0.6/0.13, wider than the 0.45 um access device, so that a read lifts QN less and it settles back
XP7 QN S0 M0 VNW sg13_lv_pmos w=0.6u l=0.13u ad=0.144p as=0.204p pd=0.48u ps=1.28u
* QN pull-down, lower, gate Q: 0.6/0.13, as P7, so that the read path is set by the pMOS devices
XN2 M0 Q VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.28u ps=1.28u
* Q pull-down, upper, gate S1: as P7
XP8 Q S1 M1 VNW sg13_lv_pmos w=0.6u l=0.13u ad=0.144p as=0.204p pd=0.48u ps=1.28u
* Q pull-down, lower, gate QN: as N2
XN4 M1 QN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.28u ps=1.28u
* S1 pull-down, gate S0: weak (0.15/2.0) so that P1 keeps S1 high after a strike on S0, and so
* that P3 at Q = |Vtp| can flip the pair in a write (N1/N3 0.15/0.5 with P1/P3 0.3/0.13 failed the
* write at tt)
XN1 S1 S0 VSS VSS sg13_lv_nmos w=0.15u l=2.0u ad=0.051p as=0.051p pd=0.83u ps=0.83u
* S0 pull-down, gate S1: as N1
XN3 S0 S1 VSS VSS sg13_lv_nmos w=0.15u l=2.0u ad=0.051p as=0.051p pd=0.83u ps=0.83u
.ends cell12t
