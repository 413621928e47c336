* sedelay: block bench of the sense-enable delay (sedelay)
* One transient of 16 cycles of 32 ns, setting SES = k in cycle k (0..15). In each cycle IN
* (WLDUM) falls at 2 ns and rises 15 ns later; SES changes at 25 ns into the cycle
* before, while IN is high. IN and SES0..3 come through kit buffers (sg13g2_buf_1) on vdrv from PWL
* sources with 100 ps edges. OUT (SE) drives 16 sense amps (senseamp, on their own supply vsa,
* inputs at a 100 mV split so that each resolves), a kit inverter input for the control block's SE
* input, and 15 fF of wire (16 columns x 6 um at 0.15 fF/um, rounded up).
* Prints: d0_ns .. d15_ns (IN 50 % falling to OUT 50 % rising in cycle k), step_min_ns,
* step_max_ns, step_avg_ns (over the 15 steps), nonmono (steps <= 0), toff_max_ns (largest IN rise to
* OUT fall), q0_fc, q8_fc, q15_fc (charge from the delay line's VDD in cycle 0, 8, 15: every
* node it switches, SE's load included).
.option method=gear reltol=1e-4
.csparam vddc={vdd}
Vdd vdd 0 {vdd}
Vsa vsa 0 {vdd}
Vdrv vdrv 0 {vdrv}
Vblnr blnr 0 {vdd-0.1}

Vin ini 0 pwl(
+ 0n {vdrv} 2n {vdrv} 2.1n 0 17n 0
+ 17.1n {vdrv} 34n {vdrv} 34.1n 0 49n 0
+ 49.1n {vdrv} 66n {vdrv} 66.1n 0 81n 0
+ 81.1n {vdrv} 98n {vdrv} 98.1n 0 113n 0
+ 113.1n {vdrv} 130n {vdrv} 130.1n 0 145n 0
+ 145.1n {vdrv} 162n {vdrv} 162.1n 0 177n 0
+ 177.1n {vdrv} 194n {vdrv} 194.1n 0 209n 0
+ 209.1n {vdrv} 226n {vdrv} 226.1n 0 241n 0
+ 241.1n {vdrv} 258n {vdrv} 258.1n 0 273n 0
+ 273.1n {vdrv} 290n {vdrv} 290.1n 0 305n 0
+ 305.1n {vdrv} 322n {vdrv} 322.1n 0 337n 0
+ 337.1n {vdrv} 354n {vdrv} 354.1n 0 369n 0
+ 369.1n {vdrv} 386n {vdrv} 386.1n 0 401n 0
+ 401.1n {vdrv} 418n {vdrv} 418.1n 0 433n 0
+ 433.1n {vdrv} 450n {vdrv} 450.1n 0 465n 0
+ 465.1n {vdrv} 482n {vdrv} 482.1n 0 497n 0
+ 497.1n {vdrv} )
Xbin in ini vdrv 0 sg13g2_buf_1
Vs0 s0i 0 pwl(
+ 0n 0 25n 0 25.1n {vdrv} 57n {vdrv}
+ 57.1n 0 89n 0 89.1n {vdrv} 121n {vdrv}
+ 121.1n 0 153n 0 153.1n {vdrv} 185n {vdrv}
+ 185.1n 0 217n 0 217.1n {vdrv} 249n {vdrv}
+ 249.1n 0 281n 0 281.1n {vdrv} 313n {vdrv}
+ 313.1n 0 345n 0 345.1n {vdrv} 377n {vdrv}
+ 377.1n 0 409n 0 409.1n {vdrv} 441n {vdrv}
+ 441.1n 0 473n 0 473.1n {vdrv} )
Vs1 s1i 0 pwl(
+ 0n 0 57n 0 57.1n {vdrv} 121n {vdrv}
+ 121.1n 0 185n 0 185.1n {vdrv} 249n {vdrv}
+ 249.1n 0 313n 0 313.1n {vdrv} 377n {vdrv}
+ 377.1n 0 441n 0 441.1n {vdrv} )
Vs2 s2i 0 pwl(
+ 0n 0 121n 0 121.1n {vdrv} 249n {vdrv}
+ 249.1n 0 377n 0 377.1n {vdrv} )
Vs3 s3i 0 pwl(
+ 0n 0 249n 0 249.1n {vdrv} )
Xbs0 ses0 s0i vdrv 0 sg13g2_buf_1
Xbs1 ses1 s1i vdrv 0 sg13g2_buf_1
Xbs2 ses2 s2i vdrv 0 sg13g2_buf_1
Xbs3 ses3 s3i vdrv 0 sg13g2_buf_1

Xdut in ses0 ses1 ses2 ses3 se vdd 0 sedelay

* SE load: 16 sense amps, the control block's SE input, the wire
Xsa0 vsa blnr se q0 vsa 0 senseamp
Xsa1 vsa blnr se q1 vsa 0 senseamp
Xsa2 vsa blnr se q2 vsa 0 senseamp
Xsa3 vsa blnr se q3 vsa 0 senseamp
Xsa4 vsa blnr se q4 vsa 0 senseamp
Xsa5 vsa blnr se q5 vsa 0 senseamp
Xsa6 vsa blnr se q6 vsa 0 senseamp
Xsa7 vsa blnr se q7 vsa 0 senseamp
Xsa8 vsa blnr se q8 vsa 0 senseamp
Xsa9 vsa blnr se q9 vsa 0 senseamp
Xsa10 vsa blnr se q10 vsa 0 senseamp
Xsa11 vsa blnr se q11 vsa 0 senseamp
Xsa12 vsa blnr se q12 vsa 0 senseamp
Xsa13 vsa blnr se q13 vsa 0 senseamp
Xsa14 vsa blnr se q14 vsa 0 senseamp
Xsa15 vsa blnr se q15 vsa 0 senseamp
Xctl ctl_se se vdrv 0 sg13g2_inv_1
Xwse se 0 cparasitic c=15f

.tran 50p 512n
.save v(in) v(se) i(vdd)
.control
run
let half = vddc/2
let tc = 32e-9
let d = vector(16)
let toffmax = 0
let k = 0
while k < 16
  let kk = k + 1
  meas tran dk trig v(in) val=$&half fall=$&kk targ v(se) val=$&half rise=$&kk
  meas tran tk trig v(in) val=$&half rise=$&kk targ v(se) val=$&half fall=$&kk
  let d[k] = dk*1e9
  let toffmax = max(toffmax, tk*1e9)
  let k = k + 1
end
let stmin = 100
let stmax = -100
let nonmono = 0
let k = 1
while k < 16
  let st = d[k] - d[k-1]
  let stmin = min(stmin, st)
  let stmax = max(stmax, st)
  let nonmono = nonmono + (st le 0)
  let k = k + 1
end
let step_min_ns = stmin
let step_max_ns = stmax
let step_avg_ns = (d[15] - d[0])/15
let toff_max_ns = toffmax
meas tran q0 integ i(vdd) from=0n to=32n
meas tran q8 integ i(vdd) from=256n to=288n
meas tran q15 integ i(vdd) from=480n to=512n
let q0_fc = -q0*1e15
let q8_fc = -q8*1e15
let q15_fc = -q15*1e15
let d0_ns = d[0]
echo "d0_ns = $&d0_ns"
let d1_ns = d[1]
echo "d1_ns = $&d1_ns"
let d2_ns = d[2]
echo "d2_ns = $&d2_ns"
let d3_ns = d[3]
echo "d3_ns = $&d3_ns"
let d4_ns = d[4]
echo "d4_ns = $&d4_ns"
let d5_ns = d[5]
echo "d5_ns = $&d5_ns"
let d6_ns = d[6]
echo "d6_ns = $&d6_ns"
let d7_ns = d[7]
echo "d7_ns = $&d7_ns"
let d8_ns = d[8]
echo "d8_ns = $&d8_ns"
let d9_ns = d[9]
echo "d9_ns = $&d9_ns"
let d10_ns = d[10]
echo "d10_ns = $&d10_ns"
let d11_ns = d[11]
echo "d11_ns = $&d11_ns"
let d12_ns = d[12]
echo "d12_ns = $&d12_ns"
let d13_ns = d[13]
echo "d13_ns = $&d13_ns"
let d14_ns = d[14]
echo "d14_ns = $&d14_ns"
let d15_ns = d[15]
echo "d15_ns = $&d15_ns"
echo "step_min_ns = $&step_min_ns"
echo "step_max_ns = $&step_max_ns"
echo "step_avg_ns = $&step_avg_ns"
echo "nonmono = $&nonmono"
echo "toff_max_ns = $&toff_max_ns"
echo "q0_fc = $&q0_fc"
echo "q8_fc = $&q8_fc"
echo "q15_fc = $&q15_fc"
.endc
.end
