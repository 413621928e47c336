"""Generator of benches/sa.sp (run from anywhere; writes the file in the project).

The committed benches/sa.sp is this script's output: edit here and rerun."""
import os as _os
import sys as _sys
_ROOT = _os.path.dirname(_os.path.dirname(_os.path.abspath(__file__)))
_sys.path.insert(0, _os.path.join(_ROOT, 'scripts'))
from genout import write_generated  # noqa: E402
# writes benches/sa.sp
T = 10.0      # ns a read
TSE = 7.0     # SE rises (buffer input) at this time in each read
TSEW = 2.0    # SE high this long
reads = []    # (split mV, role)
reads += [(100, 'p'), (-100, 'n'), (-100, 'hold'), (100, 'tog')]
stair = [50, 20, 10, 5, 2, 1]
for s in stair:
    reads += [(s, 'st'), (-s, 'st')]
sweep = list(range(-30, 31, 2))
reads += [(s, 'sw') for s in sweep]
N = len(reads)

def pwl(values, edge=0.1):
    pts = []
    for i, v in enumerate(values):
        t0 = i * T
        if i == 0:
            pts.append((0.0, v))
        else:
            pts.append((t0, values[i-1]))
            pts.append((t0 + edge, v))
    return pts

def fmt(pts, per=4):
    out = []
    for i in range(0, len(pts), per):
        out.append('+ ' + ' '.join(f'{t:g}n {v}' for t, v in pts[i:i+per]))
    return '\n'.join(out)

bl = [('{vdd}' if s >= 0 else '{vdd-%g}' % (-s/1000)) for s, _ in reads]
bln = [('{vdd}' if s <= 0 else '{vdd-%g}' % (s/1000)) for s, _ in reads]
se = []
for i in range(N):
    t0 = i*T
    se += [(t0+TSE, 0), (t0+TSE+0.1, '{vdrv}'), (t0+TSE+TSEW, '{vdrv}'), (t0+TSE+TSEW+0.1, 0)]
se = [(0.0, 0)] + se

rows = '\n'.join(f'*   read {i:2d} at {i*T:5g} ns: split {s:+4d} mV ({r})' for i, (s, r) in enumerate(reads))
splits = ' '.join((str(s) if s >= 0 else '(%d)' % s) for s, _ in reads)
deck = f"""* sa: block bench of the sense amplifier (senseamp)
* One transient of {N} reads, {T:g} ns each. In each read the bitline sources step to the read's
* levels at the read's start (the line that falls is VDD - split, the other stays at VDD; split > 0
* means V(BL) > V(BLN), Q must be 1), then SE is high from {TSE:g} to {TSE+TSEW:g} ns.
* Each bitline is 15 fF (cells, wire, precharge, write driver) fed from its level through 50 kOhm
* (1 ns: settled to 0.1 mV before SE; during the 0.1-0.3 ns a decision takes the line is
* as good as floating, so the kickback shows at about its floating size).
* SE comes through a kit buffer (sg13g2_buf_2) on vdrv; Q drives a kit inverter input and 5 fF.
* Reads:
{rows}
* Prints: t_res_p_ns / t_res_n_ns (SE 50 % to Q 50 %, +100 / -100 mV), err_100 (wrong reads at
* 100 mV), q_read_fc (charge from VDD in a read whose Q changes), q_hold_fc (a read whose Q stays),
* kick_mv (largest excursion of a bitline while SE is high, 100 mV reads), kick_diff_mv (the same for
* BL - BLN), min_split_mv (smallest split of the +-50..1 mV staircase above which every read is right),
* err_20 (wrong reads at +-20 mV), vos_mv (offset from the -30..+30 mV sweep in 2 mV steps: the
* split at which Q turns from 0 to 1, +-1 mV), sweep_nonmono (sweep reads that disagree with one
* step at vos_mv).
.option method=gear reltol=1e-4
.csparam vddc={{vdd}}
Vdd vdd 0 {{vdd}}
Vdrv vdrv 0 {{vdrv}}

* bitline levels, stepped at each read's start with 100 ps edges
Vbl bls 0 pwl(
{fmt(pwl(bl))} )
Vbln blns 0 pwl(
{fmt(pwl(bln))} )
Rbl bls bl 50k
Rbln blns bln 50k
Xcbl bl 0 cparasitic c=15f
Xcbln bln 0 cparasitic c=15f

* sense enable through a kit buffer
Vse sei 0 pwl(
{fmt(se)} )
Xbse se sei vdrv 0 sg13g2_buf_2

Xdut bl bln se q vdd 0 senseamp

* load: a kit inverter input and 5 fF
Xld qn_ld q vdrv 0 sg13g2_inv_1
Cld q 0 5f

.ic v(xdut.qi)=0 v(xdut.qbi)={{vdd}} v(q)=0 v(bl)={{vdd}} v(bln)={{vdd}}
.tran 20p {N*T:g}n
.save v(bl) v(bln) v(se) v(q) i(vdd)
.control
run
let half = vddc/2
let tr = {T:g}e-9
let tse = {TSE:g}e-9
let tsew = {TSEW:g}e-9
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
let splits = vector({N})
compose splits values {splits}
let qv = vector({N})
let ok = vector({N})
let i = 0
while i < {N}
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
* sweep (reads 16..{N-1}): count ones, place one step, count disagreements
let n1 = 0
let i = 16
while i < {N}
  let n1 = n1 + qv[i]
  let i = i + 1
end
let vos_mv = -30 + 2*({len(sweep)} - n1) - 1
let sweep_nonmono = 0
let i = 16
while i < {N}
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
"""
write_generated('benches/sa.sp', deck, 'gen_sa.py', at=1)
