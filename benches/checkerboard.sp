checkerboard: checkerboard and inverse written and read in all 16 words, 50 MHz
* 64 cycles of 20 ns: the checkerboard written into words 0-15 (cycles 0-15), read back (16-31),
* its inverse written (32-47) and read back (48-63). Bit b of word w is (w + b) mod 2; the
* inverse flips every bit. Every cell starts from .ic holding the inverse of its first write, so
* every first write flips it.
*
* The array is the specification's model (spice/array_crit.sp): its critical row 15 and column 15
* as the 11 drawn tiles, simulated extracted (88 cells that store: rows 14-15 of every column and
* columns 12-15 of every row), the other 168 positions as line loads that store nothing. Reads of
* those positions return no data, so the outputs judged are the tile cells' bits: words 14 and 15
* whole, bits 12-15 of words 0-13. `make checkerboard-full` runs this deck on spice/array.sp, all
* 256 positions storing, and judges every bit and cell (`let full = 1` below).
*
* errors = wrong output bits over the 32 reads (at the end of each read cycle, 0.3 ns before the
*          next clock edge, against VDDA / 2) + cells whose Q-QN or S1-S0 sign differs from the
*          written data at the end of each read sweep (0.3 ns before cycles 32 and 64)
* bits_checked, cells_checked: the output bits and cells so judged (176 and 176 here; 512 and 512
*          on all 256 positions). A value that can't be read counts as an error.
* i_vdda_ua, i_vdd_ua, i_avg_ua: average currents of VDDA (array), VDD (periphery) and both, over
*          the whole run; bench drivers and loads sit on vdrv and are not counted.
.option method=trap reltol=1e-4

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
* supplies
Vdda vdda 0 {vdd}
Vddp vddp 0 {vdd}
Vdrv vdrv 0 {vdrv}

* stimulus: ideal sources with 100 ps edges into kit buffers on vdrv (the host's drivers).
* CLK high (precharge) in the first half of each cycle; A, WE and D change at CLK rise.
Vclk_in clk_in 0 pulse({vdrv} 0 10n 0.1n 0.1n 9.9n 20n)
Xbclk clk clk_in vdrv 0 sg13g2_buf_2
* address: word = cycle mod 16, so A0 toggles every cycle, A1 every 2, A2 every 4, A3 every 8
Va0_in a0_in 0 pulse(0 {vdrv} 20n 0.1n 0.1n 19.9n 40n)
Xba0 a0 a0_in vdrv 0 sg13g2_buf_2
Va1_in a1_in 0 pulse(0 {vdrv} 40n 0.1n 0.1n 39.9n 80n)
Xba1 a1 a1_in vdrv 0 sg13g2_buf_2
Va2_in a2_in 0 pulse(0 {vdrv} 80n 0.1n 0.1n 79.9n 160n)
Xba2 a2 a2_in vdrv 0 sg13g2_buf_2
Va3_in a3_in 0 pulse(0 {vdrv} 160n 0.1n 0.1n 159.9n 320n)
Xba3 a3 a3_in vdrv 0 sg13g2_buf_2
* WE high in the write sweeps (cycles 0-15 and 32-47)
Vwe_in we_in 0 pulse({vdrv} 0 320n 0.1n 0.1n 319.9n 640n)
Xbwe we we_in vdrv 0 sg13g2_buf_2
* data: an even bit of word w is w mod 2 in the first write sweep and its inverse in the second;
* an odd bit the inverse of an even one. D holds its last written value through the reads.
Vdeven_in deven_in 0 pwl(0 0 20n 0 20.1n {vdrv} 40n {vdrv} 40.1n 0 60n 0 60.1n {vdrv} 80n {vdrv}
+ 80.1n 0 100n 0 100.1n {vdrv} 120n {vdrv} 120.1n 0 140n 0 140.1n {vdrv} 160n {vdrv} 160.1n 0
+ 180n 0 180.1n {vdrv} 200n {vdrv} 200.1n 0 220n 0 220.1n {vdrv} 240n {vdrv} 240.1n 0 260n 0
+ 260.1n {vdrv} 280n {vdrv} 280.1n 0 300n 0 300.1n {vdrv}
+ 660n {vdrv} 660.1n 0 680n 0 680.1n {vdrv} 700n {vdrv} 700.1n 0 720n 0 720.1n {vdrv} 740n {vdrv}
+ 740.1n 0 760n 0 760.1n {vdrv} 780n {vdrv} 780.1n 0 800n 0 800.1n {vdrv} 820n {vdrv} 820.1n 0
+ 840n 0 840.1n {vdrv} 860n {vdrv} 860.1n 0 880n 0 880.1n {vdrv} 900n {vdrv} 900.1n 0 920n 0
+ 920.1n {vdrv} 940n {vdrv} 940.1n 0)
Vdodd_in dodd_in 0 pwl(0 {vdrv} 20n {vdrv} 20.1n 0 40n 0 40.1n {vdrv} 60n {vdrv} 60.1n 0 80n 0
+ 80.1n {vdrv} 100n {vdrv} 100.1n 0 120n 0 120.1n {vdrv} 140n {vdrv} 140.1n 0 160n 0 160.1n {vdrv}
+ 180n {vdrv} 180.1n 0 200n 0 200.1n {vdrv} 220n {vdrv} 220.1n 0 240n 0 240.1n {vdrv} 260n {vdrv}
+ 260.1n 0 280n 0 280.1n {vdrv} 300n {vdrv} 300.1n 0
+ 660n 0 660.1n {vdrv} 680n {vdrv} 680.1n 0 700n 0 700.1n {vdrv} 720n {vdrv} 720.1n 0 740n 0
+ 740.1n {vdrv} 760n {vdrv} 760.1n 0 780n 0 780.1n {vdrv} 800n {vdrv} 800.1n 0 820n 0 820.1n {vdrv}
+ 840n {vdrv} 840.1n 0 860n 0 860.1n {vdrv} 880n {vdrv} 880.1n 0 900n 0 900.1n {vdrv} 920n {vdrv}
+ 920.1n 0 940n 0 940.1n {vdrv})
Xbd0 d0 deven_in vdrv 0 sg13g2_buf_2
Xbd1 d1 dodd_in vdrv 0 sg13g2_buf_2
Xbd2 d2 deven_in vdrv 0 sg13g2_buf_2
Xbd3 d3 dodd_in vdrv 0 sg13g2_buf_2
Xbd4 d4 deven_in vdrv 0 sg13g2_buf_2
Xbd5 d5 dodd_in vdrv 0 sg13g2_buf_2
Xbd6 d6 deven_in vdrv 0 sg13g2_buf_2
Xbd7 d7 dodd_in vdrv 0 sg13g2_buf_2
Xbd8 d8 deven_in vdrv 0 sg13g2_buf_2
Xbd9 d9 dodd_in vdrv 0 sg13g2_buf_2
Xbd10 d10 deven_in vdrv 0 sg13g2_buf_2
Xbd11 d11 dodd_in vdrv 0 sg13g2_buf_2
Xbd12 d12 deven_in vdrv 0 sg13g2_buf_2
Xbd13 d13 dodd_in vdrv 0 sg13g2_buf_2
Xbd14 d14 deven_in vdrv 0 sg13g2_buf_2
Xbd15 d15 dodd_in vdrv 0 sg13g2_buf_2

* circuit: the macro on the critical row and column, the sense-enable setting of spice/ses.sp
.include spice/array_crit.sp
.include spice/sram16x16.sp
.include spice/ses.sp
Xdut clk a0 a1 a2 a3 we d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 ses0 ses1 ses2 ses3 vdda vddp 0 sram16x16
Xses ses0 ses1 ses2 ses3 vdrv 0 ses_setting
* each Q drives a kit inverter input and 5 fF
Xld0 qb0 q0 vdrv 0 sg13g2_inv_1
Xld1 qb1 q1 vdrv 0 sg13g2_inv_1
Xld2 qb2 q2 vdrv 0 sg13g2_inv_1
Xld3 qb3 q3 vdrv 0 sg13g2_inv_1
Xld4 qb4 q4 vdrv 0 sg13g2_inv_1
Xld5 qb5 q5 vdrv 0 sg13g2_inv_1
Xld6 qb6 q6 vdrv 0 sg13g2_inv_1
Xld7 qb7 q7 vdrv 0 sg13g2_inv_1
Xld8 qb8 q8 vdrv 0 sg13g2_inv_1
Xld9 qb9 q9 vdrv 0 sg13g2_inv_1
Xld10 qb10 q10 vdrv 0 sg13g2_inv_1
Xld11 qb11 q11 vdrv 0 sg13g2_inv_1
Xld12 qb12 q12 vdrv 0 sg13g2_inv_1
Xld13 qb13 q13 vdrv 0 sg13g2_inv_1
Xld14 qb14 q14 vdrv 0 sg13g2_inv_1
Xld15 qb15 q15 vdrv 0 sg13g2_inv_1
Xcl0 q0 0 cparasitic c=5f
Xcl1 q1 0 cparasitic c=5f
Xcl2 q2 0 cparasitic c=5f
Xcl3 q3 0 cparasitic c=5f
Xcl4 q4 0 cparasitic c=5f
Xcl5 q5 0 cparasitic c=5f
Xcl6 q6 0 cparasitic c=5f
Xcl7 q7 0 cparasitic c=5f
Xcl8 q8 0 cparasitic c=5f
Xcl9 q9 0 cparasitic c=5f
Xcl10 q10 0 cparasitic c=5f
Xcl11 q11 0 cparasitic c=5f
Xcl12 q12 0 cparasitic c=5f
Xcl13 q13 0 cparasitic c=5f
Xcl14 q14 0 cparasitic c=5f
Xcl15 q15 0 cparasitic c=5f

* start: every cell holds the inverse of its first write, 1 where row + column is even. A tile's
* cells are named by their extracted nets (x<row in tile>_<column in tile>_q, scripts/gen_levels.py
* cell_net); every tile starts alike, as its first row and column are even.
.ic v(xdut.xarr.xtile_0_3.x0_0_q)={vdd} v(xdut.xarr.xtile_0_3.x0_0_qn)=0 v(xdut.xarr.xtile_0_3.x0_0_s1)={vdd} v(xdut.xarr.xtile_0_3.x0_0_s0)=0
.ic v(xdut.xarr.xtile_0_3.x0_1_q)=0 v(xdut.xarr.xtile_0_3.x0_1_qn)={vdd} v(xdut.xarr.xtile_0_3.x0_1_s1)=0 v(xdut.xarr.xtile_0_3.x0_1_s0)={vdd}
.ic v(xdut.xarr.xtile_0_3.x0_2_q)={vdd} v(xdut.xarr.xtile_0_3.x0_2_qn)=0 v(xdut.xarr.xtile_0_3.x0_2_s1)={vdd} v(xdut.xarr.xtile_0_3.x0_2_s0)=0
.ic v(xdut.xarr.xtile_0_3.x0_3_q)=0 v(xdut.xarr.xtile_0_3.x0_3_qn)={vdd} v(xdut.xarr.xtile_0_3.x0_3_s1)=0 v(xdut.xarr.xtile_0_3.x0_3_s0)={vdd}
.ic v(xdut.xarr.xtile_0_3.x1_0_q)=0 v(xdut.xarr.xtile_0_3.x1_0_qn)={vdd} v(xdut.xarr.xtile_0_3.x1_0_s1)=0 v(xdut.xarr.xtile_0_3.x1_0_s0)={vdd}
.ic v(xdut.xarr.xtile_0_3.x1_1_q)={vdd} v(xdut.xarr.xtile_0_3.x1_1_qn)=0 v(xdut.xarr.xtile_0_3.x1_1_s1)={vdd} v(xdut.xarr.xtile_0_3.x1_1_s0)=0
.ic v(xdut.xarr.xtile_0_3.x1_2_q)=0 v(xdut.xarr.xtile_0_3.x1_2_qn)={vdd} v(xdut.xarr.xtile_0_3.x1_2_s1)=0 v(xdut.xarr.xtile_0_3.x1_2_s0)={vdd}
.ic v(xdut.xarr.xtile_0_3.x1_3_q)={vdd} v(xdut.xarr.xtile_0_3.x1_3_qn)=0 v(xdut.xarr.xtile_0_3.x1_3_s1)={vdd} v(xdut.xarr.xtile_0_3.x1_3_s0)=0
.ic v(xdut.xarr.xtile_1_3.x0_0_q)={vdd} v(xdut.xarr.xtile_1_3.x0_0_qn)=0 v(xdut.xarr.xtile_1_3.x0_0_s1)={vdd} v(xdut.xarr.xtile_1_3.x0_0_s0)=0
.ic v(xdut.xarr.xtile_1_3.x0_1_q)=0 v(xdut.xarr.xtile_1_3.x0_1_qn)={vdd} v(xdut.xarr.xtile_1_3.x0_1_s1)=0 v(xdut.xarr.xtile_1_3.x0_1_s0)={vdd}
.ic v(xdut.xarr.xtile_1_3.x0_2_q)={vdd} v(xdut.xarr.xtile_1_3.x0_2_qn)=0 v(xdut.xarr.xtile_1_3.x0_2_s1)={vdd} v(xdut.xarr.xtile_1_3.x0_2_s0)=0
.ic v(xdut.xarr.xtile_1_3.x0_3_q)=0 v(xdut.xarr.xtile_1_3.x0_3_qn)={vdd} v(xdut.xarr.xtile_1_3.x0_3_s1)=0 v(xdut.xarr.xtile_1_3.x0_3_s0)={vdd}
.ic v(xdut.xarr.xtile_1_3.x1_0_q)=0 v(xdut.xarr.xtile_1_3.x1_0_qn)={vdd} v(xdut.xarr.xtile_1_3.x1_0_s1)=0 v(xdut.xarr.xtile_1_3.x1_0_s0)={vdd}
.ic v(xdut.xarr.xtile_1_3.x1_1_q)={vdd} v(xdut.xarr.xtile_1_3.x1_1_qn)=0 v(xdut.xarr.xtile_1_3.x1_1_s1)={vdd} v(xdut.xarr.xtile_1_3.x1_1_s0)=0
.ic v(xdut.xarr.xtile_1_3.x1_2_q)=0 v(xdut.xarr.xtile_1_3.x1_2_qn)={vdd} v(xdut.xarr.xtile_1_3.x1_2_s1)=0 v(xdut.xarr.xtile_1_3.x1_2_s0)={vdd}
.ic v(xdut.xarr.xtile_1_3.x1_3_q)={vdd} v(xdut.xarr.xtile_1_3.x1_3_qn)=0 v(xdut.xarr.xtile_1_3.x1_3_s1)={vdd} v(xdut.xarr.xtile_1_3.x1_3_s0)=0
.ic v(xdut.xarr.xtile_2_3.x0_0_q)={vdd} v(xdut.xarr.xtile_2_3.x0_0_qn)=0 v(xdut.xarr.xtile_2_3.x0_0_s1)={vdd} v(xdut.xarr.xtile_2_3.x0_0_s0)=0
.ic v(xdut.xarr.xtile_2_3.x0_1_q)=0 v(xdut.xarr.xtile_2_3.x0_1_qn)={vdd} v(xdut.xarr.xtile_2_3.x0_1_s1)=0 v(xdut.xarr.xtile_2_3.x0_1_s0)={vdd}
.ic v(xdut.xarr.xtile_2_3.x0_2_q)={vdd} v(xdut.xarr.xtile_2_3.x0_2_qn)=0 v(xdut.xarr.xtile_2_3.x0_2_s1)={vdd} v(xdut.xarr.xtile_2_3.x0_2_s0)=0
.ic v(xdut.xarr.xtile_2_3.x0_3_q)=0 v(xdut.xarr.xtile_2_3.x0_3_qn)={vdd} v(xdut.xarr.xtile_2_3.x0_3_s1)=0 v(xdut.xarr.xtile_2_3.x0_3_s0)={vdd}
.ic v(xdut.xarr.xtile_2_3.x1_0_q)=0 v(xdut.xarr.xtile_2_3.x1_0_qn)={vdd} v(xdut.xarr.xtile_2_3.x1_0_s1)=0 v(xdut.xarr.xtile_2_3.x1_0_s0)={vdd}
.ic v(xdut.xarr.xtile_2_3.x1_1_q)={vdd} v(xdut.xarr.xtile_2_3.x1_1_qn)=0 v(xdut.xarr.xtile_2_3.x1_1_s1)={vdd} v(xdut.xarr.xtile_2_3.x1_1_s0)=0
.ic v(xdut.xarr.xtile_2_3.x1_2_q)=0 v(xdut.xarr.xtile_2_3.x1_2_qn)={vdd} v(xdut.xarr.xtile_2_3.x1_2_s1)=0 v(xdut.xarr.xtile_2_3.x1_2_s0)={vdd}
.ic v(xdut.xarr.xtile_2_3.x1_3_q)={vdd} v(xdut.xarr.xtile_2_3.x1_3_qn)=0 v(xdut.xarr.xtile_2_3.x1_3_s1)={vdd} v(xdut.xarr.xtile_2_3.x1_3_s0)=0
.ic v(xdut.xarr.xtile_3_3.x0_0_q)={vdd} v(xdut.xarr.xtile_3_3.x0_0_qn)=0 v(xdut.xarr.xtile_3_3.x0_0_s1)={vdd} v(xdut.xarr.xtile_3_3.x0_0_s0)=0
.ic v(xdut.xarr.xtile_3_3.x0_1_q)=0 v(xdut.xarr.xtile_3_3.x0_1_qn)={vdd} v(xdut.xarr.xtile_3_3.x0_1_s1)=0 v(xdut.xarr.xtile_3_3.x0_1_s0)={vdd}
.ic v(xdut.xarr.xtile_3_3.x0_2_q)={vdd} v(xdut.xarr.xtile_3_3.x0_2_qn)=0 v(xdut.xarr.xtile_3_3.x0_2_s1)={vdd} v(xdut.xarr.xtile_3_3.x0_2_s0)=0
.ic v(xdut.xarr.xtile_3_3.x0_3_q)=0 v(xdut.xarr.xtile_3_3.x0_3_qn)={vdd} v(xdut.xarr.xtile_3_3.x0_3_s1)=0 v(xdut.xarr.xtile_3_3.x0_3_s0)={vdd}
.ic v(xdut.xarr.xtile_3_3.x1_0_q)=0 v(xdut.xarr.xtile_3_3.x1_0_qn)={vdd} v(xdut.xarr.xtile_3_3.x1_0_s1)=0 v(xdut.xarr.xtile_3_3.x1_0_s0)={vdd}
.ic v(xdut.xarr.xtile_3_3.x1_1_q)={vdd} v(xdut.xarr.xtile_3_3.x1_1_qn)=0 v(xdut.xarr.xtile_3_3.x1_1_s1)={vdd} v(xdut.xarr.xtile_3_3.x1_1_s0)=0
.ic v(xdut.xarr.xtile_3_3.x1_2_q)=0 v(xdut.xarr.xtile_3_3.x1_2_qn)={vdd} v(xdut.xarr.xtile_3_3.x1_2_s1)=0 v(xdut.xarr.xtile_3_3.x1_2_s0)={vdd}
.ic v(xdut.xarr.xtile_3_3.x1_3_q)={vdd} v(xdut.xarr.xtile_3_3.x1_3_qn)=0 v(xdut.xarr.xtile_3_3.x1_3_s1)={vdd} v(xdut.xarr.xtile_3_3.x1_3_s0)=0
.ic v(xdut.xarr.xtile_4_3.x0_0_q)={vdd} v(xdut.xarr.xtile_4_3.x0_0_qn)=0 v(xdut.xarr.xtile_4_3.x0_0_s1)={vdd} v(xdut.xarr.xtile_4_3.x0_0_s0)=0
.ic v(xdut.xarr.xtile_4_3.x0_1_q)=0 v(xdut.xarr.xtile_4_3.x0_1_qn)={vdd} v(xdut.xarr.xtile_4_3.x0_1_s1)=0 v(xdut.xarr.xtile_4_3.x0_1_s0)={vdd}
.ic v(xdut.xarr.xtile_4_3.x0_2_q)={vdd} v(xdut.xarr.xtile_4_3.x0_2_qn)=0 v(xdut.xarr.xtile_4_3.x0_2_s1)={vdd} v(xdut.xarr.xtile_4_3.x0_2_s0)=0
.ic v(xdut.xarr.xtile_4_3.x0_3_q)=0 v(xdut.xarr.xtile_4_3.x0_3_qn)={vdd} v(xdut.xarr.xtile_4_3.x0_3_s1)=0 v(xdut.xarr.xtile_4_3.x0_3_s0)={vdd}
.ic v(xdut.xarr.xtile_4_3.x1_0_q)=0 v(xdut.xarr.xtile_4_3.x1_0_qn)={vdd} v(xdut.xarr.xtile_4_3.x1_0_s1)=0 v(xdut.xarr.xtile_4_3.x1_0_s0)={vdd}
.ic v(xdut.xarr.xtile_4_3.x1_1_q)={vdd} v(xdut.xarr.xtile_4_3.x1_1_qn)=0 v(xdut.xarr.xtile_4_3.x1_1_s1)={vdd} v(xdut.xarr.xtile_4_3.x1_1_s0)=0
.ic v(xdut.xarr.xtile_4_3.x1_2_q)=0 v(xdut.xarr.xtile_4_3.x1_2_qn)={vdd} v(xdut.xarr.xtile_4_3.x1_2_s1)=0 v(xdut.xarr.xtile_4_3.x1_2_s0)={vdd}
.ic v(xdut.xarr.xtile_4_3.x1_3_q)={vdd} v(xdut.xarr.xtile_4_3.x1_3_qn)=0 v(xdut.xarr.xtile_4_3.x1_3_s1)={vdd} v(xdut.xarr.xtile_4_3.x1_3_s0)=0
.ic v(xdut.xarr.xtile_5_3.x0_0_q)={vdd} v(xdut.xarr.xtile_5_3.x0_0_qn)=0 v(xdut.xarr.xtile_5_3.x0_0_s1)={vdd} v(xdut.xarr.xtile_5_3.x0_0_s0)=0
.ic v(xdut.xarr.xtile_5_3.x0_1_q)=0 v(xdut.xarr.xtile_5_3.x0_1_qn)={vdd} v(xdut.xarr.xtile_5_3.x0_1_s1)=0 v(xdut.xarr.xtile_5_3.x0_1_s0)={vdd}
.ic v(xdut.xarr.xtile_5_3.x0_2_q)={vdd} v(xdut.xarr.xtile_5_3.x0_2_qn)=0 v(xdut.xarr.xtile_5_3.x0_2_s1)={vdd} v(xdut.xarr.xtile_5_3.x0_2_s0)=0
.ic v(xdut.xarr.xtile_5_3.x0_3_q)=0 v(xdut.xarr.xtile_5_3.x0_3_qn)={vdd} v(xdut.xarr.xtile_5_3.x0_3_s1)=0 v(xdut.xarr.xtile_5_3.x0_3_s0)={vdd}
.ic v(xdut.xarr.xtile_5_3.x1_0_q)=0 v(xdut.xarr.xtile_5_3.x1_0_qn)={vdd} v(xdut.xarr.xtile_5_3.x1_0_s1)=0 v(xdut.xarr.xtile_5_3.x1_0_s0)={vdd}
.ic v(xdut.xarr.xtile_5_3.x1_1_q)={vdd} v(xdut.xarr.xtile_5_3.x1_1_qn)=0 v(xdut.xarr.xtile_5_3.x1_1_s1)={vdd} v(xdut.xarr.xtile_5_3.x1_1_s0)=0
.ic v(xdut.xarr.xtile_5_3.x1_2_q)=0 v(xdut.xarr.xtile_5_3.x1_2_qn)={vdd} v(xdut.xarr.xtile_5_3.x1_2_s1)=0 v(xdut.xarr.xtile_5_3.x1_2_s0)={vdd}
.ic v(xdut.xarr.xtile_5_3.x1_3_q)={vdd} v(xdut.xarr.xtile_5_3.x1_3_qn)=0 v(xdut.xarr.xtile_5_3.x1_3_s1)={vdd} v(xdut.xarr.xtile_5_3.x1_3_s0)=0
.ic v(xdut.xarr.xtile_6_3.x0_0_q)={vdd} v(xdut.xarr.xtile_6_3.x0_0_qn)=0 v(xdut.xarr.xtile_6_3.x0_0_s1)={vdd} v(xdut.xarr.xtile_6_3.x0_0_s0)=0
.ic v(xdut.xarr.xtile_6_3.x0_1_q)=0 v(xdut.xarr.xtile_6_3.x0_1_qn)={vdd} v(xdut.xarr.xtile_6_3.x0_1_s1)=0 v(xdut.xarr.xtile_6_3.x0_1_s0)={vdd}
.ic v(xdut.xarr.xtile_6_3.x0_2_q)={vdd} v(xdut.xarr.xtile_6_3.x0_2_qn)=0 v(xdut.xarr.xtile_6_3.x0_2_s1)={vdd} v(xdut.xarr.xtile_6_3.x0_2_s0)=0
.ic v(xdut.xarr.xtile_6_3.x0_3_q)=0 v(xdut.xarr.xtile_6_3.x0_3_qn)={vdd} v(xdut.xarr.xtile_6_3.x0_3_s1)=0 v(xdut.xarr.xtile_6_3.x0_3_s0)={vdd}
.ic v(xdut.xarr.xtile_6_3.x1_0_q)=0 v(xdut.xarr.xtile_6_3.x1_0_qn)={vdd} v(xdut.xarr.xtile_6_3.x1_0_s1)=0 v(xdut.xarr.xtile_6_3.x1_0_s0)={vdd}
.ic v(xdut.xarr.xtile_6_3.x1_1_q)={vdd} v(xdut.xarr.xtile_6_3.x1_1_qn)=0 v(xdut.xarr.xtile_6_3.x1_1_s1)={vdd} v(xdut.xarr.xtile_6_3.x1_1_s0)=0
.ic v(xdut.xarr.xtile_6_3.x1_2_q)=0 v(xdut.xarr.xtile_6_3.x1_2_qn)={vdd} v(xdut.xarr.xtile_6_3.x1_2_s1)=0 v(xdut.xarr.xtile_6_3.x1_2_s0)={vdd}
.ic v(xdut.xarr.xtile_6_3.x1_3_q)={vdd} v(xdut.xarr.xtile_6_3.x1_3_qn)=0 v(xdut.xarr.xtile_6_3.x1_3_s1)={vdd} v(xdut.xarr.xtile_6_3.x1_3_s0)=0
.ic v(xdut.xarr.xtile_7_0.x0_0_q)={vdd} v(xdut.xarr.xtile_7_0.x0_0_qn)=0 v(xdut.xarr.xtile_7_0.x0_0_s1)={vdd} v(xdut.xarr.xtile_7_0.x0_0_s0)=0
.ic v(xdut.xarr.xtile_7_0.x0_1_q)=0 v(xdut.xarr.xtile_7_0.x0_1_qn)={vdd} v(xdut.xarr.xtile_7_0.x0_1_s1)=0 v(xdut.xarr.xtile_7_0.x0_1_s0)={vdd}
.ic v(xdut.xarr.xtile_7_0.x0_2_q)={vdd} v(xdut.xarr.xtile_7_0.x0_2_qn)=0 v(xdut.xarr.xtile_7_0.x0_2_s1)={vdd} v(xdut.xarr.xtile_7_0.x0_2_s0)=0
.ic v(xdut.xarr.xtile_7_0.x0_3_q)=0 v(xdut.xarr.xtile_7_0.x0_3_qn)={vdd} v(xdut.xarr.xtile_7_0.x0_3_s1)=0 v(xdut.xarr.xtile_7_0.x0_3_s0)={vdd}
.ic v(xdut.xarr.xtile_7_1.x0_0_q)={vdd} v(xdut.xarr.xtile_7_1.x0_0_qn)=0 v(xdut.xarr.xtile_7_1.x0_0_s1)={vdd} v(xdut.xarr.xtile_7_1.x0_0_s0)=0
.ic v(xdut.xarr.xtile_7_1.x0_1_q)=0 v(xdut.xarr.xtile_7_1.x0_1_qn)={vdd} v(xdut.xarr.xtile_7_1.x0_1_s1)=0 v(xdut.xarr.xtile_7_1.x0_1_s0)={vdd}
.ic v(xdut.xarr.xtile_7_1.x0_2_q)={vdd} v(xdut.xarr.xtile_7_1.x0_2_qn)=0 v(xdut.xarr.xtile_7_1.x0_2_s1)={vdd} v(xdut.xarr.xtile_7_1.x0_2_s0)=0
.ic v(xdut.xarr.xtile_7_1.x0_3_q)=0 v(xdut.xarr.xtile_7_1.x0_3_qn)={vdd} v(xdut.xarr.xtile_7_1.x0_3_s1)=0 v(xdut.xarr.xtile_7_1.x0_3_s0)={vdd}
.ic v(xdut.xarr.xtile_7_2.x0_0_q)={vdd} v(xdut.xarr.xtile_7_2.x0_0_qn)=0 v(xdut.xarr.xtile_7_2.x0_0_s1)={vdd} v(xdut.xarr.xtile_7_2.x0_0_s0)=0
.ic v(xdut.xarr.xtile_7_2.x0_1_q)=0 v(xdut.xarr.xtile_7_2.x0_1_qn)={vdd} v(xdut.xarr.xtile_7_2.x0_1_s1)=0 v(xdut.xarr.xtile_7_2.x0_1_s0)={vdd}
.ic v(xdut.xarr.xtile_7_2.x0_2_q)={vdd} v(xdut.xarr.xtile_7_2.x0_2_qn)=0 v(xdut.xarr.xtile_7_2.x0_2_s1)={vdd} v(xdut.xarr.xtile_7_2.x0_2_s0)=0
.ic v(xdut.xarr.xtile_7_2.x0_3_q)=0 v(xdut.xarr.xtile_7_2.x0_3_qn)={vdd} v(xdut.xarr.xtile_7_2.x0_3_s1)=0 v(xdut.xarr.xtile_7_2.x0_3_s0)={vdd}
.ic v(xdut.xarr.xtile_7_3.x0_0_q)={vdd} v(xdut.xarr.xtile_7_3.x0_0_qn)=0 v(xdut.xarr.xtile_7_3.x0_0_s1)={vdd} v(xdut.xarr.xtile_7_3.x0_0_s0)=0
.ic v(xdut.xarr.xtile_7_3.x0_1_q)=0 v(xdut.xarr.xtile_7_3.x0_1_qn)={vdd} v(xdut.xarr.xtile_7_3.x0_1_s1)=0 v(xdut.xarr.xtile_7_3.x0_1_s0)={vdd}
.ic v(xdut.xarr.xtile_7_3.x0_2_q)={vdd} v(xdut.xarr.xtile_7_3.x0_2_qn)=0 v(xdut.xarr.xtile_7_3.x0_2_s1)={vdd} v(xdut.xarr.xtile_7_3.x0_2_s0)=0
.ic v(xdut.xarr.xtile_7_3.x0_3_q)=0 v(xdut.xarr.xtile_7_3.x0_3_qn)={vdd} v(xdut.xarr.xtile_7_3.x0_3_s1)=0 v(xdut.xarr.xtile_7_3.x0_3_s0)={vdd}
.ic v(xdut.xarr.xtile_7_0.x1_0_q)=0 v(xdut.xarr.xtile_7_0.x1_0_qn)={vdd} v(xdut.xarr.xtile_7_0.x1_0_s1)=0 v(xdut.xarr.xtile_7_0.x1_0_s0)={vdd}
.ic v(xdut.xarr.xtile_7_0.x1_1_q)={vdd} v(xdut.xarr.xtile_7_0.x1_1_qn)=0 v(xdut.xarr.xtile_7_0.x1_1_s1)={vdd} v(xdut.xarr.xtile_7_0.x1_1_s0)=0
.ic v(xdut.xarr.xtile_7_0.x1_2_q)=0 v(xdut.xarr.xtile_7_0.x1_2_qn)={vdd} v(xdut.xarr.xtile_7_0.x1_2_s1)=0 v(xdut.xarr.xtile_7_0.x1_2_s0)={vdd}
.ic v(xdut.xarr.xtile_7_0.x1_3_q)={vdd} v(xdut.xarr.xtile_7_0.x1_3_qn)=0 v(xdut.xarr.xtile_7_0.x1_3_s1)={vdd} v(xdut.xarr.xtile_7_0.x1_3_s0)=0
.ic v(xdut.xarr.xtile_7_1.x1_0_q)=0 v(xdut.xarr.xtile_7_1.x1_0_qn)={vdd} v(xdut.xarr.xtile_7_1.x1_0_s1)=0 v(xdut.xarr.xtile_7_1.x1_0_s0)={vdd}
.ic v(xdut.xarr.xtile_7_1.x1_1_q)={vdd} v(xdut.xarr.xtile_7_1.x1_1_qn)=0 v(xdut.xarr.xtile_7_1.x1_1_s1)={vdd} v(xdut.xarr.xtile_7_1.x1_1_s0)=0
.ic v(xdut.xarr.xtile_7_1.x1_2_q)=0 v(xdut.xarr.xtile_7_1.x1_2_qn)={vdd} v(xdut.xarr.xtile_7_1.x1_2_s1)=0 v(xdut.xarr.xtile_7_1.x1_2_s0)={vdd}
.ic v(xdut.xarr.xtile_7_1.x1_3_q)={vdd} v(xdut.xarr.xtile_7_1.x1_3_qn)=0 v(xdut.xarr.xtile_7_1.x1_3_s1)={vdd} v(xdut.xarr.xtile_7_1.x1_3_s0)=0
.ic v(xdut.xarr.xtile_7_2.x1_0_q)=0 v(xdut.xarr.xtile_7_2.x1_0_qn)={vdd} v(xdut.xarr.xtile_7_2.x1_0_s1)=0 v(xdut.xarr.xtile_7_2.x1_0_s0)={vdd}
.ic v(xdut.xarr.xtile_7_2.x1_1_q)={vdd} v(xdut.xarr.xtile_7_2.x1_1_qn)=0 v(xdut.xarr.xtile_7_2.x1_1_s1)={vdd} v(xdut.xarr.xtile_7_2.x1_1_s0)=0
.ic v(xdut.xarr.xtile_7_2.x1_2_q)=0 v(xdut.xarr.xtile_7_2.x1_2_qn)={vdd} v(xdut.xarr.xtile_7_2.x1_2_s1)=0 v(xdut.xarr.xtile_7_2.x1_2_s0)={vdd}
.ic v(xdut.xarr.xtile_7_2.x1_3_q)={vdd} v(xdut.xarr.xtile_7_2.x1_3_qn)=0 v(xdut.xarr.xtile_7_2.x1_3_s1)={vdd} v(xdut.xarr.xtile_7_2.x1_3_s0)=0
.ic v(xdut.xarr.xtile_7_3.x1_0_q)=0 v(xdut.xarr.xtile_7_3.x1_0_qn)={vdd} v(xdut.xarr.xtile_7_3.x1_0_s1)=0 v(xdut.xarr.xtile_7_3.x1_0_s0)={vdd}
.ic v(xdut.xarr.xtile_7_3.x1_1_q)={vdd} v(xdut.xarr.xtile_7_3.x1_1_qn)=0 v(xdut.xarr.xtile_7_3.x1_1_s1)={vdd} v(xdut.xarr.xtile_7_3.x1_1_s0)=0
.ic v(xdut.xarr.xtile_7_3.x1_2_q)=0 v(xdut.xarr.xtile_7_3.x1_2_qn)={vdd} v(xdut.xarr.xtile_7_3.x1_2_s1)=0 v(xdut.xarr.xtile_7_3.x1_2_s0)={vdd}
.ic v(xdut.xarr.xtile_7_3.x1_3_q)={vdd} v(xdut.xarr.xtile_7_3.x1_3_qn)=0 v(xdut.xarr.xtile_7_3.x1_3_s1)={vdd} v(xdut.xarr.xtile_7_3.x1_3_s0)=0

.tran 0.1n 1280n 0 1n uic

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
* 1 on spice/array.sp (all 256 positions store), 0 on spice/array_crit.sp (the tiles alone)
let full = 0
* saved: the outputs, the supplies, and Q, QN, S0, S1 of every cell that stores
save v(vdda) i(vdda) i(vddp)
foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save v(q$b)
end
let r = 0
while r < 16
  let c = 0
  while c < 16
    let tr = floor(r / 2)
    let tc = floor(c / 4)
    let i = r - 2 * tr
    let j = c - 4 * tc
    if (c ge 12) or (r ge 14)
      set cell = xdut.xarr.xtile_{$&tr}_{$&tc}.x{$&i}_{$&j}_
      save v({$cell}q) v({$cell}qn) v({$cell}s0) v({$cell}s1)
    else
      if full
        set cell = xdut.xarr.xc_{$&r}_{$&c}.
        save v({$cell}q) v({$cell}qn) v({$cell}s0) v({$cell}s1)
      end
    end
    let c = c + 1
  end
  let r = r + 1
end
run

* a run that stopped early gives no figure
let ok = 1
let tlast = time[length(time) - 1]
if tlast lt 1279.999e-9
  echo "checkerboard: the transient stopped early, no figure"
  let ok = 0
end
meas tran ia avg i(vdda) from=0 to=1280n
meas tran ip avg i(vddp) from=0 to=1280n
let i_vdda_ua = -ia * 1e6
let i_vdd_ua = -ip * 1e6
let i_avg_ua = i_vdda_ua + i_vdd_ua

* the checks: the sample at (or just after) each check time; a value that can't be read keeps the
* wrong level set before it, and counts as an error
let half = v(vdda)[0] / 2
let n = length(time)
let errors_output = 0
let errors_cells = 0
let bits_checked = 0
let cells_checked = 0
foreach sweep 0 1
  * outputs: each read cycle k of the sweep, word w = k mod 16, 0.3 ns before the next cycle
  let w = 0
  while w < 16
    let k = 16 + 32 * $sweep + w
    let ix = floor(n - n * mean(time ge (20 * k + 19.7) * 1e-9) + 0.5)
    foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      if full or (w ge 14) or ($b ge 12)
        let want = w + $b + $sweep - 2 * floor((w + $b + $sweep) / 2)
        let qv = 2 * half * (1 - want)
        let qv = v(q$b)[ix]
        if (want and (qv lt half)) or ((not want) and (qv gt half))
          let errors_output = errors_output + 1
        end
        let bits_checked = bits_checked + 1
      end
    end
    let w = w + 1
  end
  * cells: every cell that stores, 0.3 ns before the cycle after the sweep's last read
  let ix = floor(n - n * mean(time ge (640 * (1 + $sweep) - 0.3) * 1e-9) + 0.5)
  let r = 0
  while r < 16
    let c = 0
    while c < 16
      let tr = floor(r / 2)
      let tc = floor(c / 4)
      let i = r - 2 * tr
      let j = c - 4 * tc
      let sign = 2 * (r + c + $sweep - 2 * floor((r + c + $sweep) / 2)) - 1
      let check = 0
      if (c ge 12) or (r ge 14)
        set cell = xdut.xarr.xtile_{$&tr}_{$&tc}.x{$&i}_{$&j}_
        let check = 1
      else
        if full
          set cell = xdut.xarr.xc_{$&r}_{$&c}.
          let check = 1
        end
      end
      if check
        let dq = -sign
        let ds = -sign
        let dq = v({$cell}q)[ix] - v({$cell}qn)[ix]
        let ds = v({$cell}s1)[ix] - v({$cell}s0)[ix]
        if (dq * sign le 0) or (ds * sign le 0)
          let errors_cells = errors_cells + 1
        end
        let cells_checked = cells_checked + 1
      end
      let c = c + 1
    end
    let r = r + 1
  end
end
let errors = errors_output + errors_cells
if ok
  echo "errors = $&errors"
  echo "errors_output = $&errors_output"
  echo "errors_cells = $&errors_cells"
  echo "bits_checked = $&bits_checked"
  echo "cells_checked = $&cells_checked"
  echo "i_avg_ua = $&i_avg_ua"
  echo "i_vdda_ua = $&i_vdda_ua"
  echo "i_vdd_ua = $&i_vdd_ua"
end
.endc
.end
