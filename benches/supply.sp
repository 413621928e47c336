supply: average supply current of the macro at 50 MHz, checkerboard writes and reads, by block class
* The whole macro, every one of the 256 cells as transistors with its drawn wire (spice/array.sp:
* the 11 drawn tiles extracted, the other 168 cells schematic with the tile's node wire), each
* block class on a supply of its own (spice/sram16x16_split.sp, the macro level with its VDD pins
* split, written by scripts/gen_supply.py). Bench drivers, the sense-enable setting and the
* output loads sit on vdrv and are not counted.
*
* Cycles of 20 ns (CLK high, the precharge, in the first half), words in counting order:
*   cycle 0     read word 15     start-up from uic, left out of every average
*   cycles 1-4  write words 0-3  the checkerboard, bit b of word w = (w + b) mod 2; every cell starts
*                                at the inverse, so each write flips all 16 cells of its word
*   cycles 5-8  read words 4-7   they hold the inverse checkerboard, so every Q flips at every read
* Why these cycles: as many writes as reads, in sweeps as the checkerboard bench runs them (a
* cycle's precharge returns the charge that the cycle before it swung, so a write after a write
* costs what it does in a sweep of writes). The address counts 15, 0, 1 .. 7, so that over the
* eight measured cycles A0 toggles 8 times, A1 4, A2 2 and A3 once: the checkerboard's rates
* (its 16-word count toggles A0 every cycle, A1 every second, A2 every fourth, A3 every eighth).
* Each D toggles at every write, each Q at every read, as in the checkerboard.
* Figures, currents in uA and positive into the macro, each the average over whole cycles:
*   i_<class>_w_ua, i_<class>_r_ua   each supply over the write cycles 1-4 and the read cycles 5-8
*   i_total_w_ua, i_total_r_ua       all supplies, the same windows
*   i_avg_ua                         (i_total_w_ua + i_total_r_ua) / 2, which with equal windows
*                                    is the plain mean over the 8 measured cycles
*   i_start_ua                       all supplies over the start-up cycle, for the record
*   i_cycle<k>_ua                    all supplies over cycle k (0-8), for the record
*   errors                           wrong output bits of the 4 reads (64) + cells of words 0-7
*                                    not holding what they should at the end (128)
* The first write's cycle returns the start-up read's bitline swing and the first read's cycle
* the last write's, so i_total_w_ua holds one read's restore in place of a write's and
* i_total_r_ua the other way round; i_avg_ua holds each once, as a long checkerboard would.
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
* supplies: one a block class; vdrv for the bench's own cells
Varray    vdd_array    0 {vdd}
Vctrl     vdd_ctrl     0 {vdd}
Vrowdec   vdd_rowdec   0 {vdd}
Vsedelay  vdd_sedelay  0 {vdd}
Vprecharge vdd_precharge 0 {vdd}
Vwdrv     vdd_wdrv     0 {vdd}
Vsenseamp vdd_senseamp 0 {vdd}
Vdrv      vdrv         0 {vdrv}

* stimulus: inputs change at CLK rise (each cycle's start), 100 ps edges, through kit buffers
Vclk_in clk_in 0 pulse({vdrv} 0 10n 0.1n 0.1n 9.9n 20n)
* address 15, 0, 1, 2, 3, 4, 5, 6, 7 in cycles 0-8
Va0_in a0_in 0 pulse({vdrv} 0 20n 0.1n 0.1n 19.9n 40n)
Va1_in a1_in 0 pulse({vdrv} 0 20n 0.1n 0.1n 39.9n 80n)
Va2_in a2_in 0 pwl(0 {vdrv} 20n {vdrv} 20.1n 0 100n 0 100.1n {vdrv})
Va3_in a3_in 0 pwl(0 {vdrv} 20n {vdrv} 20.1n 0)
* WE high in cycles 1-4
Vwe_in we_in 0 pwl(0 0 20n 0 20.1n {vdrv} 100n {vdrv} 100.1n 0)
* D of word w: even bits w mod 2, odd bits the inverse; held after the last write
Vde_in de_in 0 pwl(0 {vdrv} 20n {vdrv} 20.1n 0 40n 0 40.1n {vdrv} 60n {vdrv} 60.1n 0 80n 0 80.1n {vdrv})
Vdo_in do_in 0 pwl(0 0 20n 0 20.1n {vdrv} 40n {vdrv} 40.1n 0 60n 0 60.1n {vdrv} 80n {vdrv} 80.1n 0)
Xbclk clk clk_in vdrv 0 sg13g2_buf_2
Xba0 a0 a0_in vdrv 0 sg13g2_buf_2
Xba1 a1 a1_in vdrv 0 sg13g2_buf_2
Xba2 a2 a2_in vdrv 0 sg13g2_buf_2
Xba3 a3 a3_in vdrv 0 sg13g2_buf_2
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

* circuit: the split macro, the sense-enable setting of spice/ses.sp
.include spice/array.sp
.include spice/sram16x16_split.sp
.include spice/ses.sp
Xdut clk a0 a1 a2 a3 we d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 ses0 ses1 ses2 ses3
+ vdd_array vdd_ctrl vdd_rowdec vdd_sedelay vdd_precharge vdd_wdrv vdd_senseamp 0 sram16x16_split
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

* start: every cell at the inverse of the checkerboard (.ic); the checks ok_<word>_<bit> of words 0-7
.include benches/supply_cells.inc

* 9 cycles; steps up to 1 ns in the quiet phases
.tran 0.1n 180n 0 1n uic
.save i(varray) i(vctrl) i(vrowdec) i(vsedelay) i(vprecharge) i(vwdrv) i(vsenseamp) v(vdd_array)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)

* the well at its level, its supply and the lines that couple into it at VDD
.ic v(xdut.vnw)={vnw0}
.ic v(xdut.xwb.n1)={wb_n1} v(xdut.xwb.n2)={wb_n2} v(xdut.xwb.n3)={wb_n3} v(xdut.xwb.n4)={wb_n4} v(xdut.xwb.n5)={wb_n5} v(xdut.xwb.n6)={wb_n6}
.ic v(xdut.xwb.n7)={wb_n7} v(xdut.xwb.n8)={wb_n8} v(xdut.xwb.n9)={wb_n9} v(xdut.xwb.n10)={wb_n10} v(xdut.xwb.n11)={wb_n11} v(xdut.xwb.n12)={wb_n12}
.ic v(xdut.xwb.n13)={wb_n13} v(xdut.xwb.n14)={wb_n14} v(xdut.xwb.n15)={wb_n15} v(xdut.xwb.n16)={wb_n16} v(xdut.xwb.n17)={wb_n17} v(xdut.xwb.n18)={wb_n18}
.ic v(xdut.xwb.n19)={wb_n19} v(xdut.xwb.p1)={wb_p1} v(xdut.xwb.p2)={wb_p2} v(xdut.xwb.p3)={wb_p3} v(xdut.xwb.x)={wb_x} v(xdut.xwb.y)={wb_y}
.ic v(xdut.xwb.yb)={wb_yb} v(xdut.xwb.en)={wb_en} v(xdut.xwb.nd)={wb_nd} v(xdut.xwb.a1)={wb_a1}
.ic v(vdd_array)={vdd} v(xdut.bl0)={vdd} v(xdut.bl1)={vdd} v(xdut.bl2)={vdd} v(xdut.bl3)={vdd} v(xdut.bl4)={vdd} v(xdut.bl5)={vdd} v(xdut.bl6)={vdd}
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
set tplot = $curplot
* no figure from a run that stopped short (its vectors would cover less time)
if time[length(time) - 1] lt 179.999e-9
  echo "supply: the transient stopped early, no figure"
  set stopped
end

* checks on a uniform 100 ps grid (linearize makes a new plot), so that time t is sample t / 0.1n
linearize
if abs(time[1797] - 179.7e-9) gt 1e-12
  echo "supply: the time grid is not uniform, no figure"
  set stopped
end
let half = v(vdd_array)[0] / 2
* outputs: word w is read in cycle w + 1 and sampled 0.3 ns before it ends; Q_b = 1 - (w + b) mod 2.
* Right bits and cells are counted, so that a check that cannot run counts as an error.
let right_out = 0
foreach w 4 5 6 7
  let k = ($w + 2) * 200 - 3
  foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let right_out = right_out + ((v(q$b)[k] gt half) eq (1 - (($w + $b) % 2)))
  end
end
let err_out = 64 - right_out
* cells at the end: words 0-3 written, words 4-7 as they started (ok_<word>_<bit> > 0)
let right_cell = 0
foreach w 0 1 2 3 4 5 6 7
  foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let right_cell = right_cell + (ok_{$w}_{$b}[1797] gt 0)
  end
end
let err_cell = 128 - right_cell
set lplot = $curplot

* currents, back in the run's own plot: each supply's average over whole cycles, uA into the macro
setplot $tplot
let i_total_w_ua = 0
let i_total_r_ua = 0
let i_start_ua = 0
foreach s array ctrl rowdec sedelay precharge wdrv senseamp
  meas tran m0_$s avg i(v$s) from=0 to=20n
  meas tran mw_$s avg i(v$s) from=20n to=100n
  meas tran mr_$s avg i(v$s) from=100n to=180n
  let i_{$s}_w_ua = -mw_$s * 1e6
  let i_{$s}_r_ua = -mr_$s * 1e6
  let i_total_w_ua = i_total_w_ua + i_{$s}_w_ua
  let i_total_r_ua = i_total_r_ua + i_{$s}_r_ua
  let i_start_ua = i_start_ua - m0_$s * 1e6
end
let i_avg_ua = (i_total_w_ua + i_total_r_ua) / 2
* each cycle's total, for the record (the start-up, the turns and the steady cycles)
let i_all = -(i(varray) + i(vctrl) + i(vrowdec) + i(vsedelay) + i(vprecharge) + i(vwdrv) + i(vsenseamp))
foreach k 0 1 2 3 4 5 6 7 8
  let t0 = $k * 20e-9
  let t1 = t0 + 20e-9
  meas tran mc_$k avg i_all from=$&t0 to=$&t1
end
let err_out = {$lplot}.err_out
let err_cell = {$lplot}.err_cell
let errors = err_out + err_cell

let ok = 1
if $?stopped
  let ok = 0
end
if ok
  foreach s array ctrl rowdec sedelay precharge wdrv senseamp
    let x = i_{$s}_w_ua
    echo "i_{$s}_w_ua = $&x"
    let x = i_{$s}_r_ua
    echo "i_{$s}_r_ua = $&x"
  end
  echo "i_total_w_ua = $&i_total_w_ua"
  echo "i_total_r_ua = $&i_total_r_ua"
  echo "i_avg_ua = $&i_avg_ua"
  echo "i_start_ua = $&i_start_ua"
  foreach k 0 1 2 3 4 5 6 7 8
    let x = mc_$k * 1e6
    echo "i_cycle{$k}_ua = $&x"
  end
  echo "errors = $&errors"
  echo "errors_output = $&err_out"
  echo "errors_cells = $&err_cell"
end
.endc
.end
