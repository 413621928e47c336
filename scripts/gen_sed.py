"""Generator of benches/sedelay.sp (run from anywhere; writes the file in the project).

The committed benches/sedelay.sp is this script's output: edit here and rerun."""
import os as _os
import sys as _sys
_ROOT = _os.path.dirname(_os.path.dirname(_os.path.abspath(__file__)))
_sys.path.insert(0, _os.path.join(_ROOT, 'scripts'))
from genout import write_generated  # noqa: E402
# writes benches/sedelay.sp
TC = 32.0   # ns a cycle
TF = 2.0    # IN falls at this time in each cycle
TL = 15.0   # IN low this long
TS = 25.0   # SES changes at this time in the cycle before (IN high, chain at rest)
N = 16
def ses_bit(k, b): return (k >> b) & 1
def pwl_ses(b):
    pts = [(0.0, '{vdrv}' if ses_bit(0, b) else '0')]
    for k in range(1, N):
        if ses_bit(k, b) != ses_bit(k-1, b):
            t = (k-1)*TC + TS
            pts += [(t, '{vdrv}' if ses_bit(k-1, b) else '0'), (t+0.1, '{vdrv}' if ses_bit(k, b) else '0')]
    return pts
def pwl_in():
    pts = [(0.0, '{vdrv}')]
    for k in range(N):
        t0 = k*TC
        pts += [(t0+TF, '{vdrv}'), (t0+TF+0.1, 0), (t0+TF+TL, 0), (t0+TF+TL+0.1, '{vdrv}')]
    return pts
def fmt(pts, per=4):
    return '\n'.join('+ ' + ' '.join(f'{t:g}n {v}' for t, v in pts[i:i+per]) for i in range(0, len(pts), per))
echos = '\n'.join(f'let d{k}_ns = d[{k}]\necho "d{k}_ns = $&d{k}_ns"' for k in range(N))
sas = '\n'.join(f'Xsa{i} vsa blnr se q{i} vsa 0 senseamp' for i in range(16))
deck = f"""* sedelay: block bench of the sense-enable delay (sedelay)
* One transient of {N} cycles of {TC:g} ns, setting SES = k in cycle k (0..15). In each cycle IN
* (WLDUM) falls at {TF:g} ns and rises {TL:g} ns later; SES changes at {TS:g} ns into the cycle
* before, while IN is high. IN and SES0..3 come through kit buffers (sg13g2_buf_1) on vdrv from PWL
* sources with 100 ps edges. OUT (SE) drives 16 sense amps (senseamp, on their own supply vsa,
* inputs at a 100 mV split so that each resolves), a kit inverter input for the control block's SE
* input, and 15 fF of wire (16 columns x 6 um at 0.15 fF/um, rounded up).
* Prints: d0_ns .. d15_ns (IN 50 % falling to OUT 50 % rising in cycle k), step_min_ns,
* step_max_ns, step_avg_ns (over the 15 steps), nonmono (steps <= 0), toff_max_ns (largest IN rise to
* OUT fall), q0_fc, q8_fc, q15_fc (charge from the delay line's VDD in cycle 0, 8, 15: every
* node it switches, SE's load included).
.option method=gear reltol=1e-4
.csparam vddc={{vdd}}
Vdd vdd 0 {{vdd}}
Vsa vsa 0 {{vdd}}
Vdrv vdrv 0 {{vdrv}}
Vblnr blnr 0 {{vdd-0.1}}

Vin ini 0 pwl(
{fmt(pwl_in())} )
Xbin in ini vdrv 0 sg13g2_buf_1
Vs0 s0i 0 pwl(
{fmt(pwl_ses(0))} )
Vs1 s1i 0 pwl(
{fmt(pwl_ses(1))} )
Vs2 s2i 0 pwl(
{fmt(pwl_ses(2))} )
Vs3 s3i 0 pwl(
{fmt(pwl_ses(3))} )
Xbs0 ses0 s0i vdrv 0 sg13g2_buf_1
Xbs1 ses1 s1i vdrv 0 sg13g2_buf_1
Xbs2 ses2 s2i vdrv 0 sg13g2_buf_1
Xbs3 ses3 s3i vdrv 0 sg13g2_buf_1

Xdut in ses0 ses1 ses2 ses3 se vdd 0 sedelay

* SE load: 16 sense amps, the control block's SE input, the wire
{sas}
Xctl ctl_se se vdrv 0 sg13g2_inv_1
Xwse se 0 cparasitic c=15f

.tran 50p {N*TC:g}n
.save v(in) v(se) i(vdd)
.control
run
let half = vddc/2
let tc = {TC:g}e-9
let d = vector({N})
let toffmax = 0
let k = 0
while k < {N}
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
while k < {N}
  let st = d[k] - d[k-1]
  let stmin = min(stmin, st)
  let stmax = max(stmax, st)
  let nonmono = nonmono + (st le 0)
  let k = k + 1
end
let step_min_ns = stmin
let step_max_ns = stmax
let step_avg_ns = (d[{N-1}] - d[0])/{N-1}
let toff_max_ns = toffmax
meas tran q0 integ i(vdd) from=0n to={TC:g}n
meas tran q8 integ i(vdd) from={8*TC:g}n to={9*TC:g}n
meas tran q15 integ i(vdd) from={15*TC:g}n to={16*TC:g}n
let q0_fc = -q0*1e15
let q8_fc = -q8*1e15
let q15_fc = -q15*1e15
{echos}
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
"""
write_generated('benches/sedelay.sp', deck, 'gen_sed.py', at=1)
