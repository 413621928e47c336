sim: the macro in three cycles, one word written and read back, its read access and supply current
* The short run of `make sim`: the whole macro (spice/sram16x16.sp) at 50 MHz, its array as the
* specification models it (spice/array_crit.sp: the critical row and column as the 11 drawn tiles,
* extracted, the other positions as loads that store nothing). Bench drivers, the sense-enable setting and the output loads sit
* on vdrv and are not counted.
* Cycles of 20 ns (CLK high, the precharge, in the first half):
*   cycle 0  read word 14    start-up from uic; every tile cell starts at its column's parity
*                            (b mod 2), so Q15 reads 1
*   cycle 1  write word 15   the checkerboard word 15, bit b = 1 - b mod 2: every cell of it flips
*   cycle 2  read word 15    Q15 falls from 1 to 0 at the critical cell (row 15, column 15, the
*                            farthest from the wordline driver and the sense amp)
* Figures:
*   t_access_ns   WLN15 at VDD/2 falling to Q15 at VDD/2 falling, in the read of cycle 2 (the read
*                 bench's definition, its reading of a 0)
*   i_w_ua, i_r_ua, i_avg_ua   VDDA + VDD over the write cycle, the read cycle, and their mean (uA)
*   errors        wrong bits of Q after the read (16) + cells of word 15 not holding the written
*                 word at the end (16)
.option method=gear reltol=1e-4

* The array's n-well VNW starts at the well bias generator's settled level (it settles in
* about a microsecond from power-up): a first pass solves the generator with the whole
* array's well as its load (spice/wellload.sp, 256 cells in hold; the bench's levels include
* it) at DC; alterparam and reset then load the bench itself (.else), which starts from uic
* with VNW and the generator's inner nets (its power-on timer at rest) at that solution.
.param wellpass=1 vnw0=0 wb_n1=0 wb_n2=0 wb_n3=0 wb_n4=0 wb_n5=0 wb_n6=0 wb_n7=0 wb_n8=0 wb_n9=0 wb_n10=0 wb_n11=0 wb_n12=0 wb_n13=0 wb_n14=0 wb_n15=0 wb_n16=0 wb_n17=0 wb_n18=0 wb_n19=0 wb_p1=0 wb_p2=0 wb_p3=0 wb_x=0 wb_y=0 wb_yb=0 wb_en=0 wb_nd=0 wb_a1=0
.if (wellpass == 1)
Vwlv wlvdd 0 {vdd}
Xwlv_g wlv wlvdd 0 wellbias
Xwlv_l wlv wlvdd 0 wellload ncell=256 nbl=256
.else
* supplies: VDDA the array, VDD the periphery, vdrv the bench's own cells
Vdda vdda 0 {vdd}
Vddp vddp 0 {vdd}
Vdrv vdrv 0 {vdrv}

* stimulus: inputs change at CLK rise (each cycle's start), 100 ps edges, through kit buffers
Vclk_in clk_in 0 pulse({vdrv} 0 10n 0.1n 0.1n 9.9n 20n)
* address 14, 15, 15; A1-A3 high throughout
Va0_in a0_in 0 pwl(0 0 20n 0 20.1n {vdrv})
Va1_in a1_in 0 {vdrv}
* WE high in cycle 1
Vwe_in we_in 0 pwl(0 0 20n 0 20.1n {vdrv} 40n {vdrv} 40.1n 0)
* D of word 15 from the start: even bits 1, odd bits 0
Vde_in de_in 0 {vdrv}
Vdo_in do_in 0 0
Xbclk clk clk_in vdrv 0 sg13g2_buf_2
Xba0 a0 a0_in vdrv 0 sg13g2_buf_2
Xba1 a1 a1_in vdrv 0 sg13g2_buf_2
Xba2 a2 a1_in vdrv 0 sg13g2_buf_2
Xba3 a3 a1_in vdrv 0 sg13g2_buf_2
Xbwe we we_in vdrv 0 sg13g2_buf_2
Xbd0  d0  de_in vdrv 0 sg13g2_buf_2
Xbd1  d1  do_in vdrv 0 sg13g2_buf_2
Xbd2  d2  de_in vdrv 0 sg13g2_buf_2
Xbd3  d3  do_in vdrv 0 sg13g2_buf_2
Xbd4  d4  de_in vdrv 0 sg13g2_buf_2
Xbd5  d5  do_in vdrv 0 sg13g2_buf_2
Xbd6  d6  de_in vdrv 0 sg13g2_buf_2
Xbd7  d7  do_in vdrv 0 sg13g2_buf_2
Xbd8  d8  de_in vdrv 0 sg13g2_buf_2
Xbd9  d9  do_in vdrv 0 sg13g2_buf_2
Xbd10 d10 de_in vdrv 0 sg13g2_buf_2
Xbd11 d11 do_in vdrv 0 sg13g2_buf_2
Xbd12 d12 de_in vdrv 0 sg13g2_buf_2
Xbd13 d13 do_in vdrv 0 sg13g2_buf_2
Xbd14 d14 de_in vdrv 0 sg13g2_buf_2
Xbd15 d15 do_in vdrv 0 sg13g2_buf_2

* circuit: the macro, the sense-enable setting of spice/ses.sp
.include spice/array_crit.sp
.include spice/sram16x16.sp
.include spice/ses.sp
Xdut clk a0 a1 a2 a3 we d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 ses0 ses1 ses2 ses3 vdda vddp 0 sram16x16
Xses ses0 ses1 ses2 ses3 vdrv 0 ses_setting
* each Q drives a kit inverter input and 5 fF (the host's input)
Xld0  qb0  q0  vdrv 0 sg13g2_inv_1
Xld1  qb1  q1  vdrv 0 sg13g2_inv_1
Xld2  qb2  q2  vdrv 0 sg13g2_inv_1
Xld3  qb3  q3  vdrv 0 sg13g2_inv_1
Xld4  qb4  q4  vdrv 0 sg13g2_inv_1
Xld5  qb5  q5  vdrv 0 sg13g2_inv_1
Xld6  qb6  q6  vdrv 0 sg13g2_inv_1
Xld7  qb7  q7  vdrv 0 sg13g2_inv_1
Xld8  qb8  q8  vdrv 0 sg13g2_inv_1
Xld9  qb9  q9  vdrv 0 sg13g2_inv_1
Xld10 qb10 q10 vdrv 0 sg13g2_inv_1
Xld11 qb11 q11 vdrv 0 sg13g2_inv_1
Xld12 qb12 q12 vdrv 0 sg13g2_inv_1
Xld13 qb13 q13 vdrv 0 sg13g2_inv_1
Xld14 qb14 q14 vdrv 0 sg13g2_inv_1
Xld15 qb15 q15 vdrv 0 sg13g2_inv_1
Xcl0  q0  0 cparasitic c=5f
Xcl1  q1  0 cparasitic c=5f
Xcl2  q2  0 cparasitic c=5f
Xcl3  q3  0 cparasitic c=5f
Xcl4  q4  0 cparasitic c=5f
Xcl5  q5  0 cparasitic c=5f
Xcl6  q6  0 cparasitic c=5f
Xcl7  q7  0 cparasitic c=5f
Xcl8  q8  0 cparasitic c=5f
Xcl9  q9  0 cparasitic c=5f
Xcl10 q10 0 cparasitic c=5f
Xcl11 q11 0 cparasitic c=5f
Xcl12 q12 0 cparasitic c=5f
Xcl13 q13 0 cparasitic c=5f
Xcl14 q14 0 cparasitic c=5f
Xcl15 q15 0 cparasitic c=5f

* start: every tile cell at its column's parity (.ic); the checks ok_15_<bit> of word 15
.include benches/sim_cells.inc

* 3 cycles; steps up to 1 ns in the quiet phases
.tran 0.1n 60n 0 1n uic
.save i(vdda) i(vddp) v(vdda) v(xdut.wln15)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)

* the well at its level, its supply and the lines that couple into it at VDD
.ic v(xdut.vnw)={vnw0}
.ic v(xdut.xwb.n1)={wb_n1} v(xdut.xwb.n2)={wb_n2} v(xdut.xwb.n3)={wb_n3} v(xdut.xwb.n4)={wb_n4} v(xdut.xwb.n5)={wb_n5} v(xdut.xwb.n6)={wb_n6}
.ic v(xdut.xwb.n7)={wb_n7} v(xdut.xwb.n8)={wb_n8} v(xdut.xwb.n9)={wb_n9} v(xdut.xwb.n10)={wb_n10} v(xdut.xwb.n11)={wb_n11} v(xdut.xwb.n12)={wb_n12}
.ic v(xdut.xwb.n13)={wb_n13} v(xdut.xwb.n14)={wb_n14} v(xdut.xwb.n15)={wb_n15} v(xdut.xwb.n16)={wb_n16} v(xdut.xwb.n17)={wb_n17} v(xdut.xwb.n18)={wb_n18}
.ic v(xdut.xwb.n19)={wb_n19} v(xdut.xwb.p1)={wb_p1} v(xdut.xwb.p2)={wb_p2} v(xdut.xwb.p3)={wb_p3} v(xdut.xwb.x)={wb_x} v(xdut.xwb.y)={wb_y}
.ic v(xdut.xwb.yb)={wb_yb} v(xdut.xwb.en)={wb_en} v(xdut.xwb.nd)={wb_nd} v(xdut.xwb.a1)={wb_a1}
.ic v(vdda)={vdd} v(xdut.bl0)={vdd} v(xdut.bl1)={vdd} v(xdut.bl2)={vdd} v(xdut.bl3)={vdd} v(xdut.bl4)={vdd} v(xdut.bl5)={vdd} v(xdut.bl6)={vdd}
.ic v(xdut.bl7)={vdd} v(xdut.bl8)={vdd} v(xdut.bl9)={vdd} v(xdut.bl10)={vdd} v(xdut.bl11)={vdd} v(xdut.bl12)={vdd} v(xdut.bl13)={vdd} v(xdut.bl14)={vdd}
.ic v(xdut.bl15)={vdd} v(xdut.bln0)={vdd} v(xdut.bln1)={vdd} v(xdut.bln2)={vdd} v(xdut.bln3)={vdd} v(xdut.bln4)={vdd} v(xdut.bln5)={vdd} v(xdut.bln6)={vdd}
.ic v(xdut.bln7)={vdd} v(xdut.bln8)={vdd} v(xdut.bln9)={vdd} v(xdut.bln10)={vdd} v(xdut.bln11)={vdd} v(xdut.bln12)={vdd} v(xdut.bln13)={vdd} v(xdut.bln14)={vdd}
.ic v(xdut.bln15)={vdd} v(xdut.wln0)={vdd} v(xdut.wln1)={vdd} v(xdut.wln2)={vdd} v(xdut.wln3)={vdd} v(xdut.wln4)={vdd} v(xdut.wln5)={vdd} v(xdut.wln6)={vdd}
.ic v(xdut.wln7)={vdd} v(xdut.wln8)={vdd} v(xdut.wln9)={vdd} v(xdut.wln10)={vdd} v(xdut.wln11)={vdd} v(xdut.wln12)={vdd} v(xdut.wln13)={vdd} v(xdut.wln14)={vdd}
.ic v(xdut.wln15)={vdd}
.endif
.control
* the well's level (first pass: the bench's .save lines name nets of the second, so the
* first saves its own nodes; `delete all` drops those before the bench's own saves return)
save v(wlv) v(xwlv_g.n1) v(xwlv_g.n2) v(xwlv_g.n3) v(xwlv_g.n4) v(xwlv_g.n5) v(xwlv_g.n6) v(xwlv_g.n7) v(xwlv_g.n8) v(xwlv_g.n9) v(xwlv_g.n10) v(xwlv_g.n11) v(xwlv_g.n12) v(xwlv_g.n13) v(xwlv_g.n14) v(xwlv_g.n15) v(xwlv_g.n16) v(xwlv_g.n17) v(xwlv_g.n18) v(xwlv_g.n19) v(xwlv_g.p1) v(xwlv_g.p2) v(xwlv_g.p3) v(xwlv_g.x) v(xwlv_g.y) v(xwlv_g.yb) v(xwlv_g.en) v(xwlv_g.nd) v(xwlv_g.a1)
op
let vnw0 = v(wlv)
alterparam vnw0 = $&vnw0
let wb = v(xwlv_g.n1)
alterparam wb_n1 = $&wb
let wb = v(xwlv_g.n2)
alterparam wb_n2 = $&wb
let wb = v(xwlv_g.n3)
alterparam wb_n3 = $&wb
let wb = v(xwlv_g.n4)
alterparam wb_n4 = $&wb
let wb = v(xwlv_g.n5)
alterparam wb_n5 = $&wb
let wb = v(xwlv_g.n6)
alterparam wb_n6 = $&wb
let wb = v(xwlv_g.n7)
alterparam wb_n7 = $&wb
let wb = v(xwlv_g.n8)
alterparam wb_n8 = $&wb
let wb = v(xwlv_g.n9)
alterparam wb_n9 = $&wb
let wb = v(xwlv_g.n10)
alterparam wb_n10 = $&wb
let wb = v(xwlv_g.n11)
alterparam wb_n11 = $&wb
let wb = v(xwlv_g.n12)
alterparam wb_n12 = $&wb
let wb = v(xwlv_g.n13)
alterparam wb_n13 = $&wb
let wb = v(xwlv_g.n14)
alterparam wb_n14 = $&wb
let wb = v(xwlv_g.n15)
alterparam wb_n15 = $&wb
let wb = v(xwlv_g.n16)
alterparam wb_n16 = $&wb
let wb = v(xwlv_g.n17)
alterparam wb_n17 = $&wb
let wb = v(xwlv_g.n18)
alterparam wb_n18 = $&wb
let wb = v(xwlv_g.n19)
alterparam wb_n19 = $&wb
let wb = v(xwlv_g.p1)
alterparam wb_p1 = $&wb
let wb = v(xwlv_g.p2)
alterparam wb_p2 = $&wb
let wb = v(xwlv_g.p3)
alterparam wb_p3 = $&wb
let wb = v(xwlv_g.x)
alterparam wb_x = $&wb
let wb = v(xwlv_g.y)
alterparam wb_y = $&wb
let wb = v(xwlv_g.yb)
alterparam wb_yb = $&wb
let wb = v(xwlv_g.en)
alterparam wb_en = $&wb
let wb = v(xwlv_g.nd)
alterparam wb_nd = $&wb
let wb = v(xwlv_g.a1)
alterparam wb_a1 = $&wb
alterparam wellpass = 0
delete all
reset
setplot const
run
* no figure from a run that stopped short (its vectors would cover less time)
let ok = 1
if time[length(time) - 1] lt 59.999e-9
  echo "sim: the transient stopped early, no figure"
  let ok = 0
end
let half = v(vdda)[0] / 2

* read access, cycle 2's access phase (50-60 ns)
meas tran t_wl when v(xdut.wln15)=half fall=1 from=50n to=60n
meas tran t_q when v(q15)=half fall=1 from=50n to=60n
let t_access_ns = (t_q - t_wl) * 1e9

* supply current, VDDA + VDD, uA into the macro, over whole cycles
meas tran iw avg i(vdda) from=20n to=40n
meas tran ir avg i(vdda) from=40n to=60n
meas tran pw avg i(vddp) from=20n to=40n
meas tran pr avg i(vddp) from=40n to=60n
let i_w_ua = -(iw + pw) * 1e6
let i_r_ua = -(ir + pr) * 1e6
let i_avg_ua = (i_w_ua + i_r_ua) / 2

* checks 0.3 ns before the end: Q_b = 1 - b mod 2, and the cells of word 15 hold it; right bits
* and cells are counted, so that a check that cannot run counts as an error
let right = 0
foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran q_end_$b find v(q$b) at=59.7n
  meas tran ok_end_$b find v(ok_15_$b) at=59.7n
  let right = right + ((q_end_$b gt half) eq (1 - ($b % 2))) + (ok_end_$b gt 0)
end
let errors = 32 - right

if ok
  echo "t_access_ns = $&t_access_ns"
  echo "i_w_ua = $&i_w_ua"
  echo "i_r_ua = $&i_r_ua"
  echo "i_avg_ua = $&i_avg_ua"
  echo "errors = $&errors"
end
.endc
.end
