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
 sw_n="4.0u",                  # assist switch, VNEG to VSS, in series with the selected driver
 cb_w="1.8u", cb_l="1.8u",     # assist capacitor (cap_cmim, 1.5 fF/um2)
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
*   WACT     write phase (high in write cycles while ACT is high): starts the write assist. About
*            0.5 ns after WACT rises (the selected WLN has fallen to VSS by then), the common source
*            VNEG of the 16 row drivers' pull-down nMOS is let go from VSS and a kit MIM capacitor
*            (cap_cmim) pulls it, and with it the selected WLN, below VSS by a capacitive divider:
*            VNEG = -VDD x CB / (CB + C_WLN + C_VNEG). When WACT falls the capacitor is driven back
*            and VNEG is tied to VSS again. Rule: the depth was sized so that no wordline-driver,
*            assist or access device sees more than 1.5 V between any two terminals in a write at
*            1.32 V, ss and ff, -40 and 125 C, on benches/assistv.sp (project row
*            assist_device_voltage: one column, the row's other 15 cells as gate loads): the worst
*            pairs are VDD to the boosted WLN or VNEG, so the depth at 1.32 V must stay under
*            0.18 V; the divider (no threshold clamp, which would move with the corner) gives a
*            depth in proportion to VDD. With the whole row of cells on their bitlines the
*            wordline falls further: on the whole macro the 1.5 V figure fails at 1.32 V, ss -40 C
*            and tt 27 C.
*   SEEN     high in read cycles; WLDUM falls only while ACT and SEEN are both high
*   WLN0..15 wordlines, active low (the cell's access devices are pMOS): WLNi low while ACT is high
*            and the latched address is i
*   WLDUM    dummy wordline: a 17th driver, the same as a row driver, on a line loaded like a real
*            row, so the sense-enable delay (its input, a few fF) starts from a wordline-like edge
* Path: latch -> 2+2 static predecode (NAND2 + inverter, one-hot, active high) -> NAND3 of the two
* predecode lines and ACT -> two inverters -> WLN. The last inverter's nMOS pulls WLN low (select).
* Load on each WLN (outside this block): 16 cells = 32 access-pMOS gates (w=0.45u l=0.13u) + 17.6 fF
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
        a(f"XMPI{g}{k}N {p} {n} VSS VSS sg13_lv_nmos w={S['pi_n']} l=0.13u  $ line driver: 4 NAND3 inputs + 83 um wire, settles within precharge")
        a(f"XMPI{g}{k}P {p} {n} VDD VDD sg13_lv_pmos w={S['pi_p']} l=0.13u  $ 2x the nMOS")
        a(f"Xw_p{g}{k} {p} VSS cparasitic c=12.4f  $ predecode line along 16 rows x 5.175 um (the drawn pitch) = 83 um at 0.15 fF/um")
a("Xw_act ACT VSS cparasitic c=13.2f  $ ACT along 17 rows x 5.175 um = 88 um at 0.15 fF/um")
def row(tag, top, mid, out, comment, src="VNEG"):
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
    a(f"XMR{tag}D2N {out} {d1} {src} VSS sg13_lv_nmos w={S['d2_n']} l=0.13u  $ WLN pull-down (select), source on {src}: 10-90 % <= 0.3 ns at ss into 32 gates + 17.6 fF")
    a(f"XMR{tag}D2P {out} {d1} VDD VDD sg13_lv_pmos w={S['d2_p']} l=0.13u  $ WLN pull-up (deselect): 2x the nMOS for the same edge")
for i in range(16):
    row(str(i), f"P0_{i%4}", f"P1_{i//4}", f"WLN{i}", f"row {i}: P0_{i%4} (A1A0 = {i%4}) and P1_{i//4} (A3A2 = {i//4})")
row("D", "SEEN", "VDD", "WLDUM", "dummy row: same NAND3 and driver; SEEN in the top input's place, middle input tied high", "VSD")
a(f"XMSWD VSD VDD VSS VSS sg13_lv_nmos w={S['sw_n']} l=0.13u  $ the dummy's match of the assist switch MSW (always on), so WLDUM falls as a real row does")
a("* ---- dummy line load, the same as a real row's: 32 access-pMOS gates (w=0.45u l=0.13u, gate only:")
a("* drain, source and bulk on VDD) and 16 cells x 1.10 fF = 17.6 fF of wire (the drawn tile's extracted wordline)")
for j in range(32):
    a(f"XGD{j} VDD WLDUM VDD VDD sg13_lv_pmos w=0.45u l=0.13u  $ dummy access gate {j+1} of 32, the cell's P5/P6 size")
a("Xw_dum WLDUM VSS cparasitic c=17.6f  $ dummy wordline wire, 16 cells x 1.10 fF")
a("* ---- write assist. SWG = NAND3(ACT, WACT, WACT delayed): falls (switch MSW off) about 0.5 ns")
a("* after WACT rises, once the selected WLN is at VSS, and rises at once when ACT or WACT falls, one")
a("* stage after ACT, before the row's own driver (three stages) lets the wordline go. SWG goes to")
a("* VSS, not to VNEG: a switch gate pulled to VNEG dumped its charge there and lifted VNEG by 0.17 V")
a("* in a first try; while VNEG is boosted MSW sees VGS = the depth (0.1-0.15 V), below threshold.")
a("* BDRV = SWG two stages later: the capacitor pulls only once the switch is off, and lets go")
a("* after it is on again. (A release on WACT through three stages let the selected row close first,")
a("* and its falling driver gate coupled VNEG 0.02 V deeper.)")
a(f"XMAD1N AD1 WACT VSS VSS sg13_lv_nmos w=0.15u l=0.5u  $ delay stage: long channel, slow")
a(f"XMAD1P AD1 WACT VDD VDD sg13_lv_pmos w=0.3u l=0.5u  $ delay stage")
a(f"XMAD2N AD2 AD1 VSS VSS sg13_lv_nmos w=0.15u l=0.5u  $ delay stage")
a(f"XMAD2P AD2 AD1 VDD VDD sg13_lv_pmos w=0.3u l=0.5u  $ delay stage")
a(f"XMAD3N AD3 AD2 VSS VSS sg13_lv_nmos w=0.15u l=0.5u  $ delay stage")
a(f"XMAD3P AD3 AD2 VDD VDD sg13_lv_pmos w=0.3u l=0.5u  $ delay stage")
a(f"XMAD4N AD4 AD3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ last stage, short channel: drives the NAND3's 1.2 um top gate firmly")
a(f"XMAD4P AD4 AD3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ AD4 = WACT delayed (a long-channel stage here let the NAND3's rising inner node kick AD4 0.2 V above VDD)")
a(dev("MSGN1", "SWG", "AD4", "SGX", "VSS", "n", "1.2u", False, True, "NAND3 stack, top: WACT delayed, the late rising input; drives MSW's 4 um gate (about 7 fF) and BD2"))
a(dev("MSGN2", "SGX", "WACT", "SGY", "VSS", "n", "1.2u", True, True, "NAND3 stack, middle"))
a(dev("MSGN3", "SGY", "ACT", "VSS", "VSS", "n", "1.2u", True, False, "NAND3 stack, bottom: ACT, the first to fall, so the stack's inner nodes are cut from VSS first and follow SWG up (with ACT on top they floated at 0 and the falling gates coupled them to -0.26 V: 1.56 V across the top device at 1.32 V)"))
a("XMSGP1 SWG ACT VDD VDD sg13_lv_pmos w=1.2u l=0.13u  $ NAND3 pull-up on ACT: the switch back on one stage after ACT falls")
a("XMSGP2 SWG WACT VDD VDD sg13_lv_pmos w=1.2u l=0.13u  $ NAND3 pull-up on WACT")
a("XMSGP3 SWG AD4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ NAND3 pull-up on WACT delayed")
a(f"XMSW VNEG SWG VSS VSS sg13_lv_nmos w={S['sw_n']} l=0.13u  $ assist switch: holds VNEG at VSS; carries the selected WLN's fall, 4x the driver so the edge stays <= 0.3 ns at ss")
a("XMBD1N BD2 SWG VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ capacitor driver, stage 1: after SWG")
a("XMBD1P BD2 SWG VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ 2x the nMOS")
a("XMBD2N BDRV BD2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u  $ capacitor driver, stage 2: BDRV falls VDD -> 0 after the switch is off")
a("XMBD2P BDRV BD2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u  $ 2x the nMOS")
a(f"XCB VNEG BDRV cap_cmim w={S['cb_w']} l={S['cb_l']}  $ assist capacitor: sets the depth, -VDD x CB / (CB + about 60 fF of WLN and VNEG)")
a("Xw_vneg VNEG VSS cparasitic c=5.1f  $ VNEG along the 17 drivers, 34 um at 0.15 fF/um")
a(".ends rowdec")
_text = "\n".join(L) + "\n"
_lines = _text.split('\n')
_lines.insert(0, "* GENERATED by scripts/gen_rowdec.py: do not edit, edit the generator and rerun it.")
with open(_os.path.join(_ROOT, 'spice/rowdec.sp'), 'w') as _f:
    _f.write('\n'.join(_lines))
