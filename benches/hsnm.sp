* hsnm: hold static noise margin of one cell12t, butterfly across Q and QN with S0 and S1 free
*
* Hold: WLN = VDD (access pMOS off), BL = BLN = VDD (precharged lines). Four DC sweeps of the
* same cell in one ngspice session, so all four share one mismatch draw (alterparam and reset keep
* the sample): Q forced up from 0 and QN forced down from VDD with the cell in state 0, Q forced
* down from VDD and QN forced up from 0 in state 1 (design review, finding R5: with S0 and S1 free
* each forced curve has two branches, and each lobe must come from the sweeps that start in its
* own state). Before each sweep a 50 ns transient of the free cell from the rails of that state
* (.ic, uic) finds the held state (Q's or QN's 0 is a pMOS weak 0, 0.2 V or more above VSS); its
* four node voltages at the end are then the .nodeset of the sweep's first point, and the DC sweep
* follows its branch point by point. A .nodeset of the rails alone put the first point of a forced
* sweep on the other branch in one sample (ff, 0.9 V, 125 C, sample 38: QN held at VDD, yet Q
* high), and an op from it landed between the states (Q = QN = 0.69 V) in another (sample 13);
* a transient cannot settle on that balance point. The extractor (python/rhbd/snm.py, run as the bench's post)
* checks that each first point is in its state, and prints snm_mv.
*
* Forcing: a top-level element may name the flattened inner net xc.q, so the cell is used
* unchanged. The forcing source reaches its node through a resistor that alterparam sets to 1 mohm
* (forced) or 1e15 ohm (free: under 1.4 fA). In the tt, ss and ff runs of the first cut (ngspice
* 45, nominal and 5 samples) the forced node followed its source within 50 nV. One swept source
* vsw (0..1) drives both forcing sources through gain {vdd}, so the step is VDD/200 at any supply.
* the .ic: the rails of state st (1: Q high, QN low, S0 low, S1 high); the .nodeset: the node
* voltages nq, nqn, ns0, ns1 of the held state found from them; forcing resistors
.param st=0 nq=0 nqn=0 ns0=0 ns1=0 rq=1e15 rqn=1e15 vnw0=0 wellpass=1

* supplies and hold biases
Vdd vdd 0 {vdd}
Vwl wln 0 {vdd}
Vbl bl 0 {vdd}
Vbln bln 0 {vdd}

* The cell's n-well VNW at the well bias generator's level: a first pass (wellpass = 1) solves the
* generator with the whole array's well as its load (spice/wellload.sp, 256 cells in hold) at
* DC; the cell's own bench (wellpass = 0, after alterparam and reset) holds VNW there. One cell of
* the 256 moves the well's level little, and with the generator and its load in the bench itself
* the 400 runs of the hold-SNM rows took 75 core-minutes instead of 17 (clean-clone run of commit
* b1e35c8, 2026-12-25), and the first operating point of the free cell failed in 8 of 50 samples
* at ss 0.9 V -40 C (docs/failures.md)
.include spice/wellload.sp
.if (wellpass == 1)
Xwb vnw vdd 0 wellbias
Xwl vnw vdd 0 wellload ncell=256 nbl=256
.else
Vvnw vnw 0 {vnw0}

* the cell
Xc bl bln wln vdd vnw 0 cell12t

* forcing: vsw is swept, Efq and Efqn scale it to the supply
Vsw sw 0 0
Efq fq 0 sw 0 {vdd}
Rfq fq xc.q {rq}
Efqn fqn 0 sw 0 {vdd}
Rfqn fqn xc.qn {rqn}

* the transient's start (M0 and M1 from 0, under their conducting nMOS) and each sweep's first point
.ic v(xc.q)={vdd*st} v(xc.qn)={vdd*(1-st)} v(xc.s0)={vdd*(1-st)} v(xc.s1)={vdd*st}
.nodeset v(xc.q)={nq} v(xc.qn)={nqn} v(xc.s0)={ns0} v(xc.s1)={ns1}
.endif

.option method=gear reltol=1e-4
.save v(xc.q) v(xc.qn) v(xc.s0) v(xc.s1)

.control
set wr_singlescale
set wr_vecnames
* the well's level (first pass; the .save line names the cell's nets, so the pass saves its own
* node, and `delete all` drops that before the cell's bench)
save v(vnw)
op
let vnw_op = v(vnw)
alterparam vnw0 = $&vnw_op
alterparam wellpass = 0
delete all
* each sweep: (1) the free cell's transient from the rails of its state; (2) its last Q, QN, S0, S1
* as the .nodeset, the forcing on, and the sweep from the held end
* state 0: Q forced up from 0
alterparam rq=1e15
alterparam rqn=1e15
alterparam st=0
reset
tran 10p 50n uic
let last = length(v(xc.q)) - 1
let hq = v(xc.q)[last]
let hqn = v(xc.qn)[last]
let hs0 = v(xc.s0)[last]
let hs1 = v(xc.s1)[last]
alterparam nq=$&hq
alterparam nqn=$&hqn
alterparam ns0=$&hs0
alterparam ns1=$&hs1
alterparam rq=1e-3
reset
dc vsw 0 1 0.005
wrdata q_up.dat v(xc.q) v(xc.qn) v(xc.s0) v(xc.s1)
* state 1: Q forced down from VDD
alterparam rq=1e15
alterparam rqn=1e15
alterparam st=1
reset
tran 10p 50n uic
let last = length(v(xc.q)) - 1
let hq = v(xc.q)[last]
let hqn = v(xc.qn)[last]
let hs0 = v(xc.s0)[last]
let hs1 = v(xc.s1)[last]
alterparam nq=$&hq
alterparam nqn=$&hqn
alterparam ns0=$&hs0
alterparam ns1=$&hs1
alterparam rq=1e-3
reset
dc vsw 1 0 -0.005
wrdata q_down.dat v(xc.q) v(xc.qn) v(xc.s0) v(xc.s1)
* state 1: QN forced up from 0 (the held state as found above)
alterparam rq=1e15
alterparam rqn=1e-3
reset
dc vsw 0 1 0.005
wrdata qn_up.dat v(xc.q) v(xc.qn) v(xc.s0) v(xc.s1)
* state 0: QN forced down from VDD
alterparam rq=1e15
alterparam rqn=1e15
alterparam st=0
reset
tran 10p 50n uic
let last = length(v(xc.q)) - 1
let hq = v(xc.q)[last]
let hqn = v(xc.qn)[last]
let hs0 = v(xc.s0)[last]
let hs1 = v(xc.s1)[last]
alterparam nq=$&hq
alterparam nqn=$&hqn
alterparam ns0=$&hs0
alterparam ns1=$&hs1
alterparam rqn=1e-3
reset
dc vsw 1 0 -0.005
wrdata qn_down.dat v(xc.q) v(xc.qn) v(xc.s0) v(xc.s1)
.endc
.end
