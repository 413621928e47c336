strike: 70 fC on QN/Q, S0, S1 and 50 fC on S0+S1, both stored values, three starts, each from a freshly written cell; two 6T cells as the reference
* Hand-written deck (no generator).
*
* Circuit: the row decoder (rows 0-3 used, A2 = A3 = 0) and two drawn tiles of cell12t (simulated
* extracted) on four bitline pairs with their precharge and write drivers; the writes are
* assisted as in the macro. Row 0 (xta.x0_*) is struck on the 0 node of the Q/QN pair (QN in
* state 1, Q in state 0), row 1 (xta.x1_*) on S0, row 2 (xtb.x0_*) on S1, row 3 (xtb.x1_*) on S0
* and S1 together. Columns 0 and 1 hold 1, columns 2 and 3 hold 0; columns 0 and 2 are struck,
* columns 1 and 3 are their unstruck twins. Each struck cell is struck once in each of three starts:
*   hold        from .ic, at 3 ns
*   written     20 ns after its row's data write wordline has closed
*   after_read  0.5 ns after its row's read wordline has closed
* and every start begins from a written state: the writes follow the hold start, and the row is
* written again between the written start and its read, so that a cell left flipped (or stranded)
* by one strike does not carry it into the next start.
*
* Schedule: cycles of 20 ns from 20 ns; cycle k (k = 0..16) starts at 20 + 20 k ns. A0 and A1
* change at a cycle's start, while PREN is low and the decoder's latches are open. In each access
* cycle PREN rises at +0.5 ns (precharge off) and falls at +12.5 ns in a write, +5.5 ns in a read;
* ACT is high from +1.1 to +11.1 ns in a write and to +4.1 ns in a read; WACT (= ACT in a write,
* as ctrl makes it) drives the bitlines and starts the assist; SEEN is high in the reads. The
* decoder delays the wordline behind ACT; with ACT falling at +4.1 ns the read wordline has
* closed before the after-read strike at +5.0 ns (an earlier bench let ACT fall at +4.5 ns, and
* there the strike met the closing wordline at ss -40 C).
*   k  0- 3  write rows 0-3 with the inverse data, so that the next writes flip every cell
*   k  4- 7  write rows 0-3 with the data; row r's written strike at 131.5 + 20 r ns (cycle
*            5 + r, +11.5 ns), 20 ns after its wordline closed: rows 0-2 while the next row is
*            written, row 3 in the idle cycle 8; the start's phase ends at 200 + 20 r ns
*   k  8     idle: precharge on, no wordline (after a write the S pair completes slowest with
*            the bitlines precharged, docs/failures.md)
*   k  9-12  write rows 0-3 with the data again (row r from 200 + 20 r ns)
*   k 13-16  read rows 0-3; row r's after-read strike at 285 + 20 r ns (cycle 13 + r, +5.0 ns);
*            the phase ends at 370 ns, the end of the run
* The hold start's phase ends at 18 ns, before the first write.
*
* Judge (design review, R3 and V6): a struck cell has flipped when the sign of Q-QN or of S1-S0
* differs from its written state at strike + 5 ns or at the end of its start's phase; it was
* unwritten when either sign differed from its written state 50 ps before the strike. Printed:
* flips_<node>_<start> for each struck node and start, flips_<start> and unwritten_<start> for each
* start, the locked rows' figures flips_qn, flips_s0, flips_s1, flips_s0s1 (each the sum over the
* three starts and both stored values) and flips_6t, flips_q (the Q strikes of state 0, a part of
* flips_qn), each with its count of strikes (_struck), unwritten (all starts) and excursion_mv
* (the largest distance of a struck node from the same node of its unstruck twin within 5 ns of
* the strike). Pulses: double exponential, tau_r = 5 ps, tau_f = 50 ps, I0 = Q / (tau_f - tau_r)
* (python/rhbd/strike.py), into the node (0 -> 1) or out of it (1 -> 0) as the stored value
* exposes a pMOS or an nMOS drain.
* Measured beside the judge (design review, V7, V13 and V15; the architecture's cold crossing):
* - the 0 node of the Q/QN pair 50 ps before each strike (QN in state 1, Q in state 0), the weak 0
*   that P1/P3 see: weak0_max_<start>_v and weak0_max_v, the highest over the cases; and the
*   n-well's level there, vnw_max_v the highest;
* - the recovery time, from the strike to the last instant within the start's phase at which
*   Q-QN or S1-S0 has the wrong sign (0 when neither goes wrong): recovery_<start>_ns and
*   recovery_ns, the longest; a case still wrong at its phase's end prints its phase's length
*   as a lower bound and counts in recovery_open_<start> and recovery_open;
* - write completion, for every cell in each of its row's three writes: from the wordline's
*   opening (WLN 50 % fall) to the instant after which Q-QN and S1-S0 both stay in the written
*   sign and beyond 90 % of their settled values (defined in .control): write_complete_ns, the
*   longest, and write_open, the writes not complete at their settled instant (a lower bound).
.option method=gear reltol=1e-4
.param taur=5p tauf=50p i70={70f/(tauf-taur)} i50={50f/(tauf-taur)}

* supplies
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdrv}

* stimulus: kit buffers on vdrv, 100 ps edges. PREN low = precharge; WLN active low. Pulse
* sources in series add the trains of the cycle groups: writes (k 0-7), writes again (k 9-12),
* reads (k 13-16).
Vpren_w pren_in pren_x PULSE(0 {vdrv} 20.5n 0.1n 0.1n 11.9n 20n 8)
Vpren_x pren_x pren_r PULSE(0 {vdrv} 200.5n 0.1n 0.1n 11.9n 20n 4)
Vpren_r pren_r 0 PULSE(0 {vdrv} 280.5n 0.1n 0.1n 4.9n 20n 4)
Xbpren pren pren_in vdrv 0 sg13g2_buf_2
Vact_w act_in act_x PULSE(0 {vdrv} 21.1n 0.1n 0.1n 9.9n 20n 8)
Vact_x act_x act_r PULSE(0 {vdrv} 201.1n 0.1n 0.1n 9.9n 20n 4)
Vact_r act_r 0 PULSE(0 {vdrv} 281.1n 0.1n 0.1n 2.9n 20n 4)
Xbact act act_in vdrv 0 sg13g2_buf_2
Vwact_w wact_in wact_x PULSE(0 {vdrv} 21.1n 0.1n 0.1n 9.9n 20n 8)
Vwact_x wact_x 0 PULSE(0 {vdrv} 201.1n 0.1n 0.1n 9.9n 20n 4)
Xbwact wact wact_in vdrv 0 sg13g2_buf_2
Vseen_in seen_in 0 PULSE(0 {vdrv} 280n 0.1n 0.1n 1u 2u 1)
Xbseen seen seen_in vdrv 0 sg13g2_buf_2
* the row: k mod 4 in cycles 0-7, (k - 9) mod 4 from cycle 9; row 0 in the idle cycle
Va0_w a0_in a0_x PULSE(0 {vdrv} 40n 0.1n 0.1n 19.9n 40n 4)
Va0_x a0_x 0 PULSE(0 {vdrv} 220n 0.1n 0.1n 19.9n 40n 4)
Xba0 a0 a0_in vdrv 0 sg13g2_buf_2
Va1_w a1_in a1_x PULSE(0 {vdrv} 60n 0.1n 0.1n 39.9n 80n 2)
Va1_x a1_x 0 PULSE(0 {vdrv} 240n 0.1n 0.1n 39.9n 80n 2)
Xba1 a1 a1_in vdrv 0 sg13g2_buf_2
* data: columns 0 and 1 (dh) hold 1, columns 2 and 3 (dl) hold 0; the inverse in cycles 0-3
Vdh_in dh_in 0 PULSE({vdrv} 0 20n 0.1n 0.1n 79.9n 2u 1)
Xbdh dh dh_in vdrv 0 sg13g2_buf_2
Vdl_in dl_in 0 PULSE(0 {vdrv} 20n 0.1n 0.1n 79.9n 2u 1)
Xbdl dl dl_in vdrv 0 sg13g2_buf_2

* circuit: the row decoder, rows 0-3 used
Xdec a0 a1 0 0 pren act wact seen wln0 wln1 wln2 wln3 wln4 wln5 wln6 wln7 wln8 wln9
+ wln10 wln11 wln12 wln13 wln14 wln15 wldum vdd 0 rowdec
* the other twelve wordlines: one row's wire each (their drivers hold them at VDD)
XWL4 wln4 0 cparasitic c=17.6f
XWL5 wln5 0 cparasitic c=17.6f
XWL6 wln6 0 cparasitic c=17.6f
XWL7 wln7 0 cparasitic c=17.6f
XWL8 wln8 0 cparasitic c=17.6f
XWL9 wln9 0 cparasitic c=17.6f
XWL10 wln10 0 cparasitic c=17.6f
XWL11 wln11 0 cparasitic c=17.6f
XWL12 wln12 0 cparasitic c=17.6f
XWL13 wln13 0 cparasitic c=17.6f
XWL14 wln14 0 cparasitic c=17.6f
XWL15 wln15 0 cparasitic c=17.6f
* rows 0-3: a wlload (15 cells' access gates and wire) beside the tile's 4 cells, a row's load
XLL0 wln0 vdd wlload
XLL1 wln1 vdd wlload
XLL2 wln2 vdd wlload
XLL3 wln3 vdd wlload
* the struck cells and their twins
Xta bl0 bl1 bl2 bl3 bln0 bln1 bln2 bln3 wln0 wln1 vdd vnw 0 tile2x4
Xtb bl0 bl1 bl2 bl3 bln0 bln1 bln2 bln3 wln2 wln3 vdd vnw 0 tile2x4
* the array's n-well (VNW, the cells' pMOS bodies): the well bias generator, and the well's load
* of the array's 240 other cells (spice/wellload.sp); the transient's operating point, with the
* cells held by .ic, sets VNW at the generator's level
Xwb vnw vdd 0 wellbias
Xwl vnw vdd 0 wellload ncell=240 nbl=240
.include spice/wellload.sp
* each bitline pair: precharge, write driver, and the wire of a column's other 12 cells
Xpc0 bl0 bln0 pren vdd precharge
Xwd0 bl0 bln0 dh pren wact vdd 0 wdrv
XWB0 bl0 0 cparasitic c=4.2f
XWBN0 bln0 0 cparasitic c=4.2f
Xpc1 bl1 bln1 pren vdd precharge
Xwd1 bl1 bln1 dh pren wact vdd 0 wdrv
XWB1 bl1 0 cparasitic c=4.2f
XWBN1 bln1 0 cparasitic c=4.2f
Xpc2 bl2 bln2 pren vdd precharge
Xwd2 bl2 bln2 dl pren wact vdd 0 wdrv
XWB2 bl2 0 cparasitic c=4.2f
XWBN2 bln2 0 cparasitic c=4.2f
Xpc3 bl3 bln3 pren vdd precharge
Xwd3 bl3 bln3 dl pren wact vdd 0 wdrv
XWB3 bl3 0 cparasitic c=4.2f
XWBN3 bln3 0 cparasitic c=4.2f
* the 6T reference cells, in hold (WL low, bitlines at VDD)
X6a vdd vdd 0 vdd 0 cell6t
X6b vdd vdd 0 vdd 0 cell6t

* strikes. State 1: Q = S1 = 1, QN = S0 = 0; state 0 the reverse. A 0 node takes charge in,
* a 1 node loses it. A 0 node's charge is collected by the reverse-biased p+ drain of its off
* pMOS, which sits in the n-well: the holes reach the node, the electrons the well, so the
* current flows from VNW into the node (vnw, then the struck node). A 1 node's is collected by
* its off nMOS's n+ drain in the substrate: from the node to VSS (the struck node, then 0). With
* the well on VDD, an ideal rail, the two returns were one; with the well held by the well bias
* generator's 0.1 uA they are not: returned to VSS instead, each 0-node strike of this bench
* lifted VNW 21-25 mV, the generator takes about a microsecond to bring it back, and the
* bench's 30 strikes in 350 ns (each an isolated event in use) left the after-read start with
* half the bias (docs/failures.md, The strikes lifted the shared well). The 6T cells' well is
* VDD: their strikes return to VSS, the same there.
* hold, 3 ns
Ih_qn1 vnw xta.x0_0.qn EXP(0 {i70} 3e-9 {taur} 3e-9 {tauf})
Ih_qn0 vnw xta.x0_2.q EXP(0 {i70} 3e-9 {taur} 3e-9 {tauf})
Ih_s01 vnw xta.x1_0.s0 EXP(0 {i70} 3e-9 {taur} 3e-9 {tauf})
Ih_s00 xta.x1_2.s0 0 EXP(0 {i70} 3e-9 {taur} 3e-9 {tauf})
Ih_s11 xtb.x0_0.s1 0 EXP(0 {i70} 3e-9 {taur} 3e-9 {tauf})
Ih_s10 vnw xtb.x0_2.s1 EXP(0 {i70} 3e-9 {taur} 3e-9 {tauf})
Ih_ss1a vnw xtb.x1_0.s0 EXP(0 {i50} 3e-9 {taur} 3e-9 {tauf})
Ih_ss1b xtb.x1_0.s1 0 EXP(0 {i50} 3e-9 {taur} 3e-9 {tauf})
Ih_ss0a xtb.x1_2.s0 0 EXP(0 {i50} 3e-9 {taur} 3e-9 {tauf})
Ih_ss0b vnw xtb.x1_2.s1 EXP(0 {i50} 3e-9 {taur} 3e-9 {tauf})
Ih_6t1 0 x6a.qn EXP(0 {i70} 3e-9 {taur} 3e-9 {tauf})
Ih_6t0 0 x6b.q EXP(0 {i70} 3e-9 {taur} 3e-9 {tauf})
* written: 20 ns after the row's data write wordline closed
Iw_qn1 vnw xta.x0_0.qn EXP(0 {i70} 131.5e-9 {taur} 131.5e-9 {tauf})
Iw_qn0 vnw xta.x0_2.q EXP(0 {i70} 131.5e-9 {taur} 131.5e-9 {tauf})
Iw_s01 vnw xta.x1_0.s0 EXP(0 {i70} 151.5e-9 {taur} 151.5e-9 {tauf})
Iw_s00 xta.x1_2.s0 0 EXP(0 {i70} 151.5e-9 {taur} 151.5e-9 {tauf})
Iw_s11 xtb.x0_0.s1 0 EXP(0 {i70} 171.5e-9 {taur} 171.5e-9 {tauf})
Iw_s10 vnw xtb.x0_2.s1 EXP(0 {i70} 171.5e-9 {taur} 171.5e-9 {tauf})
Iw_ss1a vnw xtb.x1_0.s0 EXP(0 {i50} 191.5e-9 {taur} 191.5e-9 {tauf})
Iw_ss1b xtb.x1_0.s1 0 EXP(0 {i50} 191.5e-9 {taur} 191.5e-9 {tauf})
Iw_ss0a xtb.x1_2.s0 0 EXP(0 {i50} 191.5e-9 {taur} 191.5e-9 {tauf})
Iw_ss0b vnw xtb.x1_2.s1 EXP(0 {i50} 191.5e-9 {taur} 191.5e-9 {tauf})
* after_read: 0.5 ns after the row's read wordline closed
Ir_qn1 vnw xta.x0_0.qn EXP(0 {i70} 285e-9 {taur} 285e-9 {tauf})
Ir_qn0 vnw xta.x0_2.q EXP(0 {i70} 285e-9 {taur} 285e-9 {tauf})
Ir_s01 vnw xta.x1_0.s0 EXP(0 {i70} 305e-9 {taur} 305e-9 {tauf})
Ir_s00 xta.x1_2.s0 0 EXP(0 {i70} 305e-9 {taur} 305e-9 {tauf})
Ir_s11 xtb.x0_0.s1 0 EXP(0 {i70} 325e-9 {taur} 325e-9 {tauf})
Ir_s10 vnw xtb.x0_2.s1 EXP(0 {i70} 325e-9 {taur} 325e-9 {tauf})
Ir_ss1a vnw xtb.x1_0.s0 EXP(0 {i50} 345e-9 {taur} 345e-9 {tauf})
Ir_ss1b xtb.x1_0.s1 0 EXP(0 {i50} 345e-9 {taur} 345e-9 {tauf})
Ir_ss0a xtb.x1_2.s0 0 EXP(0 {i50} 345e-9 {taur} 345e-9 {tauf})
Ir_ss0b vnw xtb.x1_2.s1 EXP(0 {i50} 345e-9 {taur} 345e-9 {tauf})

* start states: every cell holds its data (the hold start)
.ic v(xta.x0_0.q)={vdd} v(xta.x0_0.qn)=0 v(xta.x0_0.s1)={vdd} v(xta.x0_0.s0)=0
.ic v(xta.x0_1.q)={vdd} v(xta.x0_1.qn)=0 v(xta.x0_1.s1)={vdd} v(xta.x0_1.s0)=0
.ic v(xta.x0_2.q)=0 v(xta.x0_2.qn)={vdd} v(xta.x0_2.s1)=0 v(xta.x0_2.s0)={vdd}
.ic v(xta.x0_3.q)=0 v(xta.x0_3.qn)={vdd} v(xta.x0_3.s1)=0 v(xta.x0_3.s0)={vdd}
.ic v(xta.x1_0.q)={vdd} v(xta.x1_0.qn)=0 v(xta.x1_0.s1)={vdd} v(xta.x1_0.s0)=0
.ic v(xta.x1_1.q)={vdd} v(xta.x1_1.qn)=0 v(xta.x1_1.s1)={vdd} v(xta.x1_1.s0)=0
.ic v(xta.x1_2.q)=0 v(xta.x1_2.qn)={vdd} v(xta.x1_2.s1)=0 v(xta.x1_2.s0)={vdd}
.ic v(xta.x1_3.q)=0 v(xta.x1_3.qn)={vdd} v(xta.x1_3.s1)=0 v(xta.x1_3.s0)={vdd}
.ic v(xtb.x0_0.q)={vdd} v(xtb.x0_0.qn)=0 v(xtb.x0_0.s1)={vdd} v(xtb.x0_0.s0)=0
.ic v(xtb.x0_1.q)={vdd} v(xtb.x0_1.qn)=0 v(xtb.x0_1.s1)={vdd} v(xtb.x0_1.s0)=0
.ic v(xtb.x0_2.q)=0 v(xtb.x0_2.qn)={vdd} v(xtb.x0_2.s1)=0 v(xtb.x0_2.s0)={vdd}
.ic v(xtb.x0_3.q)=0 v(xtb.x0_3.qn)={vdd} v(xtb.x0_3.s1)=0 v(xtb.x0_3.s0)={vdd}
.ic v(xtb.x1_0.q)={vdd} v(xtb.x1_0.qn)=0 v(xtb.x1_0.s1)={vdd} v(xtb.x1_0.s0)=0
.ic v(xtb.x1_1.q)={vdd} v(xtb.x1_1.qn)=0 v(xtb.x1_1.s1)={vdd} v(xtb.x1_1.s0)=0
.ic v(xtb.x1_2.q)=0 v(xtb.x1_2.qn)={vdd} v(xtb.x1_2.s1)=0 v(xtb.x1_2.s0)={vdd}
.ic v(xtb.x1_3.q)=0 v(xtb.x1_3.qn)={vdd} v(xtb.x1_3.s1)=0 v(xtb.x1_3.s0)={vdd}
.ic v(x6a.q)={vdd} v(x6a.qn)=0
.ic v(x6b.q)=0 v(x6b.qn)={vdd}

* Step cap 50 ps: against 25 ps the same flips and unwritten at ss_1v08_125c at -40 C and
* fs_1v08_m40c, every recovery time within 0.01 ns, every write completion within 0.08 ns, the
* weak 0 and the excursion within 1.5 mV, in about 60 % of the CPU time (signoff sim, 2026-12-25,
* commit ec3e119's bench against its clean-clone sign-off run); 25 ps had matched 20 ps in the
* same way (commit e71d55a)
.tran 50p 370n
.save v(xta.x0_0.q) v(xta.x0_0.qn) v(xta.x0_0.s0) v(xta.x0_0.s1)
+ v(xta.x0_1.q) v(xta.x0_1.qn) v(xta.x0_1.s0) v(xta.x0_1.s1)
+ v(xta.x0_2.q) v(xta.x0_2.qn) v(xta.x0_2.s0) v(xta.x0_2.s1)
+ v(xta.x0_3.q) v(xta.x0_3.qn) v(xta.x0_3.s0) v(xta.x0_3.s1)
+ v(xta.x1_0.q) v(xta.x1_0.qn) v(xta.x1_0.s0) v(xta.x1_0.s1)
+ v(xta.x1_1.q) v(xta.x1_1.qn) v(xta.x1_1.s0) v(xta.x1_1.s1)
+ v(xta.x1_2.q) v(xta.x1_2.qn) v(xta.x1_2.s0) v(xta.x1_2.s1)
+ v(xta.x1_3.q) v(xta.x1_3.qn) v(xta.x1_3.s0) v(xta.x1_3.s1)
+ v(xtb.x0_0.q) v(xtb.x0_0.qn) v(xtb.x0_0.s0) v(xtb.x0_0.s1)
+ v(xtb.x0_1.q) v(xtb.x0_1.qn) v(xtb.x0_1.s0) v(xtb.x0_1.s1)
+ v(xtb.x0_2.q) v(xtb.x0_2.qn) v(xtb.x0_2.s0) v(xtb.x0_2.s1)
+ v(xtb.x0_3.q) v(xtb.x0_3.qn) v(xtb.x0_3.s0) v(xtb.x0_3.s1)
+ v(xtb.x1_0.q) v(xtb.x1_0.qn) v(xtb.x1_0.s0) v(xtb.x1_0.s1)
+ v(xtb.x1_1.q) v(xtb.x1_1.qn) v(xtb.x1_1.s0) v(xtb.x1_1.s1)
+ v(xtb.x1_2.q) v(xtb.x1_2.qn) v(xtb.x1_2.s0) v(xtb.x1_2.s1)
+ v(xtb.x1_3.q) v(xtb.x1_3.qn) v(xtb.x1_3.s0) v(xtb.x1_3.s1)
+ v(x6a.q) v(x6a.qn) v(x6b.q) v(x6b.qn)
+ v(vnw) v(vdd) v(wln0) v(wln1) v(wln2) v(wln3)

.control
run
* Q-QN (dq) and S1-S0 (ds) of every cell of the two tiles, named by row (0-3: xta.x0, xta.x1,
* xtb.x0, xtb.x1) and column (0-3)
let dq_0_0 = v(xta.x0_0.q) - v(xta.x0_0.qn)
let ds_0_0 = v(xta.x0_0.s1) - v(xta.x0_0.s0)
let dq_0_1 = v(xta.x0_1.q) - v(xta.x0_1.qn)
let ds_0_1 = v(xta.x0_1.s1) - v(xta.x0_1.s0)
let dq_0_2 = v(xta.x0_2.q) - v(xta.x0_2.qn)
let ds_0_2 = v(xta.x0_2.s1) - v(xta.x0_2.s0)
let dq_0_3 = v(xta.x0_3.q) - v(xta.x0_3.qn)
let ds_0_3 = v(xta.x0_3.s1) - v(xta.x0_3.s0)
let dq_1_0 = v(xta.x1_0.q) - v(xta.x1_0.qn)
let ds_1_0 = v(xta.x1_0.s1) - v(xta.x1_0.s0)
let dq_1_1 = v(xta.x1_1.q) - v(xta.x1_1.qn)
let ds_1_1 = v(xta.x1_1.s1) - v(xta.x1_1.s0)
let dq_1_2 = v(xta.x1_2.q) - v(xta.x1_2.qn)
let ds_1_2 = v(xta.x1_2.s1) - v(xta.x1_2.s0)
let dq_1_3 = v(xta.x1_3.q) - v(xta.x1_3.qn)
let ds_1_3 = v(xta.x1_3.s1) - v(xta.x1_3.s0)
let dq_2_0 = v(xtb.x0_0.q) - v(xtb.x0_0.qn)
let ds_2_0 = v(xtb.x0_0.s1) - v(xtb.x0_0.s0)
let dq_2_1 = v(xtb.x0_1.q) - v(xtb.x0_1.qn)
let ds_2_1 = v(xtb.x0_1.s1) - v(xtb.x0_1.s0)
let dq_2_2 = v(xtb.x0_2.q) - v(xtb.x0_2.qn)
let ds_2_2 = v(xtb.x0_2.s1) - v(xtb.x0_2.s0)
let dq_2_3 = v(xtb.x0_3.q) - v(xtb.x0_3.qn)
let ds_2_3 = v(xtb.x0_3.s1) - v(xtb.x0_3.s0)
let dq_3_0 = v(xtb.x1_0.q) - v(xtb.x1_0.qn)
let ds_3_0 = v(xtb.x1_0.s1) - v(xtb.x1_0.s0)
let dq_3_1 = v(xtb.x1_1.q) - v(xtb.x1_1.qn)
let ds_3_1 = v(xtb.x1_1.s1) - v(xtb.x1_1.s0)
let dq_3_2 = v(xtb.x1_2.q) - v(xtb.x1_2.qn)
let ds_3_2 = v(xtb.x1_2.s1) - v(xtb.x1_2.s0)
let dq_3_3 = v(xtb.x1_3.q) - v(xtb.x1_3.qn)
let ds_3_3 = v(xtb.x1_3.s1) - v(xtb.x1_3.s0)
* each struck cell (column 0 holds 1, column 2 holds 0), named by the struck node and the written
* value: ex, the distance of its struck node (the first, for S0+S1) from the same node of its
* unstruck twin (columns 1 and 3); z, the 0 node of its Q/QN pair (QN in state 1, Q in state 0)
let ex_qn_1 = abs(v(xta.x0_0.qn) - v(xta.x0_1.qn))
let z_qn_1 = v(xta.x0_0.qn)
let ex_qn_0 = abs(v(xta.x0_2.q) - v(xta.x0_3.q))
let z_qn_0 = v(xta.x0_2.q)
let ex_s0_1 = abs(v(xta.x1_0.s0) - v(xta.x1_1.s0))
let z_s0_1 = v(xta.x1_0.qn)
let ex_s0_0 = abs(v(xta.x1_2.s0) - v(xta.x1_3.s0))
let z_s0_0 = v(xta.x1_2.q)
let ex_s1_1 = abs(v(xtb.x0_0.s1) - v(xtb.x0_1.s1))
let z_s1_1 = v(xtb.x0_0.qn)
let ex_s1_0 = abs(v(xtb.x0_2.s1) - v(xtb.x0_3.s1))
let z_s1_0 = v(xtb.x0_2.q)
let ex_s0s1_1 = abs(v(xtb.x1_0.s0) - v(xtb.x1_1.s0))
let z_s0s1_1 = v(xtb.x1_0.qn)
let ex_s0s1_0 = abs(v(xtb.x1_2.s0) - v(xtb.x1_3.s0))
let z_s0s1_0 = v(xtb.x1_2.q)
* sample numbers, for the searches of the last sample at which a difference is wrong (below)
let idx = vector(length(time))
* strike time and end of the start's phase of row r (0-3: qn s0 s1 s0s1), a + b r in ns
*                     hold   written   after_read
compose tsa values    3      131.5     285
compose tsb values    0      20        20
compose tea values    18     200       370
compose teb values    0      20        0
* Recovery time: from the strike to the last instant within the phase at which Q-QN or S1-S0 has
* the wrong sign; that instant is found between the last sample that is wrong and the next one
* (linear, as meas interpolates), 0 when neither goes wrong: a search over the samples, which
* cannot fail, where meas ... cross=LAST fails when the sign never goes wrong and then keeps the
* value of an earlier case. A sign still wrong at the phase's end has no recovery time: the
* phase's length (strike to phase end) stands in, a lower bound, and recovery_open counts those
* cases.
* (the highest levels start at -1e9 V, below any level, so that the first case sets them)
let flips_q = 0
let exmax = 0
let vnw_max = -1e9
let j = 0
foreach s hold written after_read
  let flips_{$s} = 0
  let unwritten_{$s} = 0
  let weak0_{$s} = -1e9
  let recovery_{$s} = 0
  let recovery_open_{$s} = 0
  let r = 0
  foreach kd qn s0 s1 s0s1
    let flips_{$kd}_{$s} = 0
    foreach st 1 0
      let want = 2*$st - 1
      let c = 2 - 2*$st
      let ts = (tsa[j] + tsb[j]*r)*1e-9
      let tb = ts - 50e-12
      let ta = ts + 5e-9
      let te = (tea[j] + teb[j]*r)*1e-9
      meas tran qb find dq_{$&r}_{$&c} at=$&tb
      meas tran qa find dq_{$&r}_{$&c} at=$&ta
      meas tran qe find dq_{$&r}_{$&c} at=$&te
      meas tran sb find ds_{$&r}_{$&c} at=$&tb
      meas tran sa find ds_{$&r}_{$&c} at=$&ta
      meas tran se find ds_{$&r}_{$&c} at=$&te
      meas tran exk max ex_{$kd}_{$st} from=$&ts to=$&ta
      meas tran w0 find z_{$kd}_{$st} at=$&tb
      meas tran wv find v(vnw) at=$&tb
      let u = ((qb*want lt 0) + (sb*want lt 0)) gt 0
      let f = ((qa*want lt 0) + (qe*want lt 0) + (sa*want lt 0) + (se*want lt 0)) gt 0
      let open = ((qe*want lt 0) + (se*want lt 0)) gt 0
      let rec = 0
      if open
        let rec = te - ts
      else
        let inph = (time ge ts) * (time le te)
        foreach pr dq ds
          let x = {$pr}_{$&r}_{$&c} * want
          let ix = vecmax((x lt 0) * inph * (idx + 1)) - 1
          if ix ge 0
            let tx = time[ix] + (time[ix+1] - time[ix]) * x[ix] / (x[ix] - x[ix+1])
            if tx - ts gt rec
              let rec = tx - ts
            end
          end
        end
      end
      let rns = rec*1e9
      echo "strike $s $kd state $st: flipped $&f, unwritten $&u; Q-QN $&qb $&qa $&qe V, S1-S0 $&sb $&sa $&se V (before, +5 ns, end); 0 node $&w0 V, VNW $&wv V before"
      if open
        echo "strike $s $kd state $st: recovery > $&rns ns (a sign still wrong at the phase's end: the phase's length, a lower bound)"
      else
        echo "strike $s $kd state $st: recovery $&rns ns"
      end
      let flips_{$kd}_{$s} = flips_{$kd}_{$s} + f
      let flips_{$s} = flips_{$s} + f
      let unwritten_{$s} = unwritten_{$s} + u
      let flips_q = flips_q + f*(r eq 0)*(1 - $st)
      let recovery_open_{$s} = recovery_open_{$s} + open
      if exk gt exmax
        let exmax = exk
      end
      if wv gt vnw_max
        let vnw_max = wv
      end
      if w0 gt weak0_$s
        let weak0_{$s} = w0
      end
      if rec gt recovery_$s
        let recovery_{$s} = rec
      end
    end
    let r = r + 1
  end
  let j = j + 1
end
* the 6T cells, struck at 3 ns from .ic: x6a holds 1, x6b holds 0
let dq_6t_1 = v(x6a.q) - v(x6a.qn)
let dq_6t_0 = v(x6b.q) - v(x6b.qn)
let flips_6t = 0
foreach st 1 0
  let want = 2*$st - 1
  meas tran qa find dq_6t_{$st} at=8e-9
  meas tran qe find dq_6t_{$st} at=18e-9
  let flips_6t = flips_6t + (((qa*want lt 0) + (qe*want lt 0)) gt 0)
end
* Write completion (design review, V13): for each cell of each row in each of the bench's three
* writes of it (first, the inverse data, cycles 0-3; data, cycles 4-7; rewrite, cycles 9-12), the
* time from its row's wordline opening (WLN 50 % fall) to the instant after which both Q-QN and
* S1-S0 stay in the written sign and beyond 90 % of their settled values; 0 when they never fall
* short after the opening. Settled = the value at the end of the undisturbed hold that follows
* the write: just before the cell's next strike or its row's next cycle, whichever comes first
* (the first writes: the data write's cycle; the data writes: 50 ps before the written strike for
* the struck columns 0 and 2, the rewrite's cycle for their twins, columns 1 and 3; the
* rewrites: the read's cycle), 30-98 ns after the opening. Why there: a slow S pair (design
* review, V13: 15-37 ns after the close at the cold crossing) is still moving at the end of its
* own cycle, so a settled value taken there would hide it; the latest undisturbed instant is the
* nearest to the held level that the schedule gives, and a strike or another access would move
* the cell. The twins, written in the same cycle with the same value as the struck cells, are
* judged against the end of a 98 ns hold. A cell not in the written sign at its settled instant
* has no completion time: the interval from the opening to that instant stands in, a lower
* bound, counted by write_open. A wordline that does not open in its cycle leaves
* write_complete_ns printed as failed (and ngspice's failed measure voids the run).
* cycle start of each write of row 0 (row r: 20 r ns later), and its settled instants, in ns
*                     first   data     rewrite
compose wca values    20      100      200
compose wsa values    100     131.45   280
compose wsb values    100     200      280
let vh = v(vdd)[0]/2
let wc_max = 0
let write_open = 0
let write_fail = 0
let g = 0
foreach grp first data rewrite
  let r = 0
  foreach rw 0 1 2 3
    let tc = (wca[g] + 20*r)*1e-9
    let tcw = tc + 10e-9
    let t_open = -1
    meas tran t_open when v(wln{$rw})=$&vh fall=1 from=$&tc to=$&tcw
    if t_open lt 0
      echo "write $grp row $rw: its wordline did not open in its cycle, no completion measured"
      let write_fail = write_fail + 1
    else
      foreach col 0 1 2 3
        let want = (1 - 2*($col gt 1))*(1 - 2*(g eq 0))
        let twin = ($col eq 1) + ($col eq 3)
        let tw = (wsa[g] + twin*(wsb[g] - wsa[g]) + 20*r)*1e-9
        meas tran set_dq find dq_{$rw}_{$col} at=$&tw
        meas tran set_ds find ds_{$rw}_{$col} at=$&tw
        let val = (want + 1)/2
        let twns = tw*1e9
        let tons = t_open*1e9
        let wc = 0
        let wopen = ((set_dq*want le 0) + (set_ds*want le 0)) gt 0
        if wopen
          let wc = tw - t_open
        else
          let inw = (time ge t_open) * (time le tw)
          foreach pr dq ds
            let x = ({$pr}_{$rw}_{$col} - 0.9*set_{$pr})*want
            let ix = vecmax((x lt 0) * inw * (idx + 1)) - 1
            if ix ge 0
              let tx = time[ix] + (time[ix+1] - time[ix]) * x[ix] / (x[ix] - x[ix+1])
              if tx - t_open gt wc
                let wc = tx - t_open
              end
            end
          end
        end
        let wcns = wc*1e9
        if wopen
          echo "write $grp row $rw column $col (value $&val): not complete at $&twns ns, > $&wcns ns after the wordline opened at $&tons ns (a lower bound); Q-QN $&set_dq V, S1-S0 $&set_ds V there"
        else
          echo "write $grp row $rw column $col (value $&val): complete $&wcns ns after the wordline opened at $&tons ns; settled Q-QN $&set_dq V, S1-S0 $&set_ds V at $&twns ns"
        end
        let write_open = write_open + wopen
        if wc gt wc_max
          let wc_max = wc
        end
      end
    end
    let r = r + 1
  end
  let g = g + 1
end
* figures
foreach s hold written after_read
  let x = flips_{$s}
  echo "flips_$s = $&x"
  echo "flips_{$s}_struck = 8"
  let x = unwritten_{$s}
  echo "unwritten_$s = $&x"
  let x = weak0_{$s}
  echo "weak0_max_{$s}_v = $&x"
  let x = recovery_{$s}*1e9
  echo "recovery_{$s}_ns = $&x"
  let x = recovery_open_{$s}
  echo "recovery_open_{$s} = $&x"
end
let unwritten = unwritten_hold + unwritten_written + unwritten_after_read
echo "unwritten = $&unwritten"
foreach kd qn s0 s1 s0s1
  foreach s hold written after_read
    let x = flips_{$kd}_{$s}
    echo "flips_{$kd}_$s = $&x"
  end
  let x = flips_{$kd}_hold + flips_{$kd}_written + flips_{$kd}_after_read
  echo "flips_$kd = $&x"
  echo "flips_{$kd}_struck = 6"
end
echo "flips_q = $&flips_q"
echo "flips_q_struck = 3"
echo "flips_6t = $&flips_6t"
echo "flips_6t_struck = 2"
let exc_mv = exmax * 1000
echo "excursion_mv = $&exc_mv"
* the worst 0 node before a strike, and the worst recovery time, over the three starts
let x = weak0_hold
if weak0_written gt x
  let x = weak0_written
end
if weak0_after_read gt x
  let x = weak0_after_read
end
echo "weak0_max_v = $&x"
* the highest n-well level 50 ps before a strike: every pMOS of the tiles has its body on VNW,
* which the generator holds by a small sink, so each strike and write that lifts it leaves it
* higher for the cases after
echo "vnw_max_v = $&vnw_max"
let x = recovery_hold
if recovery_written gt x
  let x = recovery_written
end
if recovery_after_read gt x
  let x = recovery_after_read
end
let x = x*1e9
let n = recovery_open_hold + recovery_open_written + recovery_open_after_read
if n gt 0
  echo "recovery_ns is a lower bound: $&n struck cases had a sign still wrong at their phase's end"
end
echo "recovery_ns = $&x"
echo "recovery_open = $&n"
echo "recovery_struck = 24"
let x = wc_max*1e9
if write_open gt 0
  echo "write_complete_ns is a lower bound: $&write_open writes were not complete at their settled instant"
end
if write_fail gt 0
  echo "write_complete_ns = failed"
else
  echo "write_complete_ns = $&x"
end
echo "write_open = $&write_open"
echo "write_cells = 48"
.endc
.end
