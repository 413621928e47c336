"""Generator of spice/rowdec.sp (run from anywhere; writes the file in the project).

The committed spice/rowdec.sp is this script's output: edit here and rerun."""
import os as _os
_ROOT = _os.path.dirname(_os.path.dirname(_os.path.abspath(__file__)))
import sys
S = dict(
 li_n="0.3u", li_p="0.3u",     # latch input clocked inverter
 lf_n="0.15u", lf_p="0.15u",   # latch feedback clocked inverter
 lo_n="0.3u", lo_p="0.45u",    # latch output inverter
 pd_n="0.3u", pd_p="0.3u",     # predecode NAND2
 pi_n="0.3u", pi_p="0.6u",     # predecode inverter
 n3_n="0.3u", n3_p="0.2u",    # row NAND3
 d1_n="0.3u", d1_p="0.6u",     # driver stage 1
 d2_n="1.0u", d2_p="2.0u",     # driver stage 2 (WLN)
)
if len(sys.argv) > 1:
    for kv in sys.argv[1:]:
        k, v = kv.split("="); S[k] = v
def um(s): return float(s.rstrip("u"))
def outer(w):  # contacted end diffusion, kit default z1 = 0.34 um
    w = um(w); return f"{w*0.34:.4g}p", f"{2*(w+0.34):.4g}u"
def inner(w):  # half of a 0.2 um uncontacted gap shared by two series devices
    w = um(w); return f"{w*0.1:.4g}p", "0.2u"
def dev(name, d, g, s, b, typ, w, dsh, ssh, comment):
    ad, pd = (inner if dsh else outer)(w)
    as_, ps = (inner if ssh else outer)(w)
    t = "sg13_lv_nmos" if typ == "n" else "sg13_lv_pmos"
    return f"X{name} {d} {g} {s} {b} {t} w={w} l=0.13u ad={ad} pd={pd} as={as_} ps={ps}  $ {comment}"
L = []
a = L.append
a("""* rowdec: row decoder of rhbd_sram16x16 (16 wordlines, active low) with address latches and a
* dummy wordline for the sense-enable timing.
*   A0..A3   address from the host; changes right at CLK rise (docs/conventions.md)
*   PREN     precharge, low = on. The address latches are transparent only while PREN is low and
*            hold while it is high, so the decoder stays on the old address while the previous
*            wordline closes (ctrl lets PREN fall only after the wordlines are closed).
*   ACT      wordline phase (high = open the addressed wordline)
*   WACT     write-assist input. NOT BUILT in this first cut (the later version takes the selected
*            WLN below VSS in writes by a bootstrap): the port is kept and left unconnected here.
*            Rule for the assist when it is built: no wordline-driver, assist or access device may
*            see more than 1.5 V between any two terminals during a write, at 1.32 V, ss and ff,
*            -40 and 125 C (a clamp set by thresholds moves with the corner); a project row of
*            the configuration will judge it (signoff/pending until then).
*   SEEN     high in read cycles; WLDUM falls only while ACT and SEEN are both high
*   WLN0..15 wordlines, active low (the cell's access devices are pMOS): WLNi low while ACT is high
*            and the latched address is i
*   WLDUM    dummy wordline: a 17th driver, the same as a row driver, on a line loaded like a real
*            row, so the sense-enable delay (its input, a few fF) starts from a wordline-like edge
* Path: latch -> 2+2 static predecode (NAND2 + inverter, one-hot, active high) -> NAND3 of the two
* predecode lines and ACT -> two inverters -> WLN. The last inverter's nMOS pulls WLN low (select).
* Load on each WLN (outside this block): 16 cells = 32 access-pMOS gates (w=0.3u l=0.13u) + 14.4 fF
* of wire. Stack diffusions: a contacted end is w x 0.34 um (the kit's z1), perimeter 2(w+0.34 um);
* each side of an uncontacted 0.2 um gap between two series gates gets half: w x 0.1 um, 0.2 um.
* Sizes: minimum-ish everywhere except the driver, because the decoder's switching charge budget
* (with the wordlines) is about 100 fC a cycle; only the selected row's chain switches.
* Simulated (benches/decctrl.sp, schematic, 2026-12-23), selected WLN 10-90 % fall / rise:
* 0.114 / 0.118 ns tt_1v20_27c, 0.184 / 0.184 ns ss_1v08_125c, 0.078 / 0.077 ns ff_1v32_m40c;
* no unselected WLN left VDD by more than 0.1 mV; charge from VDD a cycle (with the wordline loads):
* read 129 fC, write 92 fC at tt_1v20_27c (the dummy line is most of the difference).
.subckt rowdec A0 A1 A2 A3 PREN ACT WACT SEEN WLN0 WLN1 WLN2 WLN3 WLN4 WLN5 WLN6 WLN7
+ WLN8 WLN9 WLN10 WLN11 WLN12 WLN13 WLN14 WLN15 WLDUM VDD VSS""")
a("* ---- latch clock: PRENB = not PREN, drives the 8 clocked-inverter gates of the four latches")
a(f"XMCKN PRENB PREN VSS VSS sg13_lv_nmos w={S['pi_n']} l=0.13u  $ 8 small gates + 8 um of wire: minimum-ish")
a(f"XMCKP PRENB PREN VDD VDD sg13_lv_pmos w={S['pi_p']} l=0.13u  $ 2x the nMOS for a balanced edge")
a("Xw_prenb PRENB VSS cparasitic c=1.2f  $ wire along the four latches, about 8 um")
for b in range(4):
    a(f"* ---- address latch {b}: clocked inverter in (on while PREN low), inverter out, clocked inverter")
    a(f"* feedback (on while PREN high). AB{b} = latched not A{b}, AL{b} = latched A{b}.")
    a(dev(f"MLI{b}P1", f"LIP{b}", f"A{b}", "VDD", "VDD", "p", S['li_p'], True, False, "input stack, data pMOS: minimum; 10 ns to settle"))
    a(dev(f"MLI{b}P2", f"AB{b}", "PREN", f"LIP{b}", "VDD", "p", S['li_p'], False, True, "input stack, clock pMOS: on while PREN low"))
    a(dev(f"MLI{b}N2", f"AB{b}", "PRENB", f"LIN{b}", "VSS", "n", S['li_n'], False, True, "input stack, clock nMOS: on while PREN low"))
    a(dev(f"MLI{b}N1", f"LIN{b}", f"A{b}", "VSS", "VSS", "n", S['li_n'], True, False, "input stack, data nMOS: minimum-ish"))
    a(f"XMLO{b}N AL{b} AB{b} VSS VSS sg13_lv_nmos w={S['lo_n']} l=0.13u  $ output inverter: drives 2 NAND2 gates + feedback")
    a(f"XMLO{b}P AL{b} AB{b} VDD VDD sg13_lv_pmos w={S['lo_p']} l=0.13u  $ 1.5x the nMOS")
    a(dev(f"MLF{b}P1", f"LFP{b}", f"AL{b}", "VDD", "VDD", "p", S['lf_p'], True, False, "feedback stack: minimum, only holds AB (no fight: clocked)"))
    a(dev(f"MLF{b}P2", f"AB{b}", "PRENB", f"LFP{b}", "VDD", "p", S['lf_p'], False, True, "feedback clock pMOS: on while PREN high"))
    a(dev(f"MLF{b}N2", f"AB{b}", "PREN", f"LFN{b}", "VSS", "n", S['lf_n'], False, True, "feedback clock nMOS: on while PREN high"))
    a(dev(f"MLF{b}N1", f"LFN{b}", f"AL{b}", "VSS", "VSS", "n", S['lf_n'], True, False, "feedback stack: minimum"))
for g in range(2):
    b0, b1 = 2*g, 2*g+1
    a(f"* ---- predecoder {g}: (A{b1},A{b0}) -> P{g}_0..P{g}_3, one-hot, active high (line k: A{b1}A{b0} = k)")
    for k in range(4):
        x0 = f"AL{b0}" if k & 1 else f"AB{b0}"
        x1 = f"AL{b1}" if k & 2 else f"AB{b1}"
        n = f"PN{g}_{k}"; p = f"P{g}_{k}"
        a(dev(f"MPD{g}{k}N1", n, x1, f"PS{g}_{k}", "VSS", "n", S['pd_n'], False, True, "NAND2 stack: minimum-ish, drives one inverter"))
        a(dev(f"MPD{g}{k}N0", f"PS{g}_{k}", x0, "VSS", "VSS", "n", S['pd_n'], True, False, "NAND2 stack"))
        a(f"XMPD{g}{k}P1 {n} {x1} VDD VDD sg13_lv_pmos w={S['pd_p']} l=0.13u  $ NAND2 pull-up: minimum-ish")
        a(f"XMPD{g}{k}P0 {n} {x0} VDD VDD sg13_lv_pmos w={S['pd_p']} l=0.13u  $ NAND2 pull-up")
        a(f"XMPI{g}{k}N {p} {n} VSS VSS sg13_lv_nmos w={S['pi_n']} l=0.13u  $ line driver: 4 NAND3 inputs + 32 um wire, settles within precharge")
        a(f"XMPI{g}{k}P {p} {n} VDD VDD sg13_lv_pmos w={S['pi_p']} l=0.13u  $ 2x the nMOS")
        a(f"Xw_p{g}{k} {p} VSS cparasitic c=4.8f  $ predecode line along 16 rows x 2 um = 32 um at 0.15 fF/um")
a("Xw_act ACT VSS cparasitic c=5.1f  $ ACT along 17 rows x 2 um = 34 um at 0.15 fF/um")
def row(tag, top, mid, out, comment):
    a(f"* ---- {comment}")
    nd = f"ND{tag}"; x1 = f"NX{tag}"; x2 = f"NY{tag}"; d1 = f"D1{tag}"
    a(dev(f"MR{tag}N3", nd, top, x1, "VSS", "n", S['n3_n'], False, True, "NAND3 stack, top: 2x minimum for a 3-stack; small to keep ACT's load low"))
    a(dev(f"MR{tag}N2", x1, mid, x2, "VSS", "n", S['n3_n'], True, True, "NAND3 stack, middle"))
    a(dev(f"MR{tag}N1", x2, "ACT", "VSS", "VSS", "n", S['n3_n'], True, False, "NAND3 stack, bottom: ACT, the late input"))
    a(f"XMR{tag}P3 {nd} {top} VDD VDD sg13_lv_pmos w={S['n3_p']} l=0.13u  $ NAND3 pull-up: small, keeps ACT's load low")
    a(f"XMR{tag}P2 {nd} {mid} VDD VDD sg13_lv_pmos w={S['n3_p']} l=0.13u  $ NAND3 pull-up")
    a(f"XMR{tag}P1 {nd} ACT VDD VDD sg13_lv_pmos w={S['n3_p']} l=0.13u  $ NAND3 pull-up on ACT: deselect edge")
    a(f"XMR{tag}D1N {d1} {nd} VSS VSS sg13_lv_nmos w={S['d1_n']} l=0.13u  $ driver stage 1: fan-out about 3 into stage 2")
    a(f"XMR{tag}D1P {d1} {nd} VDD VDD sg13_lv_pmos w={S['d1_p']} l=0.13u  $ 2x the nMOS")
    a(f"XMR{tag}D2N {out} {d1} VSS VSS sg13_lv_nmos w={S['d2_n']} l=0.13u  $ WLN pull-down (select): 10-90 % <= 0.3 ns at ss into 32 gates + 14.4 fF")
    a(f"XMR{tag}D2P {out} {d1} VDD VDD sg13_lv_pmos w={S['d2_p']} l=0.13u  $ WLN pull-up (deselect): 2x the nMOS for the same edge")
for i in range(16):
    row(str(i), f"P0_{i%4}", f"P1_{i//4}", f"WLN{i}", f"row {i}: P0_{i%4} (A1A0 = {i%4}) and P1_{i//4} (A3A2 = {i//4})")
row("D", "SEEN", "VDD", "WLDUM", "dummy row: same NAND3 and driver; SEEN in the top input's place, middle input tied high")
a("* ---- dummy line load, the same as a real row's: 32 access-pMOS gates (w=0.3u l=0.13u, gate only:")
a("* drain, source and bulk on VDD) and 16 cells x 0.9 fF = 14.4 fF of wire")
for j in range(32):
    a(f"XGD{j} VDD WLDUM VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ dummy access gate {j+1} of 32, the cell's P5/P6 size")
a("Xw_dum WLDUM VSS cparasitic c=14.4f  $ dummy wordline wire, 16 cells x 0.9 fF")
a(".ends rowdec")
_text = "\n".join(L) + "\n"
_lines = _text.split('\n')
_lines.insert(0, "* GENERATED by scripts/gen_rowdec.py: do not edit, edit the generator and rerun it.")
with open(_os.path.join(_ROOT, 'spice/rowdec.sp'), 'w') as _f:
    _f.write('\n'.join(_lines))
