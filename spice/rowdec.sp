* rowdec: row decoder of rhbd_sram16x16 (16 wordlines, active low) with address latches and a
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
+ WLN8 WLN9 WLN10 WLN11 WLN12 WLN13 WLN14 WLN15 WLDUM VDD VSS
* ---- latch clock: PRENB = not PREN, drives the 8 clocked-inverter gates of the four latches
XMCKN PRENB PREN VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ 8 small gates + 8 um of wire: minimum-ish
XMCKP PRENB PREN VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ 2x the nMOS for a balanced edge
Xw_prenb PRENB VSS cparasitic c=1.2f  $ wire along the four latches, about 8 um
* ---- address latch 0: clocked inverter in (on while PREN low), inverter out, clocked inverter
* feedback (on while PREN high). AB0 = latched not A0, AL0 = latched A0.
XMLI0P1 LIP0 A0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.03p pd=0.2u as=0.102p ps=1.28u  $ input stack, data pMOS: minimum; 10 ns to settle
XMLI0P2 AB0 PREN LIP0 VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=0.03p ps=0.2u  $ input stack, clock pMOS: on while PREN low
XMLI0N2 AB0 PRENB LIN0 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=0.03p ps=0.2u  $ input stack, clock nMOS: on while PREN low
XMLI0N1 LIN0 A0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.03p pd=0.2u as=0.102p ps=1.28u  $ input stack, data nMOS: minimum-ish
XMLO0N AL0 AB0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ output inverter: drives 2 NAND2 gates + feedback
XMLO0P AL0 AB0 VDD VDD sg13_lv_pmos w=0.45u l=0.13u  $ 1.5x the nMOS
XMLF0P1 LFP0 AL0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.015p pd=0.2u as=0.051p ps=0.98u  $ feedback stack: minimum, only holds AB (no fight: clocked)
XMLF0P2 AB0 PRENB LFP0 VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p pd=0.98u as=0.015p ps=0.2u  $ feedback clock pMOS: on while PREN high
XMLF0N2 AB0 PREN LFN0 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p pd=0.98u as=0.015p ps=0.2u  $ feedback clock nMOS: on while PREN high
XMLF0N1 LFN0 AL0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.015p pd=0.2u as=0.051p ps=0.98u  $ feedback stack: minimum
* ---- address latch 1: clocked inverter in (on while PREN low), inverter out, clocked inverter
* feedback (on while PREN high). AB1 = latched not A1, AL1 = latched A1.
XMLI1P1 LIP1 A1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.03p pd=0.2u as=0.102p ps=1.28u  $ input stack, data pMOS: minimum; 10 ns to settle
XMLI1P2 AB1 PREN LIP1 VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=0.03p ps=0.2u  $ input stack, clock pMOS: on while PREN low
XMLI1N2 AB1 PRENB LIN1 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=0.03p ps=0.2u  $ input stack, clock nMOS: on while PREN low
XMLI1N1 LIN1 A1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.03p pd=0.2u as=0.102p ps=1.28u  $ input stack, data nMOS: minimum-ish
XMLO1N AL1 AB1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ output inverter: drives 2 NAND2 gates + feedback
XMLO1P AL1 AB1 VDD VDD sg13_lv_pmos w=0.45u l=0.13u  $ 1.5x the nMOS
XMLF1P1 LFP1 AL1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.015p pd=0.2u as=0.051p ps=0.98u  $ feedback stack: minimum, only holds AB (no fight: clocked)
XMLF1P2 AB1 PRENB LFP1 VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p pd=0.98u as=0.015p ps=0.2u  $ feedback clock pMOS: on while PREN high
XMLF1N2 AB1 PREN LFN1 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p pd=0.98u as=0.015p ps=0.2u  $ feedback clock nMOS: on while PREN high
XMLF1N1 LFN1 AL1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.015p pd=0.2u as=0.051p ps=0.98u  $ feedback stack: minimum
* ---- address latch 2: clocked inverter in (on while PREN low), inverter out, clocked inverter
* feedback (on while PREN high). AB2 = latched not A2, AL2 = latched A2.
XMLI2P1 LIP2 A2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.03p pd=0.2u as=0.102p ps=1.28u  $ input stack, data pMOS: minimum; 10 ns to settle
XMLI2P2 AB2 PREN LIP2 VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=0.03p ps=0.2u  $ input stack, clock pMOS: on while PREN low
XMLI2N2 AB2 PRENB LIN2 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=0.03p ps=0.2u  $ input stack, clock nMOS: on while PREN low
XMLI2N1 LIN2 A2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.03p pd=0.2u as=0.102p ps=1.28u  $ input stack, data nMOS: minimum-ish
XMLO2N AL2 AB2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ output inverter: drives 2 NAND2 gates + feedback
XMLO2P AL2 AB2 VDD VDD sg13_lv_pmos w=0.45u l=0.13u  $ 1.5x the nMOS
XMLF2P1 LFP2 AL2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.015p pd=0.2u as=0.051p ps=0.98u  $ feedback stack: minimum, only holds AB (no fight: clocked)
XMLF2P2 AB2 PRENB LFP2 VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p pd=0.98u as=0.015p ps=0.2u  $ feedback clock pMOS: on while PREN high
XMLF2N2 AB2 PREN LFN2 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p pd=0.98u as=0.015p ps=0.2u  $ feedback clock nMOS: on while PREN high
XMLF2N1 LFN2 AL2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.015p pd=0.2u as=0.051p ps=0.98u  $ feedback stack: minimum
* ---- address latch 3: clocked inverter in (on while PREN low), inverter out, clocked inverter
* feedback (on while PREN high). AB3 = latched not A3, AL3 = latched A3.
XMLI3P1 LIP3 A3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.03p pd=0.2u as=0.102p ps=1.28u  $ input stack, data pMOS: minimum; 10 ns to settle
XMLI3P2 AB3 PREN LIP3 VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=0.03p ps=0.2u  $ input stack, clock pMOS: on while PREN low
XMLI3N2 AB3 PRENB LIN3 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=0.03p ps=0.2u  $ input stack, clock nMOS: on while PREN low
XMLI3N1 LIN3 A3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.03p pd=0.2u as=0.102p ps=1.28u  $ input stack, data nMOS: minimum-ish
XMLO3N AL3 AB3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ output inverter: drives 2 NAND2 gates + feedback
XMLO3P AL3 AB3 VDD VDD sg13_lv_pmos w=0.45u l=0.13u  $ 1.5x the nMOS
XMLF3P1 LFP3 AL3 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.015p pd=0.2u as=0.051p ps=0.98u  $ feedback stack: minimum, only holds AB (no fight: clocked)
XMLF3P2 AB3 PRENB LFP3 VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p pd=0.98u as=0.015p ps=0.2u  $ feedback clock pMOS: on while PREN high
XMLF3N2 AB3 PREN LFN3 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p pd=0.98u as=0.015p ps=0.2u  $ feedback clock nMOS: on while PREN high
XMLF3N1 LFN3 AL3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.015p pd=0.2u as=0.051p ps=0.98u  $ feedback stack: minimum
* ---- predecoder 0: (A1,A0) -> P0_0..P0_3, one-hot, active high (line k: A1A0 = k)
XMPD00N1 PN0_0 AB1 PS0_0 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=0.03p ps=0.2u  $ NAND2 stack: minimum-ish, drives one inverter
XMPD00N0 PS0_0 AB0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.03p pd=0.2u as=0.102p ps=1.28u  $ NAND2 stack
XMPD00P1 PN0_0 AB1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ NAND2 pull-up: minimum-ish
XMPD00P0 PN0_0 AB0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ NAND2 pull-up
XMPI00N P0_0 PN0_0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ line driver: 4 NAND3 inputs + 32 um wire, settles within precharge
XMPI00P P0_0 PN0_0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ 2x the nMOS
Xw_p00 P0_0 VSS cparasitic c=4.8f  $ predecode line along 16 rows x 2 um = 32 um at 0.15 fF/um
XMPD01N1 PN0_1 AB1 PS0_1 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=0.03p ps=0.2u  $ NAND2 stack: minimum-ish, drives one inverter
XMPD01N0 PS0_1 AL0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.03p pd=0.2u as=0.102p ps=1.28u  $ NAND2 stack
XMPD01P1 PN0_1 AB1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ NAND2 pull-up: minimum-ish
XMPD01P0 PN0_1 AL0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ NAND2 pull-up
XMPI01N P0_1 PN0_1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ line driver: 4 NAND3 inputs + 32 um wire, settles within precharge
XMPI01P P0_1 PN0_1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ 2x the nMOS
Xw_p01 P0_1 VSS cparasitic c=4.8f  $ predecode line along 16 rows x 2 um = 32 um at 0.15 fF/um
XMPD02N1 PN0_2 AL1 PS0_2 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=0.03p ps=0.2u  $ NAND2 stack: minimum-ish, drives one inverter
XMPD02N0 PS0_2 AB0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.03p pd=0.2u as=0.102p ps=1.28u  $ NAND2 stack
XMPD02P1 PN0_2 AL1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ NAND2 pull-up: minimum-ish
XMPD02P0 PN0_2 AB0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ NAND2 pull-up
XMPI02N P0_2 PN0_2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ line driver: 4 NAND3 inputs + 32 um wire, settles within precharge
XMPI02P P0_2 PN0_2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ 2x the nMOS
Xw_p02 P0_2 VSS cparasitic c=4.8f  $ predecode line along 16 rows x 2 um = 32 um at 0.15 fF/um
XMPD03N1 PN0_3 AL1 PS0_3 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=0.03p ps=0.2u  $ NAND2 stack: minimum-ish, drives one inverter
XMPD03N0 PS0_3 AL0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.03p pd=0.2u as=0.102p ps=1.28u  $ NAND2 stack
XMPD03P1 PN0_3 AL1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ NAND2 pull-up: minimum-ish
XMPD03P0 PN0_3 AL0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ NAND2 pull-up
XMPI03N P0_3 PN0_3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ line driver: 4 NAND3 inputs + 32 um wire, settles within precharge
XMPI03P P0_3 PN0_3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ 2x the nMOS
Xw_p03 P0_3 VSS cparasitic c=4.8f  $ predecode line along 16 rows x 2 um = 32 um at 0.15 fF/um
* ---- predecoder 1: (A3,A2) -> P1_0..P1_3, one-hot, active high (line k: A3A2 = k)
XMPD10N1 PN1_0 AB3 PS1_0 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=0.03p ps=0.2u  $ NAND2 stack: minimum-ish, drives one inverter
XMPD10N0 PS1_0 AB2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.03p pd=0.2u as=0.102p ps=1.28u  $ NAND2 stack
XMPD10P1 PN1_0 AB3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ NAND2 pull-up: minimum-ish
XMPD10P0 PN1_0 AB2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ NAND2 pull-up
XMPI10N P1_0 PN1_0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ line driver: 4 NAND3 inputs + 32 um wire, settles within precharge
XMPI10P P1_0 PN1_0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ 2x the nMOS
Xw_p10 P1_0 VSS cparasitic c=4.8f  $ predecode line along 16 rows x 2 um = 32 um at 0.15 fF/um
XMPD11N1 PN1_1 AB3 PS1_1 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=0.03p ps=0.2u  $ NAND2 stack: minimum-ish, drives one inverter
XMPD11N0 PS1_1 AL2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.03p pd=0.2u as=0.102p ps=1.28u  $ NAND2 stack
XMPD11P1 PN1_1 AB3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ NAND2 pull-up: minimum-ish
XMPD11P0 PN1_1 AL2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ NAND2 pull-up
XMPI11N P1_1 PN1_1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ line driver: 4 NAND3 inputs + 32 um wire, settles within precharge
XMPI11P P1_1 PN1_1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ 2x the nMOS
Xw_p11 P1_1 VSS cparasitic c=4.8f  $ predecode line along 16 rows x 2 um = 32 um at 0.15 fF/um
XMPD12N1 PN1_2 AL3 PS1_2 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=0.03p ps=0.2u  $ NAND2 stack: minimum-ish, drives one inverter
XMPD12N0 PS1_2 AB2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.03p pd=0.2u as=0.102p ps=1.28u  $ NAND2 stack
XMPD12P1 PN1_2 AL3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ NAND2 pull-up: minimum-ish
XMPD12P0 PN1_2 AB2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ NAND2 pull-up
XMPI12N P1_2 PN1_2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ line driver: 4 NAND3 inputs + 32 um wire, settles within precharge
XMPI12P P1_2 PN1_2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ 2x the nMOS
Xw_p12 P1_2 VSS cparasitic c=4.8f  $ predecode line along 16 rows x 2 um = 32 um at 0.15 fF/um
XMPD13N1 PN1_3 AL3 PS1_3 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=0.03p ps=0.2u  $ NAND2 stack: minimum-ish, drives one inverter
XMPD13N0 PS1_3 AL2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.03p pd=0.2u as=0.102p ps=1.28u  $ NAND2 stack
XMPD13P1 PN1_3 AL3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ NAND2 pull-up: minimum-ish
XMPD13P0 PN1_3 AL2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ NAND2 pull-up
XMPI13N P1_3 PN1_3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ line driver: 4 NAND3 inputs + 32 um wire, settles within precharge
XMPI13P P1_3 PN1_3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ 2x the nMOS
Xw_p13 P1_3 VSS cparasitic c=4.8f  $ predecode line along 16 rows x 2 um = 32 um at 0.15 fF/um
Xw_act ACT VSS cparasitic c=5.1f  $ ACT along 17 rows x 2 um = 34 um at 0.15 fF/um
* ---- row 0: P0_0 (A1A0 = 0) and P1_0 (A3A2 = 0)
XMR0N3 ND0 P0_0 NX0 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=0.03p ps=0.2u  $ NAND3 stack, top: 2x minimum for a 3-stack; small to keep ACT's load low
XMR0N2 NX0 P1_0 NY0 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.03p pd=0.2u as=0.03p ps=0.2u  $ NAND3 stack, middle
XMR0N1 NY0 ACT VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.03p pd=0.2u as=0.102p ps=1.28u  $ NAND3 stack, bottom: ACT, the late input
XMR0P3 ND0 P0_0 VDD VDD sg13_lv_pmos w=0.2u l=0.13u  $ NAND3 pull-up: small, keeps ACT's load low
XMR0P2 ND0 P1_0 VDD VDD sg13_lv_pmos w=0.2u l=0.13u  $ NAND3 pull-up
XMR0P1 ND0 ACT VDD VDD sg13_lv_pmos w=0.2u l=0.13u  $ NAND3 pull-up on ACT: deselect edge
XMR0D1N D10 ND0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ driver stage 1: fan-out about 3 into stage 2
XMR0D1P D10 ND0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ 2x the nMOS
XMR0D2N WLN0 D10 VSS VSS sg13_lv_nmos w=1.0u l=0.13u  $ WLN pull-down (select): 10-90 % <= 0.3 ns at ss into 32 gates + 14.4 fF
XMR0D2P WLN0 D10 VDD VDD sg13_lv_pmos w=2.0u l=0.13u  $ WLN pull-up (deselect): 2x the nMOS for the same edge
* ---- row 1: P0_1 (A1A0 = 1) and P1_0 (A3A2 = 0)
XMR1N3 ND1 P0_1 NX1 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=0.03p ps=0.2u  $ NAND3 stack, top: 2x minimum for a 3-stack; small to keep ACT's load low
XMR1N2 NX1 P1_0 NY1 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.03p pd=0.2u as=0.03p ps=0.2u  $ NAND3 stack, middle
XMR1N1 NY1 ACT VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.03p pd=0.2u as=0.102p ps=1.28u  $ NAND3 stack, bottom: ACT, the late input
XMR1P3 ND1 P0_1 VDD VDD sg13_lv_pmos w=0.2u l=0.13u  $ NAND3 pull-up: small, keeps ACT's load low
XMR1P2 ND1 P1_0 VDD VDD sg13_lv_pmos w=0.2u l=0.13u  $ NAND3 pull-up
XMR1P1 ND1 ACT VDD VDD sg13_lv_pmos w=0.2u l=0.13u  $ NAND3 pull-up on ACT: deselect edge
XMR1D1N D11 ND1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ driver stage 1: fan-out about 3 into stage 2
XMR1D1P D11 ND1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ 2x the nMOS
XMR1D2N WLN1 D11 VSS VSS sg13_lv_nmos w=1.0u l=0.13u  $ WLN pull-down (select): 10-90 % <= 0.3 ns at ss into 32 gates + 14.4 fF
XMR1D2P WLN1 D11 VDD VDD sg13_lv_pmos w=2.0u l=0.13u  $ WLN pull-up (deselect): 2x the nMOS for the same edge
* ---- row 2: P0_2 (A1A0 = 2) and P1_0 (A3A2 = 0)
XMR2N3 ND2 P0_2 NX2 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=0.03p ps=0.2u  $ NAND3 stack, top: 2x minimum for a 3-stack; small to keep ACT's load low
XMR2N2 NX2 P1_0 NY2 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.03p pd=0.2u as=0.03p ps=0.2u  $ NAND3 stack, middle
XMR2N1 NY2 ACT VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.03p pd=0.2u as=0.102p ps=1.28u  $ NAND3 stack, bottom: ACT, the late input
XMR2P3 ND2 P0_2 VDD VDD sg13_lv_pmos w=0.2u l=0.13u  $ NAND3 pull-up: small, keeps ACT's load low
XMR2P2 ND2 P1_0 VDD VDD sg13_lv_pmos w=0.2u l=0.13u  $ NAND3 pull-up
XMR2P1 ND2 ACT VDD VDD sg13_lv_pmos w=0.2u l=0.13u  $ NAND3 pull-up on ACT: deselect edge
XMR2D1N D12 ND2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ driver stage 1: fan-out about 3 into stage 2
XMR2D1P D12 ND2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ 2x the nMOS
XMR2D2N WLN2 D12 VSS VSS sg13_lv_nmos w=1.0u l=0.13u  $ WLN pull-down (select): 10-90 % <= 0.3 ns at ss into 32 gates + 14.4 fF
XMR2D2P WLN2 D12 VDD VDD sg13_lv_pmos w=2.0u l=0.13u  $ WLN pull-up (deselect): 2x the nMOS for the same edge
* ---- row 3: P0_3 (A1A0 = 3) and P1_0 (A3A2 = 0)
XMR3N3 ND3 P0_3 NX3 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=0.03p ps=0.2u  $ NAND3 stack, top: 2x minimum for a 3-stack; small to keep ACT's load low
XMR3N2 NX3 P1_0 NY3 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.03p pd=0.2u as=0.03p ps=0.2u  $ NAND3 stack, middle
XMR3N1 NY3 ACT VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.03p pd=0.2u as=0.102p ps=1.28u  $ NAND3 stack, bottom: ACT, the late input
XMR3P3 ND3 P0_3 VDD VDD sg13_lv_pmos w=0.2u l=0.13u  $ NAND3 pull-up: small, keeps ACT's load low
XMR3P2 ND3 P1_0 VDD VDD sg13_lv_pmos w=0.2u l=0.13u  $ NAND3 pull-up
XMR3P1 ND3 ACT VDD VDD sg13_lv_pmos w=0.2u l=0.13u  $ NAND3 pull-up on ACT: deselect edge
XMR3D1N D13 ND3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ driver stage 1: fan-out about 3 into stage 2
XMR3D1P D13 ND3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ 2x the nMOS
XMR3D2N WLN3 D13 VSS VSS sg13_lv_nmos w=1.0u l=0.13u  $ WLN pull-down (select): 10-90 % <= 0.3 ns at ss into 32 gates + 14.4 fF
XMR3D2P WLN3 D13 VDD VDD sg13_lv_pmos w=2.0u l=0.13u  $ WLN pull-up (deselect): 2x the nMOS for the same edge
* ---- row 4: P0_0 (A1A0 = 0) and P1_1 (A3A2 = 1)
XMR4N3 ND4 P0_0 NX4 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=0.03p ps=0.2u  $ NAND3 stack, top: 2x minimum for a 3-stack; small to keep ACT's load low
XMR4N2 NX4 P1_1 NY4 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.03p pd=0.2u as=0.03p ps=0.2u  $ NAND3 stack, middle
XMR4N1 NY4 ACT VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.03p pd=0.2u as=0.102p ps=1.28u  $ NAND3 stack, bottom: ACT, the late input
XMR4P3 ND4 P0_0 VDD VDD sg13_lv_pmos w=0.2u l=0.13u  $ NAND3 pull-up: small, keeps ACT's load low
XMR4P2 ND4 P1_1 VDD VDD sg13_lv_pmos w=0.2u l=0.13u  $ NAND3 pull-up
XMR4P1 ND4 ACT VDD VDD sg13_lv_pmos w=0.2u l=0.13u  $ NAND3 pull-up on ACT: deselect edge
XMR4D1N D14 ND4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ driver stage 1: fan-out about 3 into stage 2
XMR4D1P D14 ND4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ 2x the nMOS
XMR4D2N WLN4 D14 VSS VSS sg13_lv_nmos w=1.0u l=0.13u  $ WLN pull-down (select): 10-90 % <= 0.3 ns at ss into 32 gates + 14.4 fF
XMR4D2P WLN4 D14 VDD VDD sg13_lv_pmos w=2.0u l=0.13u  $ WLN pull-up (deselect): 2x the nMOS for the same edge
* ---- row 5: P0_1 (A1A0 = 1) and P1_1 (A3A2 = 1)
XMR5N3 ND5 P0_1 NX5 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=0.03p ps=0.2u  $ NAND3 stack, top: 2x minimum for a 3-stack; small to keep ACT's load low
XMR5N2 NX5 P1_1 NY5 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.03p pd=0.2u as=0.03p ps=0.2u  $ NAND3 stack, middle
XMR5N1 NY5 ACT VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.03p pd=0.2u as=0.102p ps=1.28u  $ NAND3 stack, bottom: ACT, the late input
XMR5P3 ND5 P0_1 VDD VDD sg13_lv_pmos w=0.2u l=0.13u  $ NAND3 pull-up: small, keeps ACT's load low
XMR5P2 ND5 P1_1 VDD VDD sg13_lv_pmos w=0.2u l=0.13u  $ NAND3 pull-up
XMR5P1 ND5 ACT VDD VDD sg13_lv_pmos w=0.2u l=0.13u  $ NAND3 pull-up on ACT: deselect edge
XMR5D1N D15 ND5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ driver stage 1: fan-out about 3 into stage 2
XMR5D1P D15 ND5 VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ 2x the nMOS
XMR5D2N WLN5 D15 VSS VSS sg13_lv_nmos w=1.0u l=0.13u  $ WLN pull-down (select): 10-90 % <= 0.3 ns at ss into 32 gates + 14.4 fF
XMR5D2P WLN5 D15 VDD VDD sg13_lv_pmos w=2.0u l=0.13u  $ WLN pull-up (deselect): 2x the nMOS for the same edge
* ---- row 6: P0_2 (A1A0 = 2) and P1_1 (A3A2 = 1)
XMR6N3 ND6 P0_2 NX6 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=0.03p ps=0.2u  $ NAND3 stack, top: 2x minimum for a 3-stack; small to keep ACT's load low
XMR6N2 NX6 P1_1 NY6 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.03p pd=0.2u as=0.03p ps=0.2u  $ NAND3 stack, middle
XMR6N1 NY6 ACT VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.03p pd=0.2u as=0.102p ps=1.28u  $ NAND3 stack, bottom: ACT, the late input
XMR6P3 ND6 P0_2 VDD VDD sg13_lv_pmos w=0.2u l=0.13u  $ NAND3 pull-up: small, keeps ACT's load low
XMR6P2 ND6 P1_1 VDD VDD sg13_lv_pmos w=0.2u l=0.13u  $ NAND3 pull-up
XMR6P1 ND6 ACT VDD VDD sg13_lv_pmos w=0.2u l=0.13u  $ NAND3 pull-up on ACT: deselect edge
XMR6D1N D16 ND6 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ driver stage 1: fan-out about 3 into stage 2
XMR6D1P D16 ND6 VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ 2x the nMOS
XMR6D2N WLN6 D16 VSS VSS sg13_lv_nmos w=1.0u l=0.13u  $ WLN pull-down (select): 10-90 % <= 0.3 ns at ss into 32 gates + 14.4 fF
XMR6D2P WLN6 D16 VDD VDD sg13_lv_pmos w=2.0u l=0.13u  $ WLN pull-up (deselect): 2x the nMOS for the same edge
* ---- row 7: P0_3 (A1A0 = 3) and P1_1 (A3A2 = 1)
XMR7N3 ND7 P0_3 NX7 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=0.03p ps=0.2u  $ NAND3 stack, top: 2x minimum for a 3-stack; small to keep ACT's load low
XMR7N2 NX7 P1_1 NY7 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.03p pd=0.2u as=0.03p ps=0.2u  $ NAND3 stack, middle
XMR7N1 NY7 ACT VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.03p pd=0.2u as=0.102p ps=1.28u  $ NAND3 stack, bottom: ACT, the late input
XMR7P3 ND7 P0_3 VDD VDD sg13_lv_pmos w=0.2u l=0.13u  $ NAND3 pull-up: small, keeps ACT's load low
XMR7P2 ND7 P1_1 VDD VDD sg13_lv_pmos w=0.2u l=0.13u  $ NAND3 pull-up
XMR7P1 ND7 ACT VDD VDD sg13_lv_pmos w=0.2u l=0.13u  $ NAND3 pull-up on ACT: deselect edge
XMR7D1N D17 ND7 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ driver stage 1: fan-out about 3 into stage 2
XMR7D1P D17 ND7 VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ 2x the nMOS
XMR7D2N WLN7 D17 VSS VSS sg13_lv_nmos w=1.0u l=0.13u  $ WLN pull-down (select): 10-90 % <= 0.3 ns at ss into 32 gates + 14.4 fF
XMR7D2P WLN7 D17 VDD VDD sg13_lv_pmos w=2.0u l=0.13u  $ WLN pull-up (deselect): 2x the nMOS for the same edge
* ---- row 8: P0_0 (A1A0 = 0) and P1_2 (A3A2 = 2)
XMR8N3 ND8 P0_0 NX8 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=0.03p ps=0.2u  $ NAND3 stack, top: 2x minimum for a 3-stack; small to keep ACT's load low
XMR8N2 NX8 P1_2 NY8 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.03p pd=0.2u as=0.03p ps=0.2u  $ NAND3 stack, middle
XMR8N1 NY8 ACT VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.03p pd=0.2u as=0.102p ps=1.28u  $ NAND3 stack, bottom: ACT, the late input
XMR8P3 ND8 P0_0 VDD VDD sg13_lv_pmos w=0.2u l=0.13u  $ NAND3 pull-up: small, keeps ACT's load low
XMR8P2 ND8 P1_2 VDD VDD sg13_lv_pmos w=0.2u l=0.13u  $ NAND3 pull-up
XMR8P1 ND8 ACT VDD VDD sg13_lv_pmos w=0.2u l=0.13u  $ NAND3 pull-up on ACT: deselect edge
XMR8D1N D18 ND8 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ driver stage 1: fan-out about 3 into stage 2
XMR8D1P D18 ND8 VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ 2x the nMOS
XMR8D2N WLN8 D18 VSS VSS sg13_lv_nmos w=1.0u l=0.13u  $ WLN pull-down (select): 10-90 % <= 0.3 ns at ss into 32 gates + 14.4 fF
XMR8D2P WLN8 D18 VDD VDD sg13_lv_pmos w=2.0u l=0.13u  $ WLN pull-up (deselect): 2x the nMOS for the same edge
* ---- row 9: P0_1 (A1A0 = 1) and P1_2 (A3A2 = 2)
XMR9N3 ND9 P0_1 NX9 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=0.03p ps=0.2u  $ NAND3 stack, top: 2x minimum for a 3-stack; small to keep ACT's load low
XMR9N2 NX9 P1_2 NY9 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.03p pd=0.2u as=0.03p ps=0.2u  $ NAND3 stack, middle
XMR9N1 NY9 ACT VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.03p pd=0.2u as=0.102p ps=1.28u  $ NAND3 stack, bottom: ACT, the late input
XMR9P3 ND9 P0_1 VDD VDD sg13_lv_pmos w=0.2u l=0.13u  $ NAND3 pull-up: small, keeps ACT's load low
XMR9P2 ND9 P1_2 VDD VDD sg13_lv_pmos w=0.2u l=0.13u  $ NAND3 pull-up
XMR9P1 ND9 ACT VDD VDD sg13_lv_pmos w=0.2u l=0.13u  $ NAND3 pull-up on ACT: deselect edge
XMR9D1N D19 ND9 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ driver stage 1: fan-out about 3 into stage 2
XMR9D1P D19 ND9 VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ 2x the nMOS
XMR9D2N WLN9 D19 VSS VSS sg13_lv_nmos w=1.0u l=0.13u  $ WLN pull-down (select): 10-90 % <= 0.3 ns at ss into 32 gates + 14.4 fF
XMR9D2P WLN9 D19 VDD VDD sg13_lv_pmos w=2.0u l=0.13u  $ WLN pull-up (deselect): 2x the nMOS for the same edge
* ---- row 10: P0_2 (A1A0 = 2) and P1_2 (A3A2 = 2)
XMR10N3 ND10 P0_2 NX10 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=0.03p ps=0.2u  $ NAND3 stack, top: 2x minimum for a 3-stack; small to keep ACT's load low
XMR10N2 NX10 P1_2 NY10 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.03p pd=0.2u as=0.03p ps=0.2u  $ NAND3 stack, middle
XMR10N1 NY10 ACT VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.03p pd=0.2u as=0.102p ps=1.28u  $ NAND3 stack, bottom: ACT, the late input
XMR10P3 ND10 P0_2 VDD VDD sg13_lv_pmos w=0.2u l=0.13u  $ NAND3 pull-up: small, keeps ACT's load low
XMR10P2 ND10 P1_2 VDD VDD sg13_lv_pmos w=0.2u l=0.13u  $ NAND3 pull-up
XMR10P1 ND10 ACT VDD VDD sg13_lv_pmos w=0.2u l=0.13u  $ NAND3 pull-up on ACT: deselect edge
XMR10D1N D110 ND10 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ driver stage 1: fan-out about 3 into stage 2
XMR10D1P D110 ND10 VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ 2x the nMOS
XMR10D2N WLN10 D110 VSS VSS sg13_lv_nmos w=1.0u l=0.13u  $ WLN pull-down (select): 10-90 % <= 0.3 ns at ss into 32 gates + 14.4 fF
XMR10D2P WLN10 D110 VDD VDD sg13_lv_pmos w=2.0u l=0.13u  $ WLN pull-up (deselect): 2x the nMOS for the same edge
* ---- row 11: P0_3 (A1A0 = 3) and P1_2 (A3A2 = 2)
XMR11N3 ND11 P0_3 NX11 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=0.03p ps=0.2u  $ NAND3 stack, top: 2x minimum for a 3-stack; small to keep ACT's load low
XMR11N2 NX11 P1_2 NY11 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.03p pd=0.2u as=0.03p ps=0.2u  $ NAND3 stack, middle
XMR11N1 NY11 ACT VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.03p pd=0.2u as=0.102p ps=1.28u  $ NAND3 stack, bottom: ACT, the late input
XMR11P3 ND11 P0_3 VDD VDD sg13_lv_pmos w=0.2u l=0.13u  $ NAND3 pull-up: small, keeps ACT's load low
XMR11P2 ND11 P1_2 VDD VDD sg13_lv_pmos w=0.2u l=0.13u  $ NAND3 pull-up
XMR11P1 ND11 ACT VDD VDD sg13_lv_pmos w=0.2u l=0.13u  $ NAND3 pull-up on ACT: deselect edge
XMR11D1N D111 ND11 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ driver stage 1: fan-out about 3 into stage 2
XMR11D1P D111 ND11 VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ 2x the nMOS
XMR11D2N WLN11 D111 VSS VSS sg13_lv_nmos w=1.0u l=0.13u  $ WLN pull-down (select): 10-90 % <= 0.3 ns at ss into 32 gates + 14.4 fF
XMR11D2P WLN11 D111 VDD VDD sg13_lv_pmos w=2.0u l=0.13u  $ WLN pull-up (deselect): 2x the nMOS for the same edge
* ---- row 12: P0_0 (A1A0 = 0) and P1_3 (A3A2 = 3)
XMR12N3 ND12 P0_0 NX12 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=0.03p ps=0.2u  $ NAND3 stack, top: 2x minimum for a 3-stack; small to keep ACT's load low
XMR12N2 NX12 P1_3 NY12 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.03p pd=0.2u as=0.03p ps=0.2u  $ NAND3 stack, middle
XMR12N1 NY12 ACT VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.03p pd=0.2u as=0.102p ps=1.28u  $ NAND3 stack, bottom: ACT, the late input
XMR12P3 ND12 P0_0 VDD VDD sg13_lv_pmos w=0.2u l=0.13u  $ NAND3 pull-up: small, keeps ACT's load low
XMR12P2 ND12 P1_3 VDD VDD sg13_lv_pmos w=0.2u l=0.13u  $ NAND3 pull-up
XMR12P1 ND12 ACT VDD VDD sg13_lv_pmos w=0.2u l=0.13u  $ NAND3 pull-up on ACT: deselect edge
XMR12D1N D112 ND12 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ driver stage 1: fan-out about 3 into stage 2
XMR12D1P D112 ND12 VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ 2x the nMOS
XMR12D2N WLN12 D112 VSS VSS sg13_lv_nmos w=1.0u l=0.13u  $ WLN pull-down (select): 10-90 % <= 0.3 ns at ss into 32 gates + 14.4 fF
XMR12D2P WLN12 D112 VDD VDD sg13_lv_pmos w=2.0u l=0.13u  $ WLN pull-up (deselect): 2x the nMOS for the same edge
* ---- row 13: P0_1 (A1A0 = 1) and P1_3 (A3A2 = 3)
XMR13N3 ND13 P0_1 NX13 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=0.03p ps=0.2u  $ NAND3 stack, top: 2x minimum for a 3-stack; small to keep ACT's load low
XMR13N2 NX13 P1_3 NY13 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.03p pd=0.2u as=0.03p ps=0.2u  $ NAND3 stack, middle
XMR13N1 NY13 ACT VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.03p pd=0.2u as=0.102p ps=1.28u  $ NAND3 stack, bottom: ACT, the late input
XMR13P3 ND13 P0_1 VDD VDD sg13_lv_pmos w=0.2u l=0.13u  $ NAND3 pull-up: small, keeps ACT's load low
XMR13P2 ND13 P1_3 VDD VDD sg13_lv_pmos w=0.2u l=0.13u  $ NAND3 pull-up
XMR13P1 ND13 ACT VDD VDD sg13_lv_pmos w=0.2u l=0.13u  $ NAND3 pull-up on ACT: deselect edge
XMR13D1N D113 ND13 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ driver stage 1: fan-out about 3 into stage 2
XMR13D1P D113 ND13 VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ 2x the nMOS
XMR13D2N WLN13 D113 VSS VSS sg13_lv_nmos w=1.0u l=0.13u  $ WLN pull-down (select): 10-90 % <= 0.3 ns at ss into 32 gates + 14.4 fF
XMR13D2P WLN13 D113 VDD VDD sg13_lv_pmos w=2.0u l=0.13u  $ WLN pull-up (deselect): 2x the nMOS for the same edge
* ---- row 14: P0_2 (A1A0 = 2) and P1_3 (A3A2 = 3)
XMR14N3 ND14 P0_2 NX14 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=0.03p ps=0.2u  $ NAND3 stack, top: 2x minimum for a 3-stack; small to keep ACT's load low
XMR14N2 NX14 P1_3 NY14 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.03p pd=0.2u as=0.03p ps=0.2u  $ NAND3 stack, middle
XMR14N1 NY14 ACT VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.03p pd=0.2u as=0.102p ps=1.28u  $ NAND3 stack, bottom: ACT, the late input
XMR14P3 ND14 P0_2 VDD VDD sg13_lv_pmos w=0.2u l=0.13u  $ NAND3 pull-up: small, keeps ACT's load low
XMR14P2 ND14 P1_3 VDD VDD sg13_lv_pmos w=0.2u l=0.13u  $ NAND3 pull-up
XMR14P1 ND14 ACT VDD VDD sg13_lv_pmos w=0.2u l=0.13u  $ NAND3 pull-up on ACT: deselect edge
XMR14D1N D114 ND14 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ driver stage 1: fan-out about 3 into stage 2
XMR14D1P D114 ND14 VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ 2x the nMOS
XMR14D2N WLN14 D114 VSS VSS sg13_lv_nmos w=1.0u l=0.13u  $ WLN pull-down (select): 10-90 % <= 0.3 ns at ss into 32 gates + 14.4 fF
XMR14D2P WLN14 D114 VDD VDD sg13_lv_pmos w=2.0u l=0.13u  $ WLN pull-up (deselect): 2x the nMOS for the same edge
* ---- row 15: P0_3 (A1A0 = 3) and P1_3 (A3A2 = 3)
XMR15N3 ND15 P0_3 NX15 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=0.03p ps=0.2u  $ NAND3 stack, top: 2x minimum for a 3-stack; small to keep ACT's load low
XMR15N2 NX15 P1_3 NY15 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.03p pd=0.2u as=0.03p ps=0.2u  $ NAND3 stack, middle
XMR15N1 NY15 ACT VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.03p pd=0.2u as=0.102p ps=1.28u  $ NAND3 stack, bottom: ACT, the late input
XMR15P3 ND15 P0_3 VDD VDD sg13_lv_pmos w=0.2u l=0.13u  $ NAND3 pull-up: small, keeps ACT's load low
XMR15P2 ND15 P1_3 VDD VDD sg13_lv_pmos w=0.2u l=0.13u  $ NAND3 pull-up
XMR15P1 ND15 ACT VDD VDD sg13_lv_pmos w=0.2u l=0.13u  $ NAND3 pull-up on ACT: deselect edge
XMR15D1N D115 ND15 VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ driver stage 1: fan-out about 3 into stage 2
XMR15D1P D115 ND15 VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ 2x the nMOS
XMR15D2N WLN15 D115 VSS VSS sg13_lv_nmos w=1.0u l=0.13u  $ WLN pull-down (select): 10-90 % <= 0.3 ns at ss into 32 gates + 14.4 fF
XMR15D2P WLN15 D115 VDD VDD sg13_lv_pmos w=2.0u l=0.13u  $ WLN pull-up (deselect): 2x the nMOS for the same edge
* ---- dummy row: same NAND3 and driver; SEEN in the top input's place, middle input tied high
XMRDN3 NDD SEEN NXD VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=0.03p ps=0.2u  $ NAND3 stack, top: 2x minimum for a 3-stack; small to keep ACT's load low
XMRDN2 NXD VDD NYD VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.03p pd=0.2u as=0.03p ps=0.2u  $ NAND3 stack, middle
XMRDN1 NYD ACT VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.03p pd=0.2u as=0.102p ps=1.28u  $ NAND3 stack, bottom: ACT, the late input
XMRDP3 NDD SEEN VDD VDD sg13_lv_pmos w=0.2u l=0.13u  $ NAND3 pull-up: small, keeps ACT's load low
XMRDP2 NDD VDD VDD VDD sg13_lv_pmos w=0.2u l=0.13u  $ NAND3 pull-up
XMRDP1 NDD ACT VDD VDD sg13_lv_pmos w=0.2u l=0.13u  $ NAND3 pull-up on ACT: deselect edge
XMRDD1N D1D NDD VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ driver stage 1: fan-out about 3 into stage 2
XMRDD1P D1D NDD VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ 2x the nMOS
XMRDD2N WLDUM D1D VSS VSS sg13_lv_nmos w=1.0u l=0.13u  $ WLN pull-down (select): 10-90 % <= 0.3 ns at ss into 32 gates + 14.4 fF
XMRDD2P WLDUM D1D VDD VDD sg13_lv_pmos w=2.0u l=0.13u  $ WLN pull-up (deselect): 2x the nMOS for the same edge
* ---- dummy line load, the same as a real row's: 32 access-pMOS gates (w=0.3u l=0.13u, gate only:
* drain, source and bulk on VDD) and 16 cells x 0.9 fF = 14.4 fF of wire
XGD0 VDD WLDUM VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ dummy access gate 1 of 32, the cell's P5/P6 size
XGD1 VDD WLDUM VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ dummy access gate 2 of 32, the cell's P5/P6 size
XGD2 VDD WLDUM VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ dummy access gate 3 of 32, the cell's P5/P6 size
XGD3 VDD WLDUM VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ dummy access gate 4 of 32, the cell's P5/P6 size
XGD4 VDD WLDUM VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ dummy access gate 5 of 32, the cell's P5/P6 size
XGD5 VDD WLDUM VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ dummy access gate 6 of 32, the cell's P5/P6 size
XGD6 VDD WLDUM VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ dummy access gate 7 of 32, the cell's P5/P6 size
XGD7 VDD WLDUM VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ dummy access gate 8 of 32, the cell's P5/P6 size
XGD8 VDD WLDUM VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ dummy access gate 9 of 32, the cell's P5/P6 size
XGD9 VDD WLDUM VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ dummy access gate 10 of 32, the cell's P5/P6 size
XGD10 VDD WLDUM VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ dummy access gate 11 of 32, the cell's P5/P6 size
XGD11 VDD WLDUM VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ dummy access gate 12 of 32, the cell's P5/P6 size
XGD12 VDD WLDUM VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ dummy access gate 13 of 32, the cell's P5/P6 size
XGD13 VDD WLDUM VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ dummy access gate 14 of 32, the cell's P5/P6 size
XGD14 VDD WLDUM VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ dummy access gate 15 of 32, the cell's P5/P6 size
XGD15 VDD WLDUM VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ dummy access gate 16 of 32, the cell's P5/P6 size
XGD16 VDD WLDUM VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ dummy access gate 17 of 32, the cell's P5/P6 size
XGD17 VDD WLDUM VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ dummy access gate 18 of 32, the cell's P5/P6 size
XGD18 VDD WLDUM VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ dummy access gate 19 of 32, the cell's P5/P6 size
XGD19 VDD WLDUM VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ dummy access gate 20 of 32, the cell's P5/P6 size
XGD20 VDD WLDUM VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ dummy access gate 21 of 32, the cell's P5/P6 size
XGD21 VDD WLDUM VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ dummy access gate 22 of 32, the cell's P5/P6 size
XGD22 VDD WLDUM VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ dummy access gate 23 of 32, the cell's P5/P6 size
XGD23 VDD WLDUM VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ dummy access gate 24 of 32, the cell's P5/P6 size
XGD24 VDD WLDUM VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ dummy access gate 25 of 32, the cell's P5/P6 size
XGD25 VDD WLDUM VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ dummy access gate 26 of 32, the cell's P5/P6 size
XGD26 VDD WLDUM VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ dummy access gate 27 of 32, the cell's P5/P6 size
XGD27 VDD WLDUM VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ dummy access gate 28 of 32, the cell's P5/P6 size
XGD28 VDD WLDUM VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ dummy access gate 29 of 32, the cell's P5/P6 size
XGD29 VDD WLDUM VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ dummy access gate 30 of 32, the cell's P5/P6 size
XGD30 VDD WLDUM VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ dummy access gate 31 of 32, the cell's P5/P6 size
XGD31 VDD WLDUM VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ dummy access gate 32 of 32, the cell's P5/P6 size
Xw_dum WLDUM VSS cparasitic c=14.4f  $ dummy wordline wire, 16 cells x 0.9 fF
.ends rowdec
