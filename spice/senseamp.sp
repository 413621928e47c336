* senseamp: latch-type (StrongARM) sense amplifier with an nMOS input pair, isolation
* inverters, a NOR set-reset output latch and an output inverter.
* Ports: BL BLN SE Q VDD VSS. Q = 1 when V(BL) > V(BLN) (conventions).
* SE low: reset. OL, OR (the latch outputs) and DL, DR (the input pair's drains) are pulled to VDD,
*   the tail is off, no static current; OL = OR = 1 holds the NOR latch, so Q keeps the last read.
* SE high: the tail pulls T down, the pair discharges DL/DR at rates set by BL/BLN, the
*   cross-coupled pair M3-M6 regenerates; BL > BLN makes OL fall, which sets QI = 1, Q = 1.
* Inner nets: T (tail), DL DR (pair drains), OL OR (latch outputs), SN RN (isolation
* inverters), QI QBI (output latch).
* Junctions: a contacted diffusion end is 0.34 um long (area W x 0.34, perimeter W + 0.68); a
* diffusion shared between two gates with no contact is 0.24 um (W x 0.24, perimeter 0.48).
* Figures (benches/sa.sp, schematic, signoff sim, 2026-12-23; 100 mV split, 15 fF bitlines):
*   corner          SE->Q +100 / -100 mV   charge a read (Q flips / Q stays)   kickback (one line)
*   tt_1v20_27c     0.42 / 0.50 ns         85 / 67 fC                          307 mV
*   ss_1v08_125c    0.72 / 0.84 ns         77 / 61 fC                          228 mV
*   ff_1v32_m40c    0.27 / 0.32 ns         94 / 74 fC                          394 mV
*   sf_1v08_125c    0.58 / 0.67 ns         77 / 61 fC                          249 mV
*   fs_1v08_m40c    0.50 / 0.60 ns         75 / 58 fC                          269 mV
*   offset at tt over 30 samples (--samples 30): sigma 10.1 mV, mean -0.8 mV, worst 21 mV.
*   Unmet: resolve <= 0.5 ns at ss (0.84 ns), charge <= 6 fC a read, kickback is large.
.subckt senseamp BL BLN SE Q VDD VSS
* --- StrongARM core ---
* tail, gate SE: 0.8/0.13 sets how fast DL/DR (with their 10 fF) discharge, and so the resolve
* time; its drain T is the one contacted strip shared with the pair's sources
XMT T SE VSS VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=1.48u ps=1.48u
* input pair, gates BL / BLN: W x L = 2.5 x 0.40 = 1.0 um2 gives a Vt mismatch of 3.9 mV each,
* 5.5 mV across the pair, about half the 10 mV offset budget in power; L = 0.40 (not 0.13) keeps
* the dl mismatch (2 nm) small; separate lines so they draw independent mismatch
XM1 DL BL T VSS sg13_lv_nmos w=2.5u l=0.40u ad=0.85p as=0.85p pd=3.18u ps=3.18u
XM2 DR BLN T VSS sg13_lv_nmos w=2.5u l=0.40u ad=0.85p as=0.85p pd=3.18u ps=3.18u
* latch nMOS, cascodes on the pair until they regenerate: 1.2/0.40 (0.48 um2, 5.6 mV each); their
* mismatch reaches the input divided by the gain the pair builds on DL/DR before they conduct,
* which the DL/DR capacitors below set (without them a Vt step on M3 moved the offset 1.5 times
* as far as the same step on the input)
XM3 OL OR DL VSS sg13_lv_nmos w=1.2u l=0.40u ad=0.408p as=0.408p pd=1.88u ps=1.88u
XM4 OR OL DR VSS sg13_lv_nmos w=1.2u l=0.40u ad=0.408p as=0.408p pd=1.88u ps=1.88u
* latch pMOS: 0.6/0.20, restores the winning side to VDD; they turn on last, so their mismatch
* (2.2 mV/sqrt(0.12) = 6.4 mV each) is divided by the largest gain
XM5 OL OR VDD VDD sg13_lv_pmos w=0.6u l=0.20u ad=0.204p as=0.204p pd=1.28u ps=1.28u
XM6 OR OL VDD VDD sg13_lv_pmos w=0.6u l=0.20u ad=0.204p as=0.204p pd=1.28u ps=1.28u
* reset, gate SE: minimum 0.15/0.13 each; they restore OL/OR and DL/DR (with their 10 fF) to VDD
* in well under 1 ns of a 10 ns precharge phase, and keep SE (16 sense amps on one line) light
XR1 OL SE VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.83u ps=0.83u
XR2 OR SE VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.83u ps=0.83u
XR3 DL SE VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.83u ps=0.83u
XR4 DR SE VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.83u ps=0.83u
* integration capacitors on DL/DR, kit MIM (cap_cmim 2.6 x 2.6 um, about 10 fF): the pair's split
* builds on DL/DR before M3/M4 conduct, and DL/DR must not collapse into OL/OR's charge when they
* do. Without them the latch nMOS M3/M4 set the offset (in the first sizing, a 10 mV Vt step on M3
* moved it 15 mV; with 4 fF 10 mV, with 10 fF 7 mV; tt, dev runs of 2026-12-23). They cost
* about 2 x 10 fF x VDD of charge a read
XC1 DL VSS cap_cmim w=2.6u l=2.6u
XC2 DR VSS cap_cmim w=2.6u l=2.6u
* --- isolation inverters: SN = not OL, RN = not OR. Each side's load on the StrongARM is an
* inverter input that starts every read in the same state, so the output latch's state cannot load
* OL and OR unequally (a NAND latch on OL/OR did, and that biased the next read toward the last
* result by more than 30 mV; tt, dev run of 2026-12-23) ---
XIS1N SN OL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=0.98u ps=0.98u
XIS1P SN OL VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=0.98u ps=0.98u
XIS2N RN OR VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=0.98u ps=0.98u
XIS2P RN OR VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=0.98u ps=0.98u
* --- NOR set-reset latch: QI = NOR(RN, QBI), QBI = NOR(SN, QI); SN = RN = 0 while SE is low
* holds it. nMOS 0.3/0.13; the series pMOS 0.6/0.13 so that the slow (stacked) edge keeps up;
* the stack's middle diffusion is shared (0.24 um) ---
XL1N QI RN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=0.98u ps=0.98u
XL2N QI QBI VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=0.98u ps=0.98u
XL1P NL1 RN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.144p as=0.204p pd=0.48u ps=1.28u
XL2P QI QBI NL1 VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.144p pd=1.28u ps=0.48u
XL3N QBI SN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=0.98u ps=0.98u
XL4N QBI QI VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=0.98u ps=0.98u
XL3P NL2 SN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.144p as=0.204p pd=0.48u ps=1.28u
XL4P QBI QI NL2 VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.144p pd=1.28u ps=0.48u
* --- output inverter, Q = not QBI = QI: drives a kit inverter input plus 5 fF and the output wire;
* 0.6/1.0 (n/p) for about equal rise and fall into that load ---
XON Q QBI VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.28u ps=1.28u
XOP Q QBI VDD VDD sg13_lv_pmos w=1.0u l=0.13u ad=0.34p as=0.34p pd=1.68u ps=1.68u
* --- estimated wires (inside the sense amp's own cell) ---
* OL and OR: about 6 um each (latch to isolation inverters), 0.15 fF/um
XwOL OL VSS cparasitic c=0.9f
XwOR OR VSS cparasitic c=0.9f
.ends senseamp
