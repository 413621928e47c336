* decctrl: bench of ctrl + rowdec (one block of rows, full wordline loads), six cycles
* Cycles (20 ns, CLK high = precharge first): 0: w 3, 1: r 3, 2: w 12, 3: r 12, 4: r 0, 5: w 15.
* A0..3 and WE change right at CLK rise, through kit buffers on vdrv from PWL sources (100 ps edges).
* SE stand-in (the SE delay is another block): WLDUM through 8 kit delay gates and a kit inverter,
* on vdrv. Loads: each WLN = one wlload (15 cells) + the 16th cell's two access gates + 0.9 fF of
* wire = 32 gates + 14.4 fF; PREN, WACT and SEEN get their estimated wires and gates as cparasitic.
* rowdec runs on vddr, ctrl on vddc (both {vdd}), so each block's charge a cycle is printed apart.
* Measures (v10/v50/v90 = 10/50/90 % of the supply):
*   wl_fall_ns, wl_rise_ns   worst 10-90 % edge of the selected WLN over the six cycles
*   nov_pren_wl_ns           worst PREN rise (90 %) -> selected WLN fall (90 %), i.e. precharge fully
*                            off before the access device starts to turn on
*   nov_wl_pren_ns           worst selected WLN rise (90 %) -> PREN fall (90 %)
*   t_pren_act_ns            worst PREN rise (50 %) -> ACT rise (50 %)
*   n_unsel_dips             unselected WLN samples below 50 %, over every line and its unselected
*                            windows; wln_unsel_min_v the lowest voltage any unselected WLN reached
*   n_phase_errors           write cycles where WLDUM fell or SE rose past 50 %, plus read cycles
*                            where WACT rose past 50 % (0 expected)
*   rd_wl_width_ns           longest read wordline (WLN 50 % fall -> 50 % rise); se_delay_ns the
*                            stand-in's WLDUM 50 % fall -> SE 50 % rise
*   trk_ns                   ctrl's replica wordline 90 % rise - the real WLN's, cycle 0 (> 0: the
*                            replica is the later, the safe side)
*   q_*_fc                   charge from vddr (rowdec + wordlines) and vddc (ctrl + its loads) a
*                            cycle, read and write cycles apart, and the average of cycles 1-5
.option method=gear reltol=1e-4
Vddr vddr 0 {vdd}
Vddc vddc 0 {vdd}
Vdrv vdrv 0 {vdrv}
* ---- stimulus: PWL -> kit buffer on vdrv
Vclk clk_s 0 pwl(0 {vdrv} 10n {vdrv} 10.1n 0 20n 0 20.1n {vdrv} 30n {vdrv} 30.1n 0 40n 0 40.1n {vdrv} 50n {vdrv} 50.1n 0 60n 0 60.1n {vdrv} 70n {vdrv} 70.1n 0 80n 0 80.1n {vdrv} 90n {vdrv} 90.1n 0 100n 0 100.1n {vdrv} 110n {vdrv} 110.1n 0 120n 0 120.1n {vdrv})
Xbclk clk clk_s vdrv 0 sg13g2_buf_1
Va0 a0_s 0 pwl(0 {vdrv} 40n {vdrv} 40.1n {0} 100n {0} 100.1n {vdrv})
Xba0 a0 a0_s vdrv 0 sg13g2_buf_1
Va1 a1_s 0 pwl(0 {vdrv} 40n {vdrv} 40.1n {0} 100n {0} 100.1n {vdrv})
Xba1 a1 a1_s vdrv 0 sg13g2_buf_1
Va2 a2_s 0 pwl(0 {0} 40n {0} 40.1n {vdrv} 80n {vdrv} 80.1n {0} 100n {0} 100.1n {vdrv})
Xba2 a2 a2_s vdrv 0 sg13g2_buf_1
Va3 a3_s 0 pwl(0 {0} 40n {0} 40.1n {vdrv} 80n {vdrv} 80.1n {0} 100n {0} 100.1n {vdrv})
Xba3 a3 a3_s vdrv 0 sg13g2_buf_1
Vwe we_s 0 pwl(0 {vdrv} 20n {vdrv} 20.1n {0} 40n {0} 40.1n {vdrv} 60n {vdrv} 60.1n {0} 100n {0} 100.1n {vdrv})
Xbwe we we_s vdrv 0 sg13g2_buf_1
* ---- circuit
Xctrl clk we se pren act wact seen vddc 0 ctrl
Xdec a0 a1 a2 a3 pren act wact seen wln0 wln1 wln2 wln3 wln4 wln5 wln6 wln7 wln8 wln9 wln10 wln11 wln12 wln13 wln14 wln15 wldum vddr 0 rowdec
* estimated loads of the other blocks
Xw_pren pren 0 cparasitic c=60f  $ 16 columns x (precharge gates + data latch clock, about 2.7 fF) + 96 um wire
Xw_wact wact 0 cparasitic c=45f  $ 16 write drivers x about 1.9 fF + 96 um wire
Xw_seen seen 0 cparasitic c=3f  $ ctrl to rowdec's dummy row, about 20 um
Xl0 wln0 vddr wlload  $ row 0: 15 cells
Xl0a vddr wln0 vddr vddr sg13_lv_pmos w=0.3u l=0.13u  $ 16th cell, P5
Xl0b vddr wln0 vddr vddr sg13_lv_pmos w=0.3u l=0.13u  $ 16th cell, P6
Xl0w wln0 0 cparasitic c=0.9f  $ 16th cell's wire
Xl1 wln1 vddr wlload  $ row 1: 15 cells
Xl1a vddr wln1 vddr vddr sg13_lv_pmos w=0.3u l=0.13u  $ 16th cell, P5
Xl1b vddr wln1 vddr vddr sg13_lv_pmos w=0.3u l=0.13u  $ 16th cell, P6
Xl1w wln1 0 cparasitic c=0.9f  $ 16th cell's wire
Xl2 wln2 vddr wlload  $ row 2: 15 cells
Xl2a vddr wln2 vddr vddr sg13_lv_pmos w=0.3u l=0.13u  $ 16th cell, P5
Xl2b vddr wln2 vddr vddr sg13_lv_pmos w=0.3u l=0.13u  $ 16th cell, P6
Xl2w wln2 0 cparasitic c=0.9f  $ 16th cell's wire
Xl3 wln3 vddr wlload  $ row 3: 15 cells
Xl3a vddr wln3 vddr vddr sg13_lv_pmos w=0.3u l=0.13u  $ 16th cell, P5
Xl3b vddr wln3 vddr vddr sg13_lv_pmos w=0.3u l=0.13u  $ 16th cell, P6
Xl3w wln3 0 cparasitic c=0.9f  $ 16th cell's wire
Xl4 wln4 vddr wlload  $ row 4: 15 cells
Xl4a vddr wln4 vddr vddr sg13_lv_pmos w=0.3u l=0.13u  $ 16th cell, P5
Xl4b vddr wln4 vddr vddr sg13_lv_pmos w=0.3u l=0.13u  $ 16th cell, P6
Xl4w wln4 0 cparasitic c=0.9f  $ 16th cell's wire
Xl5 wln5 vddr wlload  $ row 5: 15 cells
Xl5a vddr wln5 vddr vddr sg13_lv_pmos w=0.3u l=0.13u  $ 16th cell, P5
Xl5b vddr wln5 vddr vddr sg13_lv_pmos w=0.3u l=0.13u  $ 16th cell, P6
Xl5w wln5 0 cparasitic c=0.9f  $ 16th cell's wire
Xl6 wln6 vddr wlload  $ row 6: 15 cells
Xl6a vddr wln6 vddr vddr sg13_lv_pmos w=0.3u l=0.13u  $ 16th cell, P5
Xl6b vddr wln6 vddr vddr sg13_lv_pmos w=0.3u l=0.13u  $ 16th cell, P6
Xl6w wln6 0 cparasitic c=0.9f  $ 16th cell's wire
Xl7 wln7 vddr wlload  $ row 7: 15 cells
Xl7a vddr wln7 vddr vddr sg13_lv_pmos w=0.3u l=0.13u  $ 16th cell, P5
Xl7b vddr wln7 vddr vddr sg13_lv_pmos w=0.3u l=0.13u  $ 16th cell, P6
Xl7w wln7 0 cparasitic c=0.9f  $ 16th cell's wire
Xl8 wln8 vddr wlload  $ row 8: 15 cells
Xl8a vddr wln8 vddr vddr sg13_lv_pmos w=0.3u l=0.13u  $ 16th cell, P5
Xl8b vddr wln8 vddr vddr sg13_lv_pmos w=0.3u l=0.13u  $ 16th cell, P6
Xl8w wln8 0 cparasitic c=0.9f  $ 16th cell's wire
Xl9 wln9 vddr wlload  $ row 9: 15 cells
Xl9a vddr wln9 vddr vddr sg13_lv_pmos w=0.3u l=0.13u  $ 16th cell, P5
Xl9b vddr wln9 vddr vddr sg13_lv_pmos w=0.3u l=0.13u  $ 16th cell, P6
Xl9w wln9 0 cparasitic c=0.9f  $ 16th cell's wire
Xl10 wln10 vddr wlload  $ row 10: 15 cells
Xl10a vddr wln10 vddr vddr sg13_lv_pmos w=0.3u l=0.13u  $ 16th cell, P5
Xl10b vddr wln10 vddr vddr sg13_lv_pmos w=0.3u l=0.13u  $ 16th cell, P6
Xl10w wln10 0 cparasitic c=0.9f  $ 16th cell's wire
Xl11 wln11 vddr wlload  $ row 11: 15 cells
Xl11a vddr wln11 vddr vddr sg13_lv_pmos w=0.3u l=0.13u  $ 16th cell, P5
Xl11b vddr wln11 vddr vddr sg13_lv_pmos w=0.3u l=0.13u  $ 16th cell, P6
Xl11w wln11 0 cparasitic c=0.9f  $ 16th cell's wire
Xl12 wln12 vddr wlload  $ row 12: 15 cells
Xl12a vddr wln12 vddr vddr sg13_lv_pmos w=0.3u l=0.13u  $ 16th cell, P5
Xl12b vddr wln12 vddr vddr sg13_lv_pmos w=0.3u l=0.13u  $ 16th cell, P6
Xl12w wln12 0 cparasitic c=0.9f  $ 16th cell's wire
Xl13 wln13 vddr wlload  $ row 13: 15 cells
Xl13a vddr wln13 vddr vddr sg13_lv_pmos w=0.3u l=0.13u  $ 16th cell, P5
Xl13b vddr wln13 vddr vddr sg13_lv_pmos w=0.3u l=0.13u  $ 16th cell, P6
Xl13w wln13 0 cparasitic c=0.9f  $ 16th cell's wire
Xl14 wln14 vddr wlload  $ row 14: 15 cells
Xl14a vddr wln14 vddr vddr sg13_lv_pmos w=0.3u l=0.13u  $ 16th cell, P5
Xl14b vddr wln14 vddr vddr sg13_lv_pmos w=0.3u l=0.13u  $ 16th cell, P6
Xl14w wln14 0 cparasitic c=0.9f  $ 16th cell's wire
Xl15 wln15 vddr wlload  $ row 15: 15 cells
Xl15a vddr wln15 vddr vddr sg13_lv_pmos w=0.3u l=0.13u  $ 16th cell, P5
Xl15b vddr wln15 vddr vddr sg13_lv_pmos w=0.3u l=0.13u  $ 16th cell, P6
Xl15w wln15 0 cparasitic c=0.9f  $ 16th cell's wire
* ---- SE stand-in on vdrv: WLDUM (active low) -> delay gates -> inverter -> SE (active high)
Xsd0 sd0 wldum vdrv 0 sg13g2_dlygate4sd3_1
Xsd1 sd1 sd0 vdrv 0 sg13g2_dlygate4sd3_1
Xsd2 sd2 sd1 vdrv 0 sg13g2_dlygate4sd3_1
Xsd3 sd3 sd2 vdrv 0 sg13g2_dlygate4sd3_1
Xsd4 sd4 sd3 vdrv 0 sg13g2_dlygate4sd3_1
Xsd5 sd5 sd4 vdrv 0 sg13g2_dlygate4sd3_1
Xsd6 sd6 sd5 vdrv 0 sg13g2_dlygate4sd3_1
Xsd7 sd7 sd6 vdrv 0 sg13g2_dlygate4sd3_1
Xsei se sd7 vdrv 0 sg13g2_inv_1
.tran 20p 124n
.save v(wln0) v(wln1) v(wln2) v(wln3) v(wln4) v(wln5) v(wln6) v(wln7) v(wln8) v(wln9) v(wln10) v(wln11) v(wln12) v(wln13) v(wln14) v(wln15) v(pren) v(act) v(wldum) v(se) v(vddr) v(xctrl.rwln) v(wact) i(vddr) i(vddc)
.control
run
meas tran vsup find v(vddr) at=1n
let v10 = 0.1*vsup
let v50 = 0.5*vsup
let v90 = 0.9*vsup
let wf = 0
let wr = 0
let nf = 1
let nr = 1
let pa = 1
let rw = 0
let wlw = 0
* cycle 0: w 3
meas tran tpr0 when v(pren)=$&v90 rise=1 td=10n
meas tran tprh0 when v(pren)=$&v50 rise=1 td=10n
meas tran tac0 when v(act)=$&v50 rise=1 td=10n
meas tran twf0 when v(wln3)=$&v90 fall=1 td=10n
meas tran twfh0 when v(wln3)=$&v50 fall=1 td=10n
meas tran tf0 trig v(wln3) val=$&v90 fall=1 td=10n targ v(wln3) val=$&v10 fall=1 td=10n
let tdr = twf0 + 1e-10
meas tran twr0 when v(wln3)=$&v90 rise=1 td=$&tdr
meas tran twrh0 when v(wln3)=$&v50 rise=1 td=$&tdr
meas tran tr0 trig v(wln3) val=$&v10 rise=1 td=$&tdr targ v(wln3) val=$&v90 rise=1 td=$&tdr
meas tran tpf0 when v(pren)=$&v90 fall=1 td=20n
let d = twf0 - tpr0
if d < nf
  let nf = d
end
let d = tpf0 - twr0
if d < nr
  let nr = d
end
let d = tac0 - tprh0
if d < pa
  let pa = d
end
if tf0 > wf
  let wf = tf0
end
if tr0 > wr
  let wr = tr0
end
let d = twrh0 - twfh0
if d > wlw
  let wlw = d
end
* cycle 1: r 3
meas tran tpr1 when v(pren)=$&v90 rise=1 td=30n
meas tran tprh1 when v(pren)=$&v50 rise=1 td=30n
meas tran tac1 when v(act)=$&v50 rise=1 td=30n
meas tran twf1 when v(wln3)=$&v90 fall=1 td=30n
meas tran twfh1 when v(wln3)=$&v50 fall=1 td=30n
meas tran tf1 trig v(wln3) val=$&v90 fall=1 td=30n targ v(wln3) val=$&v10 fall=1 td=30n
let tdr = twf1 + 1e-10
meas tran twr1 when v(wln3)=$&v90 rise=1 td=$&tdr
meas tran twrh1 when v(wln3)=$&v50 rise=1 td=$&tdr
meas tran tr1 trig v(wln3) val=$&v10 rise=1 td=$&tdr targ v(wln3) val=$&v90 rise=1 td=$&tdr
meas tran tpf1 when v(pren)=$&v90 fall=1 td=40n
let d = twf1 - tpr1
if d < nf
  let nf = d
end
let d = tpf1 - twr1
if d < nr
  let nr = d
end
let d = tac1 - tprh1
if d < pa
  let pa = d
end
if tf1 > wf
  let wf = tf1
end
if tr1 > wr
  let wr = tr1
end
let d = twrh1 - twfh1
if d > rw
  let rw = d
end
meas tran tdf1 when v(wldum)=$&v50 fall=1 td=30n
meas tran tse1 when v(se)=$&v50 rise=1 td=30n
* cycle 2: w 12
meas tran tpr2 when v(pren)=$&v90 rise=1 td=50n
meas tran tprh2 when v(pren)=$&v50 rise=1 td=50n
meas tran tac2 when v(act)=$&v50 rise=1 td=50n
meas tran twf2 when v(wln12)=$&v90 fall=1 td=50n
meas tran twfh2 when v(wln12)=$&v50 fall=1 td=50n
meas tran tf2 trig v(wln12) val=$&v90 fall=1 td=50n targ v(wln12) val=$&v10 fall=1 td=50n
let tdr = twf2 + 1e-10
meas tran twr2 when v(wln12)=$&v90 rise=1 td=$&tdr
meas tran twrh2 when v(wln12)=$&v50 rise=1 td=$&tdr
meas tran tr2 trig v(wln12) val=$&v10 rise=1 td=$&tdr targ v(wln12) val=$&v90 rise=1 td=$&tdr
meas tran tpf2 when v(pren)=$&v90 fall=1 td=60n
let d = twf2 - tpr2
if d < nf
  let nf = d
end
let d = tpf2 - twr2
if d < nr
  let nr = d
end
let d = tac2 - tprh2
if d < pa
  let pa = d
end
if tf2 > wf
  let wf = tf2
end
if tr2 > wr
  let wr = tr2
end
let d = twrh2 - twfh2
if d > wlw
  let wlw = d
end
* cycle 3: r 12
meas tran tpr3 when v(pren)=$&v90 rise=1 td=70n
meas tran tprh3 when v(pren)=$&v50 rise=1 td=70n
meas tran tac3 when v(act)=$&v50 rise=1 td=70n
meas tran twf3 when v(wln12)=$&v90 fall=1 td=70n
meas tran twfh3 when v(wln12)=$&v50 fall=1 td=70n
meas tran tf3 trig v(wln12) val=$&v90 fall=1 td=70n targ v(wln12) val=$&v10 fall=1 td=70n
let tdr = twf3 + 1e-10
meas tran twr3 when v(wln12)=$&v90 rise=1 td=$&tdr
meas tran twrh3 when v(wln12)=$&v50 rise=1 td=$&tdr
meas tran tr3 trig v(wln12) val=$&v10 rise=1 td=$&tdr targ v(wln12) val=$&v90 rise=1 td=$&tdr
meas tran tpf3 when v(pren)=$&v90 fall=1 td=80n
let d = twf3 - tpr3
if d < nf
  let nf = d
end
let d = tpf3 - twr3
if d < nr
  let nr = d
end
let d = tac3 - tprh3
if d < pa
  let pa = d
end
if tf3 > wf
  let wf = tf3
end
if tr3 > wr
  let wr = tr3
end
let d = twrh3 - twfh3
if d > rw
  let rw = d
end
meas tran tdf3 when v(wldum)=$&v50 fall=1 td=70n
meas tran tse3 when v(se)=$&v50 rise=1 td=70n
* cycle 4: r 0
meas tran tpr4 when v(pren)=$&v90 rise=1 td=90n
meas tran tprh4 when v(pren)=$&v50 rise=1 td=90n
meas tran tac4 when v(act)=$&v50 rise=1 td=90n
meas tran twf4 when v(wln0)=$&v90 fall=1 td=90n
meas tran twfh4 when v(wln0)=$&v50 fall=1 td=90n
meas tran tf4 trig v(wln0) val=$&v90 fall=1 td=90n targ v(wln0) val=$&v10 fall=1 td=90n
let tdr = twf4 + 1e-10
meas tran twr4 when v(wln0)=$&v90 rise=1 td=$&tdr
meas tran twrh4 when v(wln0)=$&v50 rise=1 td=$&tdr
meas tran tr4 trig v(wln0) val=$&v10 rise=1 td=$&tdr targ v(wln0) val=$&v90 rise=1 td=$&tdr
meas tran tpf4 when v(pren)=$&v90 fall=1 td=100n
let d = twf4 - tpr4
if d < nf
  let nf = d
end
let d = tpf4 - twr4
if d < nr
  let nr = d
end
let d = tac4 - tprh4
if d < pa
  let pa = d
end
if tf4 > wf
  let wf = tf4
end
if tr4 > wr
  let wr = tr4
end
let d = twrh4 - twfh4
if d > rw
  let rw = d
end
meas tran tdf4 when v(wldum)=$&v50 fall=1 td=90n
meas tran tse4 when v(se)=$&v50 rise=1 td=90n
* cycle 5: w 15
meas tran tpr5 when v(pren)=$&v90 rise=1 td=110n
meas tran tprh5 when v(pren)=$&v50 rise=1 td=110n
meas tran tac5 when v(act)=$&v50 rise=1 td=110n
meas tran twf5 when v(wln15)=$&v90 fall=1 td=110n
meas tran twfh5 when v(wln15)=$&v50 fall=1 td=110n
meas tran tf5 trig v(wln15) val=$&v90 fall=1 td=110n targ v(wln15) val=$&v10 fall=1 td=110n
let tdr = twf5 + 1e-10
meas tran twr5 when v(wln15)=$&v90 rise=1 td=$&tdr
meas tran twrh5 when v(wln15)=$&v50 rise=1 td=$&tdr
meas tran tr5 trig v(wln15) val=$&v10 rise=1 td=$&tdr targ v(wln15) val=$&v90 rise=1 td=$&tdr
meas tran tpf5 when v(pren)=$&v90 fall=1 td=120n
let d = twf5 - tpr5
if d < nf
  let nf = d
end
let d = tpf5 - twr5
if d < nr
  let nr = d
end
let d = tac5 - tprh5
if d < pa
  let pa = d
end
if tf5 > wf
  let wf = tf5
end
if tr5 > wr
  let wr = tr5
end
let d = twrh5 - twfh5
if d > wlw
  let wlw = d
end
meas tran trwr when v(xctrl.rwln)=$&v90 rise=1 td=20n
let trk_ns = (trwr - twr0)*1e9
* dummy wordline and SE in writes, WACT in reads: each must stay idle
let nbad = 0
meas tran dmw0 min v(wldum) from=10n to=20n
meas tran sew0 max v(se) from=10n to=20n
if dmw0 < v50
  let nbad = nbad + 1
end
if sew0 > v50
  let nbad = nbad + 1
end
meas tran war1 max v(wact) from=30n to=40n
if war1 > v50
  let nbad = nbad + 1
end
meas tran dmw2 min v(wldum) from=50n to=60n
meas tran sew2 max v(se) from=50n to=60n
if dmw2 < v50
  let nbad = nbad + 1
end
if sew2 > v50
  let nbad = nbad + 1
end
meas tran war3 max v(wact) from=70n to=80n
if war3 > v50
  let nbad = nbad + 1
end
meas tran war4 max v(wact) from=90n to=100n
if war4 > v50
  let nbad = nbad + 1
end
meas tran dmw5 min v(wldum) from=110n to=120n
meas tran sew5 max v(se) from=110n to=120n
if dmw5 < v50
  let nbad = nbad + 1
end
if sew5 > v50
  let nbad = nbad + 1
end
let n_phase_errors = nbad
* unselected wordlines: lowest voltage in each line's unselected windows
let ndip = 0
let vmin = 10
meas tran um0_0 min v(wln0) from=0n to=90n
if um0_0 < vmin
  let vmin = um0_0
end
if um0_0 < v50
  let ndip = ndip + 1
end
meas tran um0_1 min v(wln0) from=102n to=124n
if um0_1 < vmin
  let vmin = um0_1
end
if um0_1 < v50
  let ndip = ndip + 1
end
meas tran um1_0 min v(wln1) from=0n to=124n
if um1_0 < vmin
  let vmin = um1_0
end
if um1_0 < v50
  let ndip = ndip + 1
end
meas tran um2_0 min v(wln2) from=0n to=124n
if um2_0 < vmin
  let vmin = um2_0
end
if um2_0 < v50
  let ndip = ndip + 1
end
meas tran um3_0 min v(wln3) from=0n to=10n
if um3_0 < vmin
  let vmin = um3_0
end
if um3_0 < v50
  let ndip = ndip + 1
end
meas tran um3_1 min v(wln3) from=22n to=30n
if um3_1 < vmin
  let vmin = um3_1
end
if um3_1 < v50
  let ndip = ndip + 1
end
meas tran um3_2 min v(wln3) from=42n to=124n
if um3_2 < vmin
  let vmin = um3_2
end
if um3_2 < v50
  let ndip = ndip + 1
end
meas tran um4_0 min v(wln4) from=0n to=124n
if um4_0 < vmin
  let vmin = um4_0
end
if um4_0 < v50
  let ndip = ndip + 1
end
meas tran um5_0 min v(wln5) from=0n to=124n
if um5_0 < vmin
  let vmin = um5_0
end
if um5_0 < v50
  let ndip = ndip + 1
end
meas tran um6_0 min v(wln6) from=0n to=124n
if um6_0 < vmin
  let vmin = um6_0
end
if um6_0 < v50
  let ndip = ndip + 1
end
meas tran um7_0 min v(wln7) from=0n to=124n
if um7_0 < vmin
  let vmin = um7_0
end
if um7_0 < v50
  let ndip = ndip + 1
end
meas tran um8_0 min v(wln8) from=0n to=124n
if um8_0 < vmin
  let vmin = um8_0
end
if um8_0 < v50
  let ndip = ndip + 1
end
meas tran um9_0 min v(wln9) from=0n to=124n
if um9_0 < vmin
  let vmin = um9_0
end
if um9_0 < v50
  let ndip = ndip + 1
end
meas tran um10_0 min v(wln10) from=0n to=124n
if um10_0 < vmin
  let vmin = um10_0
end
if um10_0 < v50
  let ndip = ndip + 1
end
meas tran um11_0 min v(wln11) from=0n to=124n
if um11_0 < vmin
  let vmin = um11_0
end
if um11_0 < v50
  let ndip = ndip + 1
end
meas tran um12_0 min v(wln12) from=0n to=50n
if um12_0 < vmin
  let vmin = um12_0
end
if um12_0 < v50
  let ndip = ndip + 1
end
meas tran um12_1 min v(wln12) from=62n to=70n
if um12_1 < vmin
  let vmin = um12_1
end
if um12_1 < v50
  let ndip = ndip + 1
end
meas tran um12_2 min v(wln12) from=82n to=124n
if um12_2 < vmin
  let vmin = um12_2
end
if um12_2 < v50
  let ndip = ndip + 1
end
meas tran um13_0 min v(wln13) from=0n to=124n
if um13_0 < vmin
  let vmin = um13_0
end
if um13_0 < v50
  let ndip = ndip + 1
end
meas tran um14_0 min v(wln14) from=0n to=124n
if um14_0 < vmin
  let vmin = um14_0
end
if um14_0 < v50
  let ndip = ndip + 1
end
meas tran um15_0 min v(wln15) from=0n to=110n
if um15_0 < vmin
  let vmin = um15_0
end
if um15_0 < v50
  let ndip = ndip + 1
end
meas tran um15_1 min v(wln15) from=122n to=124n
if um15_1 < vmin
  let vmin = um15_1
end
if um15_1 < v50
  let ndip = ndip + 1
end
* charge a cycle, cycles 1-5 (cycle 0 starts from the operating point)
meas tran qr1 integ i(vddr) from=20n to=40n
meas tran qc1 integ i(vddc) from=20n to=40n
meas tran qr2 integ i(vddr) from=40n to=60n
meas tran qc2 integ i(vddc) from=40n to=60n
meas tran qr3 integ i(vddr) from=60n to=80n
meas tran qc3 integ i(vddc) from=60n to=80n
meas tran qr4 integ i(vddr) from=80n to=100n
meas tran qc4 integ i(vddc) from=80n to=100n
meas tran qr5 integ i(vddr) from=100n to=120n
meas tran qc5 integ i(vddc) from=100n to=120n
let q_rowdec_rd_fc = -1e15*(qr1 + qr3 + qr4)/3
let q_rowdec_wr_fc = -1e15*(qr2 + qr5)/2
let q_ctrl_rd_fc = -1e15*(qc1 + qc3 + qc4)/3
let q_ctrl_wr_fc = -1e15*(qc2 + qc5)/2
let q_rowdec_avg_fc = -1e15*(qr1 + qr2 + qr3 + qr4 + qr5)/5
let q_ctrl_avg_fc = -1e15*(qc1 + qc2 + qc3 + qc4 + qc5)/5
let wl_fall_ns = wf*1e9
let wl_rise_ns = wr*1e9
let nov_pren_wl_ns = nf*1e9
let nov_wl_pren_ns = nr*1e9
let t_pren_act_ns = pa*1e9
let rd_wl_width_ns = rw*1e9
let wr_wl_width_ns = wlw*1e9
let n_unsel_dips = ndip
let wln_unsel_min_v = vmin
let se_delay_ns = (tse1 - tdf1)*1e9
print wl_fall_ns
print wl_rise_ns
print nov_pren_wl_ns
print nov_wl_pren_ns
print t_pren_act_ns
print n_unsel_dips
print wln_unsel_min_v
print rd_wl_width_ns
print wr_wl_width_ns
print se_delay_ns
print trk_ns
print n_phase_errors
print q_rowdec_rd_fc
print q_rowdec_wr_fc
print q_ctrl_rd_fc
print q_ctrl_wr_fc
print q_rowdec_avg_fc
print q_ctrl_avg_fc
.endc
.end
