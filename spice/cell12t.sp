* cell12t: RHBD 12T bit cell (connectivity as read from "Novel Radiation-Hardened-by-Design
* (RHBD) 12T Memory Cell for Aerospace Applications in Nanoscale CMOS Technology", Section II).
* Ports: BL BLN WLN VDD VSS. Inner nets: Q QN (pMOS diffusions only), S0 S1 (split nodes,
* one pMOS and one nMOS drain each), M0 M1 (middle of the series pull-down paths).
* Stored 1: Q=1 QN=0 S0=0 S1=1. Stored 0: Q=0 QN=1 S0=1 S1=0. WLN active low (pMOS access).
*
* Junctions: a contacted diffusion end is 0.34 um long (area W x 0.34, perimeter 2 x 0.34 + W);
* a diffusion shared between two gates with no contact is 0.24 um for each side (W x 0.24,
* 2 x 0.24). Q's and QN's strips: access, pull-up and follower drains meet in one pMOS strip each.
* Sizes from the dev runs of 2026-12-23: unassisted write of both values at tt, ss 125 C, sf, ff
* and (slowly) fs -40 C; it fails at ss -40 C, the case the write assist is for. Strike bench
* (all three starts) recovers at tt, ss, ff and sf; at fs -40 C strikes on S0/S1 after a write or a
* read still flip the cell (docs/failures.md).
.subckt cell12t BL BLN WLN VDD VSS
* S1 pull-up, gate QN: strong (1.0/0.13) so that it holds and restores S1 after a strike on S0
* or S1 even with its gate at the weak 0 (about |Vtp|) that QN keeps after a read (0.6 um let
* 50 fC on S0+S1 flip the cell right after a read at ss 125 C)
XP1 S1 QN VDD VDD sg13_lv_pmos w=1.0u l=0.13u ad=0.34p as=0.24p pd=1.68u ps=0.48u
* QN pull-up, gate Q: minimum, so that the access device wins the write of QN's low side
XP2 QN Q VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.036p as=0.036p pd=0.48u ps=0.48u
* S0 pull-up, gate Q: strong (1.0/0.13) so that at Q = |Vtp| in a write it beats N3 and flips S0,
* and as P1 for strikes
XP3 S0 Q VDD VDD sg13_lv_pmos w=1.0u l=0.13u ad=0.34p as=0.24p pd=1.68u ps=0.48u
* Q pull-up, gate QN: minimum, the access device must overpower it in a write
XP4 Q QN VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.036p as=0.036p pd=0.48u ps=0.48u
* QN access to BLN, gate WLN: 0.3/0.13 gives about 2.4 uA of read current at tt (dev run), two
* gates per cell on the wordline; its bitline end is contacted and shared with the mirrored row
XP5 QN WLN BLN VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.072p as=0.051p pd=0.48u ps=0.49u
* Q access to BL, as P5
XP6 Q WLN BL VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.072p as=0.051p pd=0.48u ps=0.49u
* QN pull-down, upper, gate S0: pMOS follower, passes the weak 0 (about |Vtp|), read path;
* 0.6/0.13, twice the access width, so that a read lifts QN less and it settles back sooner
XP7 QN S0 M0 VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.144p as=0.204p pd=0.48u ps=1.28u
* QN pull-down, lower, gate Q: 0.6/0.13, as P7, so that the read path is set by the pMOS devices
XN2 M0 Q VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.28u ps=1.28u
* Q pull-down, upper, gate S1: as P7
XP8 Q S1 M1 VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.144p as=0.204p pd=0.48u ps=1.28u
* Q pull-down, lower, gate QN: as N2
XN4 M1 QN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.28u ps=1.28u
* S1 pull-down, gate S0: weak (0.15/2.0) so that P1 keeps S1 high after a strike on S0, and so
* that P3 at Q = |Vtp| can flip the pair in a write (N1/N3 0.15/0.5 with P1/P3 0.3/0.13 failed the
* write at tt)
XN1 S1 S0 VSS VSS sg13_lv_nmos w=0.15u l=2.0u ad=0.051p as=0.051p pd=0.83u ps=0.83u
* S0 pull-down, gate S1: as N1
XN3 S0 S1 VSS VSS sg13_lv_nmos w=0.15u l=2.0u ad=0.051p as=0.051p pd=0.83u ps=0.83u
.ends cell12t
