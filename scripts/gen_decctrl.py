"""Generator of benches/decctrl.sp (run from anywhere; writes the file in the project).

The committed benches/decctrl.sp is this script's output: edit here and rerun."""
import os as _os
import sys
_ROOT = _os.path.dirname(_os.path.dirname(_os.path.abspath(__file__)))
sys.path.insert(0, _os.path.join(_ROOT, 'scripts'))
from genout import write_generated  # noqa: E402
NSE = int(sys.argv[1]) if len(sys.argv) > 1 else 8
T = 20  # ns
cyc = [("w", 3), ("r", 3), ("w", 12), ("r", 12), ("r", 0), ("w", 15)]
N = len(cyc); TEND = N*T + 4
def pwl(vals):  # vals[k] = level in cycle k; changes at CLK rise (k*T) with 100 ps edges
    pts = [f"0 {{{'vdrv' if vals[0] else 0}}}"]
    for k in range(1, N):
        if vals[k] != vals[k-1]:
            a, b = vals[k-1], vals[k]
            pts.append(f"{k*T}n {{{'vdrv' if a else 0}}} {k*T}.1n {{{'vdrv' if b else 0}}}")
    return "pwl(" + " ".join(pts) + ")"
clk = ["0 {vdrv}"]
for k in range(N):
    clk.append(f"{k*T+10}n {{vdrv}} {k*T+10}.1n 0")
    clk.append(f"{k*T+20}n 0 {k*T+20}.1n {{vdrv}}")
L = []; a = L.append
a("* decctrl: bench of ctrl + rowdec (one block of rows, full wordline loads), six cycles")
a(f"""* Cycles (20 ns, CLK high = precharge first): {', '.join(f'{k}: {m} {w}' for k,(m,w) in enumerate(cyc))}.
* A0..3 and WE change right at CLK rise, through kit buffers on vdrv from PWL sources (100 ps edges).
* SE stand-in (the SE delay is another block): WLDUM through {NSE} kit delay gates and a kit inverter,
* on vdrv. Loads: each WLN = one wlload (15 cells) + the 16th cell's two access gates + 1.10 fF of
* wire = 32 gates + 17.6 fF; PREN, WACT and SEEN get their estimated wires and gates as cparasitic.
* rowdec runs on vddr, ctrl on vddc (both {{vdd}}), so each block's charge a cycle is printed apart.
* Measures (v10/v50/v90 = 10/50/90 % of the supply):
*   wl_fall_ns, wl_rise_ns   worst 10-90 % edge of the selected WLN over the six cycles
*   nov_pren_wl_ns           worst PREN rise (90 %) -> selected WLN fall (90 %), i.e. precharge fully
*                            off before the access device starts to turn on
*   nov_wl_pren_ns           worst selected WLN rise (90 %) -> PREN fall (90 %)
*   t_pren_act_ns            worst PREN rise (50 %) -> ACT rise (50 %)
*   n_unsel_dips             unselected WLN samples below 50 %, over every line and its unselected
*                            windows; wln_unsel_min_v the lowest voltage any unselected WLN reached
*   n_phase_errors           write cycles where WLDUM fell or SE rose past 50 %, plus read cycles
*                            where WACT rose past 50 % (0 expected)
*   rd_wl_width_ns           longest read wordline (WLN 50 % fall -> 50 % rise); se_delay_ns the
*                            stand-in's WLDUM 50 % fall -> SE 50 % rise
*   trk_ns                   ctrl's replica wordline 90 % rise - the real WLN's, cycle 0 (> 0: the
*                            replica is the later, the safe side)
*   q_*_fc                   charge from vddr (rowdec + wordlines) and vddc (ctrl + its loads) a
*                            cycle, read and write cycles apart, and the average of cycles 1-5""")
a(".option method=gear reltol=1e-4")
a("Vddr vddr 0 {vdd}")
a("Vddc vddc 0 {vdd}")
a("Vdrv vdrv 0 {vdrv}")
a("* ---- stimulus: PWL -> kit buffer on vdrv")
a("Vclk clk_s 0 " + "pwl(" + " ".join(clk) + ")")
a("Xbclk clk clk_s vdrv 0 sg13g2_buf_1")
for b in range(4):
    a(f"Va{b} a{b}_s 0 " + pwl([(w >> b) & 1 for _, w in cyc]))
    a(f"Xba{b} a{b} a{b}_s vdrv 0 sg13g2_buf_1")
a("Vwe we_s 0 " + pwl([1 if m == "w" else 0 for m, _ in cyc]))
a("Xbwe we we_s vdrv 0 sg13g2_buf_1")
a("* ---- circuit")
a("Xctrl clk we se pren act wact seen vddc 0 ctrl")
a("Xdec a0 a1 a2 a3 pren act wact seen " + " ".join(f"wln{i}" for i in range(16)) + " wldum vddr 0 rowdec")
a("* estimated loads of the other blocks")
a("Xw_pren pren 0 cparasitic c=66f  $ 16 columns x (precharge gates + data latch clock, about 2.7 fF) + 152 um wire (16 x 9.53 um pitch)")
a("Xw_wact wact 0 cparasitic c=53f  $ 16 write drivers x about 1.9 fF + 152 um wire")
a("Xw_seen seen 0 cparasitic c=3f  $ ctrl to rowdec's dummy row, about 20 um")
for i in range(16):
    a(f"Xl{i} wln{i} vddr wlload  $ row {i}: 15 cells")
    a(f"Xl{i}a vddr wln{i} vddr vddr sg13_lv_pmos w=0.45u l=0.13u  $ 16th cell, P5")
    a(f"Xl{i}b vddr wln{i} vddr vddr sg13_lv_pmos w=0.45u l=0.13u  $ 16th cell, P6")
    a(f"Xl{i}w wln{i} 0 cparasitic c=1.10f  $ 16th cell's wordline (the drawn tile's extracted poly and pad)")
a("* ---- SE stand-in on vdrv: WLDUM (active low) -> delay gates -> inverter -> SE (active high)")
prev = "wldum"
for j in range(NSE):
    a(f"Xsd{j} sd{j} {prev} vdrv 0 sg13g2_dlygate4sd3_1"); prev = f"sd{j}"
a(f"Xsei se {prev} vdrv 0 sg13g2_inv_1")
# uic: no operating point (at ss -40 C its gmin and source stepping failed, docs/crossings.md);
# the bench starts in the precharge phase (CLK high), which sets every latch before CLK first falls
a(f".tran 20p {TEND}n uic")
a(".save " + " ".join(f"v(wln{i})" for i in range(16)) + " v(pren) v(act) v(wldum) v(se) v(vddr) v(xctrl.rwln) v(wact) i(vddr) i(vddc)")
a(".control")
a("run")
a("meas tran vsup find v(vddr) at=1n")
a("let v10 = 0.1*vsup")
a("let v50 = 0.5*vsup")
a("let v90 = 0.9*vsup")
a("let wf = 0\nlet wr = 0\nlet nf = 1\nlet nr = 1\nlet pa = 1\nlet rw = 0\nlet wlw = 0")
for k, (m, s) in enumerate(cyc):
    t0 = k*T + 10; t1 = k*T + T
    w = f"v(wln{s})"
    a(f"* cycle {k}: {m} {s}")
    a(f"meas tran tpr{k} when v(pren)=$&v90 rise=1 td={t0}n")
    a(f"meas tran tprh{k} when v(pren)=$&v50 rise=1 td={t0}n")
    a(f"meas tran tac{k} when v(act)=$&v50 rise=1 td={t0}n")
    a(f"meas tran twf{k} when {w}=$&v90 fall=1 td={t0}n")
    a(f"meas tran twfh{k} when {w}=$&v50 fall=1 td={t0}n")
    a(f"meas tran tf{k} trig {w} val=$&v90 fall=1 td={t0}n targ {w} val=$&v10 fall=1 td={t0}n")
    a(f"let tdr = twf{k} + 1e-10")
    a(f"meas tran twr{k} when {w}=$&v90 rise=1 td=$&tdr")
    a(f"meas tran twrh{k} when {w}=$&v50 rise=1 td=$&tdr")
    a(f"meas tran tr{k} trig {w} val=$&v10 rise=1 td=$&tdr targ {w} val=$&v90 rise=1 td=$&tdr")
    a(f"meas tran tpf{k} when v(pren)=$&v90 fall=1 td={t1}n")
    a(f"let d = twf{k} - tpr{k}\nif d < nf\n  let nf = d\nend")
    a(f"let d = tpf{k} - twr{k}\nif d < nr\n  let nr = d\nend")
    a(f"let d = tac{k} - tprh{k}\nif d < pa\n  let pa = d\nend")
    a(f"if tf{k} > wf\n  let wf = tf{k}\nend")
    a(f"if tr{k} > wr\n  let wr = tr{k}\nend")
    if m == "r":
        a(f"let d = twrh{k} - twfh{k}\nif d > rw\n  let rw = d\nend")
        a(f"meas tran tdf{k} when v(wldum)=$&v50 fall=1 td={t0}n")
        a(f"meas tran tse{k} when v(se)=$&v50 rise=1 td={t0}n")
    else:
        a(f"let d = twrh{k} - twfh{k}\nif d > wlw\n  let wlw = d\nend")
# unselected windows
sel = {}
for k, (m, s) in enumerate(cyc):
    sel.setdefault(s, []).append(k)
a(f"meas tran trwr when v(xctrl.rwln)=$&v90 rise=1 td=20n")
a("let trk_ns = (trwr - twr0)*1e9")
a("* dummy wordline and SE in writes, WACT in reads: each must stay idle")
a("let nbad = 0")
for k, (m, s_) in enumerate(cyc):
    t0 = k*T + 10; t1 = k*T + T
    if m == "w":
        a(f"meas tran dmw{k} min v(wldum) from={t0}n to={t1}n")
        a(f"meas tran sew{k} max v(se) from={t0}n to={t1}n")
        a(f"if dmw{k} < v50\n  let nbad = nbad + 1\nend")
        a(f"if sew{k} > v50\n  let nbad = nbad + 1\nend")
    else:
        a(f"meas tran war{k} max v(wact) from={t0}n to={t1}n")
        a(f"if war{k} > v50\n  let nbad = nbad + 1\nend")
a("let n_phase_errors = nbad")
a("* unselected wordlines: lowest voltage in each line's unselected windows")
a("let ndip = 0\nlet vmin = 10")
for i in range(16):
    busy = sel.get(i, [])
    wins = []; start = 0
    for k in range(N):   # a line is selected from its cycle's CLK fall to 2 ns after the next CLK rise
        if k in busy:
            if k*T + 10 > start: wins.append((start, k*T + 10))
            start = (k+1)*T + 2
    if TEND > start: wins.append((start, TEND))
    for j, (f, t) in enumerate(wins):
        a(f"meas tran um{i}_{j} min v(wln{i}) from={f}n to={t}n")
        a(f"if um{i}_{j} < vmin\n  let vmin = um{i}_{j}\nend")
        a(f"if um{i}_{j} < v50\n  let ndip = ndip + 1\nend")
a("* charge a cycle, cycles 1-5 (cycle 0 starts from the operating point)")
for k in range(1, N):
    a(f"meas tran qr{k} integ i(vddr) from={k*T}n to={k*T+T}n")
    a(f"meas tran qc{k} integ i(vddc) from={k*T}n to={k*T+T}n")
rd = [k for k in range(1, N) if cyc[k][0] == "r"]; wr = [k for k in range(1, N) if cyc[k][0] == "w"]
a(f"let q_rowdec_rd_fc = -1e15*({' + '.join(f'qr{k}' for k in rd)})/{len(rd)}")
a(f"let q_rowdec_wr_fc = -1e15*({' + '.join(f'qr{k}' for k in wr)})/{len(wr)}")
a(f"let q_ctrl_rd_fc = -1e15*({' + '.join(f'qc{k}' for k in rd)})/{len(rd)}")
a(f"let q_ctrl_wr_fc = -1e15*({' + '.join(f'qc{k}' for k in wr)})/{len(wr)}")
a(f"let q_rowdec_avg_fc = -1e15*({' + '.join(f'qr{k}' for k in range(1,N))})/{N-1}")
a(f"let q_ctrl_avg_fc = -1e15*({' + '.join(f'qc{k}' for k in range(1,N))})/{N-1}")
a("let wl_fall_ns = wf*1e9\nlet wl_rise_ns = wr*1e9\nlet nov_pren_wl_ns = nf*1e9\nlet nov_wl_pren_ns = nr*1e9")
a("let t_pren_act_ns = pa*1e9\nlet rd_wl_width_ns = rw*1e9\nlet wr_wl_width_ns = wlw*1e9")
a("let n_unsel_dips = ndip\nlet wln_unsel_min_v = vmin")
a(f"let se_delay_ns = (tse{rd[0]} - tdf{rd[0]})*1e9")
for v in ["wl_fall_ns", "wl_rise_ns", "nov_pren_wl_ns", "nov_wl_pren_ns", "t_pren_act_ns", "n_unsel_dips",
          "wln_unsel_min_v", "rd_wl_width_ns", "wr_wl_width_ns", "se_delay_ns", "trk_ns", "n_phase_errors", "q_rowdec_rd_fc", "q_rowdec_wr_fc",
          "q_ctrl_rd_fc", "q_ctrl_wr_fc", "q_rowdec_avg_fc", "q_ctrl_avg_fc"]:
    a(f"print {v}")
a(".endc")
a(".end")
write_generated('benches/decctrl.sp', "\n".join(L) + "\n", 'gen_decctrl.py', at=1)
