wbstart: the well bias from power-up, VDD - VNW 2 us after a 100 ns and a 1 us supply ramp
* The well bias generator (spice/wellbias.sp) with the whole array's well as its load
* (spice/wellload.sp, 256 cells: about 3 pF of junctions and the well's junction to the
* substrate). VDD ramps from 0 to the corner's supply in 100 ns and then, after alterparam and
* reset in the same deck, in 1 us; everything starts at 0 V, as at power-up.
* Settled level: the DC operating point with VDD at its final value (the source's dc value; the
* transient starts from its pwl at 0 V). There the aid's timer is at rest and the aid off, as
* after start-up, so it is the level that benches/wellbias.sp prints and that the benches which
* start from an operating point use. 20 us runs at ss 1.08 V, 125 and -40 C (100 ns ramp) ended
* within 0.1 mV of it (2026-12-25), and the op is one solve where a run long enough for the slowest
* corner would cost several transients.
* Printed for each ramp R (100ns, 1us): err_2us_R_mv, the distance of VDD - VNW from the settled
* level at ramp end + 2 us, in mV; aid_on_2us_R, 1 if the start-up aid still held VNW then (its
* enable above VDD/2). err_2us_mv is the worse of the two ramps.
* Each run stops at ramp end + 2 us and its last point is read. Step: 2 ns at most, vntol 1e-7.
* With 10 ns (with or without vntol 1e-7), 1 to 4 in 100 mismatch samples at ss and fs 1.08 V
* -40 C stopped with 'timestep too small' (at VNW) as the aid let go; with 2 ns and 1e-7, none of
* 400 (signoff sim, 200 samples each, 2026-12-25). About 2 s of CPU for both runs.
.option method=gear reltol=1e-4 vntol=1e-7
.param tr=100n
Vdd vdd 0 dc {vdd} pwl(0 0 {tr} {vdd})
Xwb vnw vdd 0 wellbias
Xwl vnw vdd 0 wellload ncell=256 nbl=256
.include spice/wellload.sp
.save v(vdd) v(vnw) v(xwb.en)
.control
op
let dvs = v(vdd) - v(vnw)
set dvset = "$&dvs"
echo "dv_settled_v = $&dvs"
set errw = 0
foreach ramp 100ns 1us
  alterparam tr = $ramp
  reset
  let tm = $ramp + 2u
  tran 2n $&tm
  let n = length(time) - 1
  let err = abs(v(vdd)[n] - v(vnw)[n] - $dvset) * 1000
  let aid = v(xwb.en)[n] gt v(vdd)[n] / 2
  echo "err_2us_{$ramp}_mv = $&err"
  echo "aid_on_2us_{$ramp} = $&aid"
  if err gt $errw
    set errw = "$&err"
  end
end
echo "err_2us_mv = $errw"
.endc
.end
