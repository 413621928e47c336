reread: each struck cell read again after a strike that follows a read: in the next cycle, and with the wordline opening 5 ns after the strike
* Hand-written deck (no generator).
*
* Why (design review, V7): right after a read the weak 0 of the Q/QN pair sits highest, so a
* strike then strands the cell longest; a read of the stranded cell adds its own lift of the 0
* node, and a re-read inside the recovery flipped a cell for good in the review's run. This
* bench strikes as the strike bench's after_read start does (0.5 ns after the read wordline
* closed) and reads the struck row again, with a real read (sense amps on every column).
*
* Circuit: the row decoder (rows 0 and 1 used, A1 = A2 = A3 = 0), one drawn tile of cell12t
* (simulated extracted) on four bitline pairs, each with its precharge, write driver and sense
* amp; the writes are assisted as in the macro. Row 0 (xt.x0_*) and row 1 (xt.x1_*) are struck
* in every column; columns 0 and 1 hold 1, columns 2 and 3 hold 0:
*   row 0:  col 0 QN (70 fC in)   col 1 S0 (70 fC in)   col 2 Q (70 fC in)    col 3 S0 (70 fC out)
*   row 1:  col 0 S1 (70 fC out)  col 1 S0 in and S1 out, 50 fC each
*                                 col 2 S1 (70 fC in)   col 3 S0 out and S1 in, 50 fC each
* so each row's four cells carry the strike bench's eight cases (node x stored value) between
* them, each on its own bitline pair. Pulses: double exponential, tau_r = 5 ps, tau_f = 50 ps,
* I0 = Q / (tau_f - tau_r) (python/rhbd/strike.py), into the node (0 -> 1) or out of it (1 -> 0)
* as the stored value exposes a pMOS or an nMOS drain.
*
* Schedule: cycles of 20 ns from 20 ns; cycle k (k = 0..12) starts at 20 + 20 k ns. A0 changes at
* a cycle's start, while PREN is low and the decoder's latches are open. In an access cycle PREN
* rises at +0.5 ns (precharge off) and falls at +12.5 ns in a write, +5.5 ns in a read; ACT is
* high from +1.1 to +11.1 ns in a write and to +4.1 ns in a read; WACT (= ACT in a write, as ctrl
* makes it) drives the bitlines and starts the assist; SE is high from +4.0 to +5.0 ns in a read,
* so that the read wordline closes once SE has fired, as ctrl closes it. This read keeps the
* wordline open about 3 ns, the strike bench's read, longer than the macro's (SE 1.0-1.6 ns after
* the wordline opens at the five corners, datasheet, Read at each corner): no less read disturb.
*   k  0- 1  write rows 0, 1 with the inverse data, so that the next writes flip every cell
*   k  2- 3  write rows 0, 1 with the data
*   next_cycle: the re-read in the next cycle
*   k  4- 5  read row 0 (strike at 105 ns, cycle 4 +5.0 ns), read row 0 again
*   k  6- 7  read row 1 (strike at 145 ns), read row 1 again; row r's phase ends with the cycle
*            of its rewrite (180 ns, 200 ns)
*   k  8- 9  write rows 0, 1 with the data again, so that a cell left flipped does not carry it on
*   at_5ns: the re-read's wordline opening 5 ns after the strike
*   k 10-11  read row r (strike at 225 + 20 r ns, +5.0 ns), then read it again at once: PREN
*            rises at strike + 3.8 ns after 3.2 ns of precharge, ACT from strike + 4.4 to + 7.4
*            ns, SE from strike + 7.3 to + 8.3 ns; the wordline opens about 0.6 ns after ACT
*            rises, 5.02 ns after the strike (ss 1.08 V -40 C, schematic tile, signoff sim,
*            2026-12-25), and the bitlines are back within 1 mV of their level before the
*            next_cycle re-read (same run). Two reads 8 ns apart are no
*            cycle of the macro (one access per 20 ns): the case reads the stranded cell at its
*            earliest. The phase ends at 280 ns, the end of the run.
*
* Judge (design review, R3 and V7): a struck cell has flipped when the sign of Q-QN or of S1-S0
* differs from its written state 5 ns after the re-read's end (its wordline's 50 % rise) or at the
* end of its phase; it was unwritten when either sign differed from its written state 50 ps
* before the strike. The sense amps' outputs, 1.0 ns after the wordline closed (the latch holds
* them), read right when they equal the written data. Printed: flips_next_cycle and flips_at_5ns
* with their counts of strikes (_struck), flips (both cases), unwritten, reads_wrong over the
* reads before the strikes and the re-reads with their count (reads), and open_at_5ns_ns, the
* latest opening of an at_5ns re-read after its strike (WLN 50 % fall). A wordline that does not
* open or close in its window leaves its figures printed as failed.
.option method=gear reltol=1e-4
.param taur=5p tauf=50p i70={70f/(tauf-taur)} i50={50f/(tauf-taur)}

* supplies
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdrv}

* stimulus: kit buffers on vdrv, 100 ps edges. PREN low = precharge; WLN active low. Pulse
* sources in series add the trains of the cycle groups: writes (k 0-3), reads (k 4-7), writes
* again (k 8-9), reads (k 10-11), the at_5ns re-reads.
Vpren_w pren_in pren_r PULSE(0 {vdrv} 20.5n 0.1n 0.1n 11.9n 20n 4)
Vpren_r pren_r pren_x PULSE(0 {vdrv} 100.5n 0.1n 0.1n 4.9n 20n 4)
Vpren_x pren_x pren_y PULSE(0 {vdrv} 180.5n 0.1n 0.1n 11.9n 20n 2)
Vpren_y pren_y pren_z PULSE(0 {vdrv} 220.5n 0.1n 0.1n 4.9n 20n 2)
Vpren_z pren_z 0 PULSE(0 {vdrv} 228.8n 0.1n 0.1n 4.9n 20n 2)
Xbpren pren pren_in vdrv 0 sg13g2_buf_2
Vact_w act_in act_r PULSE(0 {vdrv} 21.1n 0.1n 0.1n 9.9n 20n 4)
Vact_r act_r act_x PULSE(0 {vdrv} 101.1n 0.1n 0.1n 2.9n 20n 4)
Vact_x act_x act_y PULSE(0 {vdrv} 181.1n 0.1n 0.1n 9.9n 20n 2)
Vact_y act_y act_z PULSE(0 {vdrv} 221.1n 0.1n 0.1n 2.9n 20n 2)
Vact_z act_z 0 PULSE(0 {vdrv} 229.4n 0.1n 0.1n 2.9n 20n 2)
Xbact act act_in vdrv 0 sg13g2_buf_2
Vwact_w wact_in wact_x PULSE(0 {vdrv} 21.1n 0.1n 0.1n 9.9n 20n 4)
Vwact_x wact_x 0 PULSE(0 {vdrv} 181.1n 0.1n 0.1n 9.9n 20n 2)
Xbwact wact wact_in vdrv 0 sg13g2_buf_2
* SEEN (read cycle, a level) in cycles 4-7 and from cycle 10
Vseen_r seen_in seen_y PULSE(0 {vdrv} 100n 0.1n 0.1n 79.9n 1u 1)
Vseen_y seen_y 0 PULSE(0 {vdrv} 220n 0.1n 0.1n 1u 2u 1)
Xbseen seen seen_in vdrv 0 sg13g2_buf_2
Vse_r se_in se_y PULSE(0 {vdrv} 104n 0.1n 0.1n 0.9n 20n 4)
Vse_y se_y se_z PULSE(0 {vdrv} 224n 0.1n 0.1n 0.9n 20n 2)
Vse_z se_z 0 PULSE(0 {vdrv} 232.3n 0.1n 0.1n 0.9n 20n 2)
Xbse se se_in vdrv 0 sg13g2_buf_2
* the row: A0 high (row 1) in cycles 1, 3, 6, 7, 9 and 11
Va0_w a0_in a0_r PULSE(0 {vdrv} 40n 0.1n 0.1n 19.9n 40n 2)
Va0_r a0_r a0_x PULSE(0 {vdrv} 140n 0.1n 0.1n 39.9n 1u 1)
Va0_x a0_x 0 PULSE(0 {vdrv} 200n 0.1n 0.1n 19.9n 40n 2)
Xba0 a0 a0_in vdrv 0 sg13g2_buf_2
* data: columns 0 and 1 (dh) hold 1, columns 2 and 3 (dl) hold 0; the inverse in cycles 0-1
Vdh_in dh_in 0 PULSE({vdrv} 0 20n 0.1n 0.1n 39.9n 2u 1)
Xbdh dh dh_in vdrv 0 sg13g2_buf_2
Vdl_in dl_in 0 PULSE(0 {vdrv} 20n 0.1n 0.1n 39.9n 2u 1)
Xbdl dl dl_in vdrv 0 sg13g2_buf_2

* circuit: the row decoder, rows 0 and 1 used
Xdec a0 0 0 0 pren act wact seen wln0 wln1 wln2 wln3 wln4 wln5 wln6 wln7 wln8 wln9
+ wln10 wln11 wln12 wln13 wln14 wln15 wldum vdd 0 rowdec
* the other fourteen wordlines: one row's wire each (their drivers hold them at VDD)
XWL2 wln2 0 cparasitic c=17.6f
XWL3 wln3 0 cparasitic c=17.6f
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
* rows 0 and 1: a wlload (15 cells' access gates and wire) beside the tile's 4 cells, a row's load
XLL0 wln0 vdd wlload
XLL1 wln1 vdd wlload
* the struck cells
Xt bl0 bl1 bl2 bl3 bln0 bln1 bln2 bln3 wln0 wln1 vdd vnw 0 tile2x4
* the array's n-well (VNW, the cells' pMOS bodies): the well bias generator, and the well's load
* of the array's 248 other cells (spice/wellload.sp); their bitline ends on these four columns
* are the devices XJB/XJBN below, so nbl counts the other 192
Xwb vnw vdd 0 wellbias
Xwl vnw vdd 0 wellload ncell=248 nbl=192
.include spice/wellload.sp
* the SE line, as long as the macro's (spice/column16.sp)
XWSE se 0 cparasitic c=22.87f
* each bitline pair: precharge, write driver, sense amp (its output on 5 fF), the wire of the
* column's 14 other cells (0.66 fF a cell on BL, 0.77 fF on BLN: the drawn tile's, as
* spice/column16.sp), and their access devices' bitline ends: 14 off P6 (P5) of the cell's size,
* gate on VDD (WLN high), both ends on the line, body on VNW (m copies: a load, no mismatch here)
Xpc0 bl0 bln0 pren vdd precharge
Xwd0 bl0 bln0 dh pren wact vdd 0 wdrv
Xsa0 bl0 bln0 se saq0 vdd 0 senseamp
XWQ0 saq0 0 cparasitic c=5f
XWB0 bl0 0 cparasitic c=9.24f
XWBN0 bln0 0 cparasitic c=10.78f
XJB0 bl0 vdd bl0 vnw sg13_lv_pmos w=0.45u l=0.13u ad=0.0765p pd=0.64u as=0 ps=0 m=14
XJBN0 bln0 vdd bln0 vnw sg13_lv_pmos w=0.45u l=0.13u ad=0.0765p pd=0.64u as=0 ps=0 m=14
Xpc1 bl1 bln1 pren vdd precharge
Xwd1 bl1 bln1 dh pren wact vdd 0 wdrv
Xsa1 bl1 bln1 se saq1 vdd 0 senseamp
XWQ1 saq1 0 cparasitic c=5f
XWB1 bl1 0 cparasitic c=9.24f
XWBN1 bln1 0 cparasitic c=10.78f
XJB1 bl1 vdd bl1 vnw sg13_lv_pmos w=0.45u l=0.13u ad=0.0765p pd=0.64u as=0 ps=0 m=14
XJBN1 bln1 vdd bln1 vnw sg13_lv_pmos w=0.45u l=0.13u ad=0.0765p pd=0.64u as=0 ps=0 m=14
Xpc2 bl2 bln2 pren vdd precharge
Xwd2 bl2 bln2 dl pren wact vdd 0 wdrv
Xsa2 bl2 bln2 se saq2 vdd 0 senseamp
XWQ2 saq2 0 cparasitic c=5f
XWB2 bl2 0 cparasitic c=9.24f
XWBN2 bln2 0 cparasitic c=10.78f
XJB2 bl2 vdd bl2 vnw sg13_lv_pmos w=0.45u l=0.13u ad=0.0765p pd=0.64u as=0 ps=0 m=14
XJBN2 bln2 vdd bln2 vnw sg13_lv_pmos w=0.45u l=0.13u ad=0.0765p pd=0.64u as=0 ps=0 m=14
Xpc3 bl3 bln3 pren vdd precharge
Xwd3 bl3 bln3 dl pren wact vdd 0 wdrv
Xsa3 bl3 bln3 se saq3 vdd 0 senseamp
XWQ3 saq3 0 cparasitic c=5f
XWB3 bl3 0 cparasitic c=9.24f
XWBN3 bln3 0 cparasitic c=10.78f
XJB3 bl3 vdd bl3 vnw sg13_lv_pmos w=0.45u l=0.13u ad=0.0765p pd=0.64u as=0 ps=0 m=14
XJBN3 bln3 vdd bln3 vnw sg13_lv_pmos w=0.45u l=0.13u ad=0.0765p pd=0.64u as=0 ps=0 m=14

* strikes (state 1: Q = S1 = 1, QN = S0 = 0; state 0 the reverse). A 0 node takes charge in,
* collected by its off pMOS's p+ drain in the n-well, so from VNW (vnw, then the struck node); a
* 1 node loses it through its off nMOS's n+ drain in the substrate (the struck node, then 0); as
* in benches/strike.sp, whose comment gives the reason.
* next_cycle: row 0 at 105 ns, row 1 at 145 ns
In_qn1 vnw xt.x0_0.qn EXP(0 {i70} 105e-9 {taur} 105e-9 {tauf})
In_s01 vnw xt.x0_1.s0 EXP(0 {i70} 105e-9 {taur} 105e-9 {tauf})
In_qn0 vnw xt.x0_2.q EXP(0 {i70} 105e-9 {taur} 105e-9 {tauf})
In_s00 xt.x0_3.s0 0 EXP(0 {i70} 105e-9 {taur} 105e-9 {tauf})
In_s11 xt.x1_0.s1 0 EXP(0 {i70} 145e-9 {taur} 145e-9 {tauf})
In_ss1a vnw xt.x1_1.s0 EXP(0 {i50} 145e-9 {taur} 145e-9 {tauf})
In_ss1b xt.x1_1.s1 0 EXP(0 {i50} 145e-9 {taur} 145e-9 {tauf})
In_s10 vnw xt.x1_2.s1 EXP(0 {i70} 145e-9 {taur} 145e-9 {tauf})
In_ss0a xt.x1_3.s0 0 EXP(0 {i50} 145e-9 {taur} 145e-9 {tauf})
In_ss0b vnw xt.x1_3.s1 EXP(0 {i50} 145e-9 {taur} 145e-9 {tauf})
* at_5ns: row 0 at 225 ns, row 1 at 245 ns
If_qn1 vnw xt.x0_0.qn EXP(0 {i70} 225e-9 {taur} 225e-9 {tauf})
If_s01 vnw xt.x0_1.s0 EXP(0 {i70} 225e-9 {taur} 225e-9 {tauf})
If_qn0 vnw xt.x0_2.q EXP(0 {i70} 225e-9 {taur} 225e-9 {tauf})
If_s00 xt.x0_3.s0 0 EXP(0 {i70} 225e-9 {taur} 225e-9 {tauf})
If_s11 xt.x1_0.s1 0 EXP(0 {i70} 245e-9 {taur} 245e-9 {tauf})
If_ss1a vnw xt.x1_1.s0 EXP(0 {i50} 245e-9 {taur} 245e-9 {tauf})
If_ss1b xt.x1_1.s1 0 EXP(0 {i50} 245e-9 {taur} 245e-9 {tauf})
If_s10 vnw xt.x1_2.s1 EXP(0 {i70} 245e-9 {taur} 245e-9 {tauf})
If_ss0a xt.x1_3.s0 0 EXP(0 {i50} 245e-9 {taur} 245e-9 {tauf})
If_ss0b vnw xt.x1_3.s1 EXP(0 {i50} 245e-9 {taur} 245e-9 {tauf})

* start states: every cell holds its data
.ic v(xt.x0_0.q)={vdd} v(xt.x0_0.qn)=0 v(xt.x0_0.s1)={vdd} v(xt.x0_0.s0)=0
.ic v(xt.x0_1.q)={vdd} v(xt.x0_1.qn)=0 v(xt.x0_1.s1)={vdd} v(xt.x0_1.s0)=0
.ic v(xt.x0_2.q)=0 v(xt.x0_2.qn)={vdd} v(xt.x0_2.s1)=0 v(xt.x0_2.s0)={vdd}
.ic v(xt.x0_3.q)=0 v(xt.x0_3.qn)={vdd} v(xt.x0_3.s1)=0 v(xt.x0_3.s0)={vdd}
.ic v(xt.x1_0.q)={vdd} v(xt.x1_0.qn)=0 v(xt.x1_0.s1)={vdd} v(xt.x1_0.s0)=0
.ic v(xt.x1_1.q)={vdd} v(xt.x1_1.qn)=0 v(xt.x1_1.s1)={vdd} v(xt.x1_1.s0)=0
.ic v(xt.x1_2.q)=0 v(xt.x1_2.qn)={vdd} v(xt.x1_2.s1)=0 v(xt.x1_2.s0)={vdd}
.ic v(xt.x1_3.q)=0 v(xt.x1_3.qn)={vdd} v(xt.x1_3.s1)=0 v(xt.x1_3.s0)={vdd}

* step cap 50 ps, the strike bench's: against 25 ps the same flips, unwritten and reads at ss
* 1.08 V -40 C and fs_1v08_m40c, the at-5-ns re-read's opening within 3 ps (signoff sim,
* 2026-12-25, commit ec3e119's bench against its clean-clone sign-off run)
.tran 50p 280n
.save v(xt.x0_0.q) v(xt.x0_0.qn) v(xt.x0_0.s0) v(xt.x0_0.s1)
+ v(xt.x0_1.q) v(xt.x0_1.qn) v(xt.x0_1.s0) v(xt.x0_1.s1)
+ v(xt.x0_2.q) v(xt.x0_2.qn) v(xt.x0_2.s0) v(xt.x0_2.s1)
+ v(xt.x0_3.q) v(xt.x0_3.qn) v(xt.x0_3.s0) v(xt.x0_3.s1)
+ v(xt.x1_0.q) v(xt.x1_0.qn) v(xt.x1_0.s0) v(xt.x1_0.s1)
+ v(xt.x1_1.q) v(xt.x1_1.qn) v(xt.x1_1.s0) v(xt.x1_1.s1)
+ v(xt.x1_2.q) v(xt.x1_2.qn) v(xt.x1_2.s0) v(xt.x1_2.s1)
+ v(xt.x1_3.q) v(xt.x1_3.qn) v(xt.x1_3.s0) v(xt.x1_3.s1)
+ v(saq0) v(saq1) v(saq2) v(saq3) v(wln0) v(wln1) v(vdd)
+ v(bl0) v(bln0) v(bl2) v(bln2) v(vnw)

.control
run
* Q-QN (dq) and S1-S0 (ds) of every cell, named by row and column
let dq_0_0 = v(xt.x0_0.q) - v(xt.x0_0.qn)
let ds_0_0 = v(xt.x0_0.s1) - v(xt.x0_0.s0)
let dq_0_1 = v(xt.x0_1.q) - v(xt.x0_1.qn)
let ds_0_1 = v(xt.x0_1.s1) - v(xt.x0_1.s0)
let dq_0_2 = v(xt.x0_2.q) - v(xt.x0_2.qn)
let ds_0_2 = v(xt.x0_2.s1) - v(xt.x0_2.s0)
let dq_0_3 = v(xt.x0_3.q) - v(xt.x0_3.qn)
let ds_0_3 = v(xt.x0_3.s1) - v(xt.x0_3.s0)
let dq_1_0 = v(xt.x1_0.q) - v(xt.x1_0.qn)
let ds_1_0 = v(xt.x1_0.s1) - v(xt.x1_0.s0)
let dq_1_1 = v(xt.x1_1.q) - v(xt.x1_1.qn)
let ds_1_1 = v(xt.x1_1.s1) - v(xt.x1_1.s0)
let dq_1_2 = v(xt.x1_2.q) - v(xt.x1_2.qn)
let ds_1_2 = v(xt.x1_2.s1) - v(xt.x1_2.s0)
let dq_1_3 = v(xt.x1_3.q) - v(xt.x1_3.qn)
let ds_1_3 = v(xt.x1_3.s1) - v(xt.x1_3.s0)
let vh = v(vdd)[0]/2
* strike time of row r and end of its phase, a + b r in ns
*                     next_cycle   at_5ns
compose tsa values    105          225
compose tsb values    40           20
compose tea values    180          280
compose teb values    20           0
* the struck node of each row's columns 0-3, for the echo lines
set struck0 = ( qn s0 q s0 )
set struck1 = ( s1 s0+s1 s1 s0+s1 )
let flips = 0
let unwritten = 0
let reads_wrong = 0
let open5 = -1
let fail = 0
let j = 0
foreach case next_cycle at_5ns
  let flips_{$case} = 0
  foreach rw 0 1
    let ts = (tsa[j] + tsb[j]*$rw)*1e-9
    let tb = ts - 50e-12
    let te = (tea[j] + teb[j]*$rw)*1e-9
    let t1 = ts + 0.5e-9
    let t2 = ts + 30e-9
    * the re-read: the row's wordline opening (50 % fall) and closing (50 % rise) after the strike
    let t_open = -1
    let t_close = -1
    meas tran t_open when v(wln{$rw})=$&vh fall=1 from=$&t1 to=$&t2
    if t_open ge 0
      meas tran t_close when v(wln{$rw})=$&vh rise=1 from=$&t_open to=$&t2
    end
    if t_close lt 0
      echo "reread $case row $rw: the re-read's wordline did not open and close within 30 ns of the strike"
      let fail = fail + 1
    else
      let tj = t_close + 5e-9
      let tr = t_close + 1e-9
      let tp = ts + 1e-9
      let opns = (t_open - ts)*1e9
      if (j eq 1) * (opns gt open5)
        let open5 = opns
      end
      if $rw eq 0
        set struck = ( $struck0 )
      else
        set struck = ( $struck1 )
      end
      let col = 0
      foreach nd $struck
        let want = 1 - 2*(col gt 1)
        meas tran qb find dq_{$rw}_{$&col} at=$&tb
        meas tran qo find dq_{$rw}_{$&col} at=$&t_open
        meas tran qj find dq_{$rw}_{$&col} at=$&tj
        meas tran qe find dq_{$rw}_{$&col} at=$&te
        meas tran sb find ds_{$rw}_{$&col} at=$&tb
        meas tran so find ds_{$rw}_{$&col} at=$&t_open
        meas tran sj find ds_{$rw}_{$&col} at=$&tj
        meas tran se find ds_{$rw}_{$&col} at=$&te
        meas tran rp find v(saq{$&col}) at=$&tp
        meas tran rr find v(saq{$&col}) at=$&tr
        let u = ((qb*want lt 0) + (sb*want lt 0)) gt 0
        let f = ((qj*want lt 0) + (qe*want lt 0) + (sj*want lt 0) + (se*want lt 0)) gt 0
        * a read is right when the sense amp's output is on the data's side of mid-rail
        let w = ((rp - vh)*want le 0) + ((rr - vh)*want le 0)
        let st = (want + 1)/2
        echo "reread $case row $rw column $&col ($nd, state $&st): flipped $&f, unwritten $&u, reads wrong $&w (before the strike, re-read); Q-QN $&qb $&qo $&qj $&qe V, S1-S0 $&sb $&so $&sj $&se V (before, re-read's opening, its end + 5 ns, phase end); opening $&opns ns after the strike"
        let flips_{$case} = flips_{$case} + f
        let unwritten = unwritten + u
        let reads_wrong = reads_wrong + w
        let col = col + 1
      end
    end
  end
  let flips = flips + flips_{$case}
  let j = j + 1
end
* figures
if fail gt 0
  echo "flips = failed"
  echo "flips_next_cycle = failed"
  echo "flips_at_5ns = failed"
else
  echo "flips = $&flips"
  echo "flips_next_cycle = $&flips_next_cycle"
  echo "flips_at_5ns = $&flips_at_5ns"
  echo "unwritten = $&unwritten"
  echo "reads_wrong = $&reads_wrong"
  echo "open_at_5ns_ns = $&open5"
end
echo "flips_struck = 16"
echo "flips_next_cycle_struck = 8"
echo "flips_at_5ns_struck = 8"
echo "reads = 32"
.endc
.end
