* ctrl: clock phases of rhbd_sram16x16 (static CMOS, no delay elements other than gates).
*   CLK   20 ns cycle: high = precharge (first 10 ns), low = access
*   WE    write enable from the host; changes right at CLK rise; latched here, transparent only
*         while PREN is low
*   SE    sense enable (input, from the SE delay); sets the SE-fired latch SEF
*   PREN  precharge, low = on.     Rises when CLK falls; falls after CLK rises once the wordlines
*         are closed, judged on a replica of the row decoder's ACT -> WLN path (below).
*   ACT   wordline phase.          Rises only after PREN has risen (it is made from PREN itself,
*         delayed by three inverters, so the order holds by construction at every corner); falls
*         at CLK rise, or in a read once SE has fired (SEF), which closes the read wordline.
*   WACT  write phase = ACT and latched WE.
*   SEEN  read cycle = not latched WE; a level, valid long before ACT rises.
* PREN = not (CLK and RDONE): RDONE is the replica wordline RWLN, high (closed), seen through four
* inverters. The replica is the row decoder's NAND3 (ACT in the same, bottom, place; the other two
* inputs tied high) and its two-inverter driver, the last stage at a quarter of the size on a quarter
* of a row's load (8 access gates + 3.6 fF), the earlier stages full size and loaded as in rowdec.
* It tracks the real ACT -> WLN rise over process, supply and temperature; the four inverters after
* it, the NAND2 and the PREN buffer are the margin.
* ACT = CLKlow and not SEF and PREN(delayed): NOR3(CLK, SEF, PRDB) and two inverters.
* Stack diffusions: a contacted end is w x 0.34 um (the kit's z1), perimeter 2(w+0.34 um); each
* side of an uncontacted 0.2 um gap between two series gates gets half: w x 0.1 um, 0.2 um.
* Simulated (benches/decctrl.sp with rowdec and full wordline loads, schematic, 2026-12-23), worst of
* six cycles; PREN rise (90 %) -> selected WLN fall (90 %) / WLN rise (90 %) -> PREN fall (90 %):
* 0.43 / 0.41 ns tt_1v20_27c, 0.71 / 0.66 ns ss_1v08_125c, 0.28 / 0.27 ns ff_1v32_m40c; PREN rise ->
* ACT rise (50 %): 0.40, 0.66, 0.26 ns. Replica WLN rise minus the real WLN's: +7, +8, +4 ps.
.subckt ctrl CLK WE SE PREN ACT WACT SEEN VDD VSS
* ---- WE latch: clocked inverter in (on while PREN low), inverter out, clocked inverter feedback
* (on while PREN high). WEB = latched not WE, WEL = latched WE.
XMCKN PRENB PREN VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ latch clock, 2 gates: minimum-ish
XMCKP PRENB PREN VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ 2x the nMOS
XMLIP1 LIP WE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.03p pd=0.2u as=0.102p ps=1.28u  $ input stack, data pMOS: minimum-ish
XMLIP2 WEB PREN LIP VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=0.03p ps=0.2u  $ input stack, clock pMOS: on while PREN low
XMLIN2 WEB PRENB LIN VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=0.03p ps=0.2u  $ input stack, clock nMOS: on while PREN low
XMLIN1 LIN WE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.03p pd=0.2u as=0.102p ps=1.28u  $ input stack, data nMOS
XMLON WEL WEB VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ output inverter: drives the WACT NAND2, SEEN inverter, feedback
XMLOP WEL WEB VDD VDD sg13_lv_pmos w=0.45u l=0.13u  $ 1.5x the nMOS
XMLFP1 LFP WEL VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.015p pd=0.2u as=0.051p ps=0.98u  $ feedback: minimum, only holds WEB (clocked: no fight)
XMLFP2 WEB PRENB LFP VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p pd=0.98u as=0.015p ps=0.2u  $ feedback clock pMOS: on while PREN high
XMLFN2 WEB PREN LFN VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p pd=0.98u as=0.015p ps=0.2u  $ feedback clock nMOS: on while PREN high
XMLFN1 LFN WEL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.015p pd=0.2u as=0.051p ps=0.98u  $ feedback: minimum
* ---- SEEN = not WEL: drives the dummy row's NAND3 input in rowdec and its wire
XMSEN SEEN WEL VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ one NAND3 input + wire: minimum-ish
XMSEP SEEN WEL VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ 2x the nMOS
* ---- SE-fired latch, NOR-NOR: SEF = NOR(CLK, SEFB), SEFB = NOR(SE, SEF). Set by SE rising,
* reset while CLK is high (SE is low again by then: it falls when the dummy wordline closes).
XMF1N1 SEF CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ reset by CLK: minimum-ish
XMF1N2 SEF SEFB VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ hold
XMF1P1 F1S CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.06p pd=0.2u as=0.204p ps=1.88u  $ NOR2 stack: 2x the nMOS
XMF1P2 SEF SEFB F1S VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p pd=1.88u as=0.06p ps=0.2u  $ NOR2 stack
XMF2N1 SEFB SE VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ set by SE: minimum-ish
XMF2N2 SEFB SEF VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ hold
XMF2P1 F2S SE VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.06p pd=0.2u as=0.204p ps=1.88u  $ NOR2 stack: 2x the nMOS
XMF2P2 SEFB SEF F2S VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p pd=1.88u as=0.06p ps=0.2u  $ NOR2 stack
* ---- PREN = NAND2(CLK, RDONE) and two inverters
XMPN1 PN CLK PNS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.136p pd=1.48u as=0.04p ps=0.2u  $ NAND2 stack: drives stage 1 only
XMPN2 PNS RDONE VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.04p pd=0.2u as=0.136p ps=1.48u  $ NAND2 stack
XMPP1 PN CLK VDD VDD sg13_lv_pmos w=0.4u l=0.13u  $ NAND2 pull-up: PREN's rise at CLK fall starts here
XMPP2 PN RDONE VDD VDD sg13_lv_pmos w=0.4u l=0.13u  $ NAND2 pull-up
XMPB1N PB1 PN VSS VSS sg13_lv_nmos w=0.4u l=0.13u  $ PREN stage 1: fan-out about 3
XMPB1P PB1 PN VDD VDD sg13_lv_pmos w=0.8u l=0.13u  $ 2x the nMOS
XMPB2N PREN PB1 VSS VSS sg13_lv_nmos w=1.0u l=0.13u  $ PREN stage 2: 16 columns' precharge and latch clocks, about 60 fF with wire
XMPB2P PREN PB1 VDD VDD sg13_lv_pmos w=2.0u l=0.13u  $ 2x the nMOS
* ---- PREN delayed and inverted for ACT: three inverters, the non-overlap PREN rise -> ACT rise
XMDL1N PD1 PREN VSS VSS sg13_lv_nmos w=0.15u l=0.13u  $ delay stage: minimum
XMDL1P PD1 PREN VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ delay stage
XMDL2N PD2 PD1 VSS VSS sg13_lv_nmos w=0.15u l=0.5u  $ delay stage: long channel, slow
XMDL2P PD2 PD1 VDD VDD sg13_lv_pmos w=0.3u l=0.5u  $ delay stage: long channel, slow
XMDL3N PRDB PD2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u  $ delay stage: minimum
XMDL3P PRDB PD2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ delay stage
* ---- ACT = NOR3(CLK, SEF, PRDB) and two inverters
XMAN1 AN CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ NOR3 pull-down on CLK: ACT falls at CLK rise
XMAN2 AN SEF VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ NOR3 pull-down on SEF: ACT falls once SE fired
XMAN3 AN PRDB VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ NOR3 pull-down while PREN is low
XMAP1 AS1 CLK VDD VDD sg13_lv_pmos w=0.9u l=0.13u ad=0.306p pd=2.48u as=0.09p ps=0.2u  $ NOR3 stack: 3x the nMOS for a 3-stack
XMAP2 AS2 SEF AS1 VDD sg13_lv_pmos w=0.9u l=0.13u ad=0.09p pd=0.2u as=0.09p ps=0.2u  $ NOR3 stack
XMAP3 AN PRDB AS2 VDD sg13_lv_pmos w=0.9u l=0.13u ad=0.306p pd=2.48u as=0.09p ps=0.2u  $ NOR3 stack, last to switch on
XMA1N AB1 AN VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ ACT stage 1: fan-out about 3
XMA1P AB1 AN VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ 2x the nMOS
XMA2N ACT AB1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u  $ ACT stage 2: 17 NAND3 inputs + 34 um wire + replica + WACT gate, about 30 fF
XMA2P ACT AB1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u  $ 2x the nMOS
* ---- WACT = ACT and WEL: NAND2 and one inverter
XMWN1 WN ACT WNS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=0.03p ps=0.2u  $ NAND2 stack: minimum-ish
XMWN2 WNS WEL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.03p pd=0.2u as=0.102p ps=1.28u  $ NAND2 stack
XMWP1 WN ACT VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ NAND2 pull-up
XMWP2 WN WEL VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ NAND2 pull-up
XMW1N WACT WN VSS VSS sg13_lv_nmos w=0.8u l=0.13u  $ WACT driver: 16 write drivers + 96 um wire, about 45 fF
XMW1P WACT WN VDD VDD sg13_lv_pmos w=1.6u l=0.13u  $ 2x the nMOS
* ---- replica of one row of rowdec: NAND3 and stage 1 as rowdec's, stage 1 loaded as in rowdec,
* stage 2 and its load at a quarter (access gates the cell's P5/P6 size, 0.45/0.13)
XMRN3 RND VDD RX1 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=0.03p ps=0.2u  $ as rowdec's NAND3, input tied high
XMRN2 RX1 VDD RX2 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.03p pd=0.2u as=0.03p ps=0.2u  $ as rowdec's NAND3, input tied high
XMRN1 RX2 ACT VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.03p pd=0.2u as=0.102p ps=1.28u  $ as rowdec's NAND3, ACT at the bottom
XMRP1 RND ACT VDD VDD sg13_lv_pmos w=0.2u l=0.13u  $ as rowdec's NAND3 pull-up on ACT (the deselect edge)
XMRP2 RND VDD VDD VDD sg13_lv_pmos w=0.2u l=0.13u  $ as rowdec's (off: keeps the output's junction load)
XMRP3 RND VDD VDD VDD sg13_lv_pmos w=0.2u l=0.13u  $ as rowdec's (off)
XMRD1N RD1 RND VSS VSS sg13_lv_nmos w=0.3u l=0.13u  $ driver stage 1, as rowdec's (0.3/0.6)
XMRD1P RD1 RND VDD VDD sg13_lv_pmos w=0.6u l=0.13u  $ as rowdec's
XMRL1N VSS RD1 VSS VSS sg13_lv_nmos w=0.75u l=0.13u  $ gate-only load: with stage 2 below, RD1 sees rowdec's stage-2 gates (1.0/2.0)
XMRL1P VDD RD1 VDD VDD sg13_lv_pmos w=1.5u l=0.13u  $ gate-only load, the other 3/4 of rowdec's stage-2 pMOS gate
XMRD2N RWLN RD1 VSS VSS sg13_lv_nmos w=0.25u l=0.13u  $ driver stage 2 at 1/4 of rowdec's 1.0/2.0
XMRD2P RWLN RD1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u  $ 1/4 of rowdec's WLN pull-up: sets the tracked edge
XGR0 VDD RWLN VDD VDD sg13_lv_pmos w=0.45u l=0.13u  $ replica load: access gate 1 of 8 (1/4 of a row's 32)
XGR1 VDD RWLN VDD VDD sg13_lv_pmos w=0.45u l=0.13u  $ access gate 2 of 8
XGR2 VDD RWLN VDD VDD sg13_lv_pmos w=0.45u l=0.13u  $ access gate 3 of 8
XGR3 VDD RWLN VDD VDD sg13_lv_pmos w=0.45u l=0.13u  $ access gate 4 of 8
XGR4 VDD RWLN VDD VDD sg13_lv_pmos w=0.45u l=0.13u  $ access gate 5 of 8
XGR5 VDD RWLN VDD VDD sg13_lv_pmos w=0.45u l=0.13u  $ access gate 6 of 8
XGR6 VDD RWLN VDD VDD sg13_lv_pmos w=0.45u l=0.13u  $ access gate 7 of 8
XGR7 VDD RWLN VDD VDD sg13_lv_pmos w=0.45u l=0.13u  $ access gate 8 of 8
Xw_rwln RWLN VSS cparasitic c=4.4f  $ 1/4 of a row's 17.6 fF of wire (16 x 1.10 fF, the drawn tile's)
* ---- RDONE: the replica wordline closed, through four inverters (margin for the real rows' spread
* and for the 0.2 ns non-overlap at ff); the middle two are long-channel to add delay at little area
XMRM1N RM1 RWLN VSS VSS sg13_lv_nmos w=0.15u l=0.13u  $ margin stage: minimum
XMRM1P RM1 RWLN VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ margin stage
XMRM2N RM2 RM1 VSS VSS sg13_lv_nmos w=0.15u l=0.5u  $ margin stage: long channel, slow
XMRM2P RM2 RM1 VDD VDD sg13_lv_pmos w=0.3u l=0.5u  $ margin stage: long channel, slow
XMRM3N RM3 RM2 VSS VSS sg13_lv_nmos w=0.15u l=0.5u  $ margin stage: long channel, slow
XMRM3P RM3 RM2 VDD VDD sg13_lv_pmos w=0.3u l=0.5u  $ margin stage: long channel, slow
XMRM4N RDONE RM3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u  $ margin stage: minimum, sharp edge into the NAND2
XMRM4P RDONE RM3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u  $ margin stage
.ends ctrl
