* sa: block bench of the sense amplifier (senseamp)
* One transient of 47 reads, 10 ns each. In each read the bitline sources step to the read's
* levels at the read's start (the line that falls is VDD - split, the other stays at VDD; split > 0
* means V(BL) > V(BLN), Q must be 1), then SE is high from 7 to 9 ns.
* Each bitline is 15 fF (cells, wire, precharge, write driver) fed from its level through 50 kOhm
* (1 ns: settled to 0.1 mV before SE; during the 0.1-0.3 ns a decision takes the line is
* as good as floating, so the kickback shows at about its floating size).
* SE comes through a kit buffer (sg13g2_buf_2) on vdrv; Q drives a kit inverter input and 5 fF.
* Reads:
*   read  0 at     0 ns: split +100 mV (p)
*   read  1 at    10 ns: split -100 mV (n)
*   read  2 at    20 ns: split -100 mV (hold)
*   read  3 at    30 ns: split +100 mV (tog)
*   read  4 at    40 ns: split  +50 mV (st)
*   read  5 at    50 ns: split  -50 mV (st)
*   read  6 at    60 ns: split  +20 mV (st)
*   read  7 at    70 ns: split  -20 mV (st)
*   read  8 at    80 ns: split  +10 mV (st)
*   read  9 at    90 ns: split  -10 mV (st)
*   read 10 at   100 ns: split   +5 mV (st)
*   read 11 at   110 ns: split   -5 mV (st)
*   read 12 at   120 ns: split   +2 mV (st)
*   read 13 at   130 ns: split   -2 mV (st)
*   read 14 at   140 ns: split   +1 mV (st)
*   read 15 at   150 ns: split   -1 mV (st)
*   read 16 at   160 ns: split  -30 mV (sw)
*   read 17 at   170 ns: split  -28 mV (sw)
*   read 18 at   180 ns: split  -26 mV (sw)
*   read 19 at   190 ns: split  -24 mV (sw)
*   read 20 at   200 ns: split  -22 mV (sw)
*   read 21 at   210 ns: split  -20 mV (sw)
*   read 22 at   220 ns: split  -18 mV (sw)
*   read 23 at   230 ns: split  -16 mV (sw)
*   read 24 at   240 ns: split  -14 mV (sw)
*   read 25 at   250 ns: split  -12 mV (sw)
*   read 26 at   260 ns: split  -10 mV (sw)
*   read 27 at   270 ns: split   -8 mV (sw)
*   read 28 at   280 ns: split   -6 mV (sw)
*   read 29 at   290 ns: split   -4 mV (sw)
*   read 30 at   300 ns: split   -2 mV (sw)
*   read 31 at   310 ns: split   +0 mV (sw)
*   read 32 at   320 ns: split   +2 mV (sw)
*   read 33 at   330 ns: split   +4 mV (sw)
*   read 34 at   340 ns: split   +6 mV (sw)
*   read 35 at   350 ns: split   +8 mV (sw)
*   read 36 at   360 ns: split  +10 mV (sw)
*   read 37 at   370 ns: split  +12 mV (sw)
*   read 38 at   380 ns: split  +14 mV (sw)
*   read 39 at   390 ns: split  +16 mV (sw)
*   read 40 at   400 ns: split  +18 mV (sw)
*   read 41 at   410 ns: split  +20 mV (sw)
*   read 42 at   420 ns: split  +22 mV (sw)
*   read 43 at   430 ns: split  +24 mV (sw)
*   read 44 at   440 ns: split  +26 mV (sw)
*   read 45 at   450 ns: split  +28 mV (sw)
*   read 46 at   460 ns: split  +30 mV (sw)
* Prints: t_res_p_ns / t_res_n_ns (SE 50 % to Q 50 %, +100 / -100 mV), err_100 (wrong reads at
* 100 mV), q_read_fc (charge from VDD in a read whose Q changes), q_hold_fc (a read whose Q stays),
* kick_mv (largest excursion of a bitline while SE is high, 100 mV reads), kick_diff_mv (the same for
* BL - BLN), min_split_mv (smallest split of the +-50..1 mV staircase above which every read is right),
* err_20 (wrong reads at +-20 mV), vos_mv (offset from the -30..+30 mV sweep in 2 mV steps: the
* split at which Q turns from 0 to 1, +-1 mV), sweep_nonmono (sweep reads that disagree with one
* step at vos_mv).
.option method=gear reltol=1e-4
.csparam vddc={vdd}
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdrv}

* bitline levels, stepped at each read's start with 100 ps edges
Vbl bls 0 pwl(
+ 0n {vdd} 10n {vdd} 10.1n {vdd-0.1} 20n {vdd-0.1}
+ 20.1n {vdd-0.1} 30n {vdd-0.1} 30.1n {vdd} 40n {vdd}
+ 40.1n {vdd} 50n {vdd} 50.1n {vdd-0.05} 60n {vdd-0.05}
+ 60.1n {vdd} 70n {vdd} 70.1n {vdd-0.02} 80n {vdd-0.02}
+ 80.1n {vdd} 90n {vdd} 90.1n {vdd-0.01} 100n {vdd-0.01}
+ 100.1n {vdd} 110n {vdd} 110.1n {vdd-0.005} 120n {vdd-0.005}
+ 120.1n {vdd} 130n {vdd} 130.1n {vdd-0.002} 140n {vdd-0.002}
+ 140.1n {vdd} 150n {vdd} 150.1n {vdd-0.001} 160n {vdd-0.001}
+ 160.1n {vdd-0.03} 170n {vdd-0.03} 170.1n {vdd-0.028} 180n {vdd-0.028}
+ 180.1n {vdd-0.026} 190n {vdd-0.026} 190.1n {vdd-0.024} 200n {vdd-0.024}
+ 200.1n {vdd-0.022} 210n {vdd-0.022} 210.1n {vdd-0.02} 220n {vdd-0.02}
+ 220.1n {vdd-0.018} 230n {vdd-0.018} 230.1n {vdd-0.016} 240n {vdd-0.016}
+ 240.1n {vdd-0.014} 250n {vdd-0.014} 250.1n {vdd-0.012} 260n {vdd-0.012}
+ 260.1n {vdd-0.01} 270n {vdd-0.01} 270.1n {vdd-0.008} 280n {vdd-0.008}
+ 280.1n {vdd-0.006} 290n {vdd-0.006} 290.1n {vdd-0.004} 300n {vdd-0.004}
+ 300.1n {vdd-0.002} 310n {vdd-0.002} 310.1n {vdd} 320n {vdd}
+ 320.1n {vdd} 330n {vdd} 330.1n {vdd} 340n {vdd}
+ 340.1n {vdd} 350n {vdd} 350.1n {vdd} 360n {vdd}
+ 360.1n {vdd} 370n {vdd} 370.1n {vdd} 380n {vdd}
+ 380.1n {vdd} 390n {vdd} 390.1n {vdd} 400n {vdd}
+ 400.1n {vdd} 410n {vdd} 410.1n {vdd} 420n {vdd}
+ 420.1n {vdd} 430n {vdd} 430.1n {vdd} 440n {vdd}
+ 440.1n {vdd} 450n {vdd} 450.1n {vdd} 460n {vdd}
+ 460.1n {vdd} )
Vbln blns 0 pwl(
+ 0n {vdd-0.1} 10n {vdd-0.1} 10.1n {vdd} 20n {vdd}
+ 20.1n {vdd} 30n {vdd} 30.1n {vdd-0.1} 40n {vdd-0.1}
+ 40.1n {vdd-0.05} 50n {vdd-0.05} 50.1n {vdd} 60n {vdd}
+ 60.1n {vdd-0.02} 70n {vdd-0.02} 70.1n {vdd} 80n {vdd}
+ 80.1n {vdd-0.01} 90n {vdd-0.01} 90.1n {vdd} 100n {vdd}
+ 100.1n {vdd-0.005} 110n {vdd-0.005} 110.1n {vdd} 120n {vdd}
+ 120.1n {vdd-0.002} 130n {vdd-0.002} 130.1n {vdd} 140n {vdd}
+ 140.1n {vdd-0.001} 150n {vdd-0.001} 150.1n {vdd} 160n {vdd}
+ 160.1n {vdd} 170n {vdd} 170.1n {vdd} 180n {vdd}
+ 180.1n {vdd} 190n {vdd} 190.1n {vdd} 200n {vdd}
+ 200.1n {vdd} 210n {vdd} 210.1n {vdd} 220n {vdd}
+ 220.1n {vdd} 230n {vdd} 230.1n {vdd} 240n {vdd}
+ 240.1n {vdd} 250n {vdd} 250.1n {vdd} 260n {vdd}
+ 260.1n {vdd} 270n {vdd} 270.1n {vdd} 280n {vdd}
+ 280.1n {vdd} 290n {vdd} 290.1n {vdd} 300n {vdd}
+ 300.1n {vdd} 310n {vdd} 310.1n {vdd} 320n {vdd}
+ 320.1n {vdd-0.002} 330n {vdd-0.002} 330.1n {vdd-0.004} 340n {vdd-0.004}
+ 340.1n {vdd-0.006} 350n {vdd-0.006} 350.1n {vdd-0.008} 360n {vdd-0.008}
+ 360.1n {vdd-0.01} 370n {vdd-0.01} 370.1n {vdd-0.012} 380n {vdd-0.012}
+ 380.1n {vdd-0.014} 390n {vdd-0.014} 390.1n {vdd-0.016} 400n {vdd-0.016}
+ 400.1n {vdd-0.018} 410n {vdd-0.018} 410.1n {vdd-0.02} 420n {vdd-0.02}
+ 420.1n {vdd-0.022} 430n {vdd-0.022} 430.1n {vdd-0.024} 440n {vdd-0.024}
+ 440.1n {vdd-0.026} 450n {vdd-0.026} 450.1n {vdd-0.028} 460n {vdd-0.028}
+ 460.1n {vdd-0.03} )
Rbl bls bl 50k
Rbln blns bln 50k
Xcbl bl 0 cparasitic c=15f
Xcbln bln 0 cparasitic c=15f

* sense enable through a kit buffer
Vse sei 0 pwl(
+ 0n 0 7n 0 7.1n {vdrv} 9n {vdrv}
+ 9.1n 0 17n 0 17.1n {vdrv} 19n {vdrv}
+ 19.1n 0 27n 0 27.1n {vdrv} 29n {vdrv}
+ 29.1n 0 37n 0 37.1n {vdrv} 39n {vdrv}
+ 39.1n 0 47n 0 47.1n {vdrv} 49n {vdrv}
+ 49.1n 0 57n 0 57.1n {vdrv} 59n {vdrv}
+ 59.1n 0 67n 0 67.1n {vdrv} 69n {vdrv}
+ 69.1n 0 77n 0 77.1n {vdrv} 79n {vdrv}
+ 79.1n 0 87n 0 87.1n {vdrv} 89n {vdrv}
+ 89.1n 0 97n 0 97.1n {vdrv} 99n {vdrv}
+ 99.1n 0 107n 0 107.1n {vdrv} 109n {vdrv}
+ 109.1n 0 117n 0 117.1n {vdrv} 119n {vdrv}
+ 119.1n 0 127n 0 127.1n {vdrv} 129n {vdrv}
+ 129.1n 0 137n 0 137.1n {vdrv} 139n {vdrv}
+ 139.1n 0 147n 0 147.1n {vdrv} 149n {vdrv}
+ 149.1n 0 157n 0 157.1n {vdrv} 159n {vdrv}
+ 159.1n 0 167n 0 167.1n {vdrv} 169n {vdrv}
+ 169.1n 0 177n 0 177.1n {vdrv} 179n {vdrv}
+ 179.1n 0 187n 0 187.1n {vdrv} 189n {vdrv}
+ 189.1n 0 197n 0 197.1n {vdrv} 199n {vdrv}
+ 199.1n 0 207n 0 207.1n {vdrv} 209n {vdrv}
+ 209.1n 0 217n 0 217.1n {vdrv} 219n {vdrv}
+ 219.1n 0 227n 0 227.1n {vdrv} 229n {vdrv}
+ 229.1n 0 237n 0 237.1n {vdrv} 239n {vdrv}
+ 239.1n 0 247n 0 247.1n {vdrv} 249n {vdrv}
+ 249.1n 0 257n 0 257.1n {vdrv} 259n {vdrv}
+ 259.1n 0 267n 0 267.1n {vdrv} 269n {vdrv}
+ 269.1n 0 277n 0 277.1n {vdrv} 279n {vdrv}
+ 279.1n 0 287n 0 287.1n {vdrv} 289n {vdrv}
+ 289.1n 0 297n 0 297.1n {vdrv} 299n {vdrv}
+ 299.1n 0 307n 0 307.1n {vdrv} 309n {vdrv}
+ 309.1n 0 317n 0 317.1n {vdrv} 319n {vdrv}
+ 319.1n 0 327n 0 327.1n {vdrv} 329n {vdrv}
+ 329.1n 0 337n 0 337.1n {vdrv} 339n {vdrv}
+ 339.1n 0 347n 0 347.1n {vdrv} 349n {vdrv}
+ 349.1n 0 357n 0 357.1n {vdrv} 359n {vdrv}
+ 359.1n 0 367n 0 367.1n {vdrv} 369n {vdrv}
+ 369.1n 0 377n 0 377.1n {vdrv} 379n {vdrv}
+ 379.1n 0 387n 0 387.1n {vdrv} 389n {vdrv}
+ 389.1n 0 397n 0 397.1n {vdrv} 399n {vdrv}
+ 399.1n 0 407n 0 407.1n {vdrv} 409n {vdrv}
+ 409.1n 0 417n 0 417.1n {vdrv} 419n {vdrv}
+ 419.1n 0 427n 0 427.1n {vdrv} 429n {vdrv}
+ 429.1n 0 437n 0 437.1n {vdrv} 439n {vdrv}
+ 439.1n 0 447n 0 447.1n {vdrv} 449n {vdrv}
+ 449.1n 0 457n 0 457.1n {vdrv} 459n {vdrv}
+ 459.1n 0 467n 0 467.1n {vdrv} 469n {vdrv}
+ 469.1n 0 )
Xbse se sei vdrv 0 sg13g2_buf_2

Xdut bl bln se q vdd 0 senseamp

* load: a kit inverter input and 5 fF
Xld qn_ld q vdrv 0 sg13g2_inv_1
Cld q 0 5f

.ic v(xdut.qi)=0 v(xdut.qbi)={vdd} v(q)=0 v(bl)={vdd} v(bln)={vdd}
.tran 20p 470n
.save v(bl) v(bln) v(se) v(q) i(vdd)
.control
run
let half = vddc/2
let tr = 10e-9
let tse = 7e-9
let tsew = 2e-9
* resolve times: read 0 (+100 mV, Q rises), read 1 (-100 mV, Q falls)
meas tran t_res_p trig v(se) val=$&half rise=1 targ v(q) val=$&half rise=1
meas tran t_res_n trig v(se) val=$&half rise=2 targ v(q) val=$&half fall=1
let t_res_p_ns = t_res_p*1e9
let t_res_n_ns = t_res_n*1e9
* charge from VDD: read 3 (Q 0 -> 1) and read 2 (Q stays 0), whole read
meas tran qtog integ i(vdd) from=30n to=40n
meas tran qhold integ i(vdd) from=20n to=30n
let q_read_fc = -qtog*1e15
let q_hold_fc = -qhold*1e15
* kickback: reads 0 and 1, bitline excursion while SE is high, from its level just before
let kick = 0
let kickd = 0
let vdiff = v(bl) - v(bln)
let i = 0
while i < 2
  let ta = i*tr + tse - 0.05e-9
  let tb = i*tr + tse + tsew
  let tc = i*tr + tse + 0.05e-9
  meas tran b0 find v(bl) at=$&ta
  meas tran bn0 find v(bln) at=$&ta
  meas tran bmin min v(bl) from=$&tc to=$&tb
  meas tran bmax max v(bl) from=$&tc to=$&tb
  meas tran bnmin min v(bln) from=$&tc to=$&tb
  meas tran bnmax max v(bln) from=$&tc to=$&tb
  meas tran dmin min vdiff from=$&tc to=$&tb
  meas tran dmax max vdiff from=$&tc to=$&tb
  let k1 = max(abs(b0-bmin), abs(bmax-b0))
  let k2 = max(abs(bn0-bnmin), abs(bnmax-bn0))
  let kick = max(kick, max(k1, k2))
  let kickd = max(kickd, max(abs(b0-bn0-dmin), abs(dmax-b0+bn0)))
  let i = i + 1
end
let kick_mv = kick*1000
let kick_diff_mv = kickd*1000
* every read: Q sampled just before the next read starts
let splits = vector(47)
compose splits values 100 (-100) (-100) 100 50 (-50) 20 (-20) 10 (-10) 5 (-5) 2 (-2) 1 (-1) (-30) (-28) (-26) (-24) (-22) (-20) (-18) (-16) (-14) (-12) (-10) (-8) (-6) (-4) (-2) 0 2 4 6 8 10 12 14 16 18 20 22 24 26 28 30
let qv = vector(47)
let ok = vector(47)
let i = 0
while i < 47
  let ts = (i+1)*tr - 0.2e-9
  meas tran qs find v(q) at=$&ts
  let qv[i] = qs gt half
  let ok[i] = (qs gt half) eq (splits[i] gt 0)
  let i = i + 1
end
let err_100 = 4 - ok[0] - ok[1] - ok[2] - ok[3]
let err_20 = 2 - ok[6] - ok[7]
* staircase (reads 4..15): smallest split above which every read is right
let min_split_mv = 100
let i = 4
let good = 1
while i < 16
  let good = good * ok[i] * ok[i+1]
  if good gt 0.5
    let min_split_mv = abs(splits[i])
  end
  let i = i + 2
end
* sweep (reads 16..46): count ones, place one step, count disagreements
let n1 = 0
let i = 16
while i < 47
  let n1 = n1 + qv[i]
  let i = i + 1
end
let vos_mv = -30 + 2*(31 - n1) - 1
let sweep_nonmono = 0
let i = 16
while i < 47
  let want = splits[i] gt vos_mv
  let sweep_nonmono = sweep_nonmono + (qv[i] ne want)
  let i = i + 1
end
echo "t_res_p_ns = $&t_res_p_ns"
echo "t_res_n_ns = $&t_res_n_ns"
echo "err_100 = $&err_100"
echo "q_read_fc = $&q_read_fc"
echo "q_hold_fc = $&q_hold_fc"
echo "kick_mv = $&kick_mv"
echo "kick_diff_mv = $&kick_diff_mv"
echo "min_split_mv = $&min_split_mv"
echo "err_20 = $&err_20"
echo "vos_mv = $&vos_mv"
echo "sweep_nonmono = $&sweep_nonmono"
.endc
.end
