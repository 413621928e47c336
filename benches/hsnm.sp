* hsnm: hold static noise margin of one cell12t, butterfly across Q and QN with S0 and S1 free
*
* Hold: WLN = VDD (access pMOS off), BL = BLN = VDD (precharged lines). Four DC sweeps of the
* same cell in one ngspice session, so all four share one mismatch draw (alterparam and reset keep
* the sample): Q forced up from 0 and QN forced down from VDD with the cell in state 0, Q forced
* down from VDD and QN forced up from 0 in state 1 (design review, finding R5: with S0 and S1 free
* each forced curve has two branches, and each lobe must come from the sweeps that start in its
* own state). Each sweep's first point is solved from a .nodeset of all six inner nets in that
* state; a DC sweep then follows its branch point by point. The extractor (python/rhbd/snm.py, run
* as the bench's post) checks that each first point is in its state, and prints snm_mv.
*
* Forcing: a top-level element may name the flattened inner net xc.q, so the cell is used
* unchanged. The forcing source reaches its node through a resistor that alterparam sets to 1 mohm
* (forced) or 1e15 ohm (free: under 1.4 fA). In the tt, ss and ff runs of the first cut (ngspice
* 45, nominal and 5 samples) the forced node followed its source within 50 nV. One swept source
* vsw (0..1) drives both forcing sources through gain {vdd}, so the step is VDD/200 at any supply.
* The .nodeset was checked to pick the state: with nothing forced, op lands in the state it names
* (tt, ss, ff), and so does the first point of a dc sweep (tt).

* state of the .nodeset (1: Q high, QN low, S0 low, S1 high), forcing resistors
.param st=0 rq=1e15 rqn=1e15

* supplies and hold biases
Vdd vdd 0 {vdd}
Vwl wln 0 {vdd}
Vbl bl 0 {vdd}
Vbln bln 0 {vdd}

* the cell
Xc bl bln wln vdd 0 cell12t

* forcing: vsw is swept, Efq and Efqn scale it to the supply
Vsw sw 0 0
Efq fq 0 sw 0 {vdd}
Rfq fq xc.q {rq}
Efqn fqn 0 sw 0 {vdd}
Rfqn fqn xc.qn {rqn}

* first point of each sweep in the chosen state; M0 (N2's drain) and M1 (N4's drain) sit near 0
* under their conducting nMOS and near VDD above the off one
.nodeset v(xc.q)={vdd*st} v(xc.qn)={vdd*(1-st)} v(xc.s0)={vdd*(1-st)} v(xc.s1)={vdd*st}
+ v(xc.m0)={0.9*vdd*(1-st)} v(xc.m1)={0.9*vdd*st}

.option method=gear reltol=1e-4
.save v(xc.q) v(xc.qn) v(xc.s0) v(xc.s1)

.control
set wr_singlescale
set wr_vecnames
* state 0: Q forced up from 0
alterparam st=0
alterparam rq=1e-3
alterparam rqn=1e15
reset
dc vsw 0 1 0.005
wrdata q_up.dat v(xc.q) v(xc.qn) v(xc.s0) v(xc.s1)
* state 1: Q forced down from VDD
alterparam st=1
reset
dc vsw 1 0 -0.005
wrdata q_down.dat v(xc.q) v(xc.qn) v(xc.s0) v(xc.s1)
* state 1: QN forced up from 0
alterparam rq=1e15
alterparam rqn=1e-3
reset
dc vsw 0 1 0.005
wrdata qn_up.dat v(xc.q) v(xc.qn) v(xc.s0) v(xc.s1)
* state 0: QN forced down from VDD
alterparam st=0
reset
dc vsw 1 0 -0.005
wrdata qn_down.dat v(xc.q) v(xc.qn) v(xc.s0) v(xc.s1)
.endc
.end
