* sedelay: programmable sense-enable delay, 16 settings in 0.5 ns steps.
* Ports: IN SES0 SES1 SES2 SES3 OUT VDD VSS.
* IN = WLDUM (active low). OUT = SE (active high) rises SES x step + t0 after IN falls, and falls
* one gate after IN rises. SES0..3 (SES0 the LSB) are static settings.
*
* Structure (an entry-point chain):
*   INB = not IN. A 4-to-16 decoder of SES (predecoders PLO0..3 from SES0/1 and PHI0..3 from
*   SES2/3) opens one entry gate, A_k = NAND3(INB, PLO_i, PHI_j) with k = 4j + i = SES; every other
*   A stays high. The chain runs from unit 15 down to the output: M_k = NAND2(A_k, B_k) and
*   B_(k-1) = not M_k (a slow inverter), B_15 = VDD. At rest (IN high) every A and B is high and
*   every M low. When IN falls, A_k falls, M_k rises and the edge runs through units k..1 to M0,
*   so the delay grows by one unit a setting; units above the entry point never move (no charge),
*   and the steps are alike by construction, so the delay is monotonic in SES at any corner.
*   OUT = not NAND2(INB, M0): high once the chain has fired and while IN is low; IN rising takes
*   OUT down at once, whatever the chain is doing.
* Delay of a unit: only the edge that carries the timing is slow. In each unit the B-input pMOS of
*   the NAND (M rising) and the nMOS of the inverter (B falling) are long, minimum-width devices;
*   the devices of the returning edge are short, so the chain returns to rest faster than it
*   fires (not measured apart; OUT's fall does not wait on it). A unit's delay goes as L^2 and its charge as L, so long devices give the most delay
*   for the least charge (plain static CMOS: no bias, no starved stage).
* Junctions: a contacted diffusion end is 0.34 um long (W x 0.34, perimeter W + 0.68); a
* diffusion shared between two gates with no contact is 0.24 um (W x 0.24, perimeter 0.48).

* Figures (benches/sedelay.sp, schematic, signoff sim, 2026-12-24, commit 5772d54; OUT loaded by 16
* senseamp SE inputs of the lean sense amp, a kit inverter and 15 fF of wire):
*   corner          setting 0   setting 15   step avg (min..max)      charge a cycle, SES 0 / 8 / 15
*   tt_1v20_27c     0.32 ns     7.76 ns      0.496 (0.494..0.504) ns   93 / 149 / 196 fC
*   ss_1v08_125c    0.51 ns     13.81 ns     0.886 (0.883..0.906) ns   84 / 131 / 171 fC
*   ff_1v32_m40c    0.21 ns     4.99 ns      0.319 (0.317..0.320) ns  102 / 170 / 227 fC
*   sf_1v08_125c    0.39 ns     11.49 ns     0.740 (0.727..0.743) ns   86 / 137 / 181 fC
*   fs_1v08_m40c    0.41 ns     7.75 ns      0.489 (0.485..0.528) ns   82 / 131 / 172 fC
*   monotonic at all five (no step <= 0); IN rise to OUT fall <= 0.48 ns (ss).
*   Unmet: charge (budget about 100 fC a cycle; met at setting 0 except at ff, over it from
*   setting 8 on; SE's own load is most of setting 0's charge).

* --- gates used here (prefixed so that no other block's names clash) ---
* inverter with given widths, L = 0.13
.subckt sedelay_inv Y A VDD VSS wn=0.15u wp=0.3u
XN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34u} as={wn*0.34u} pd={wn+0.68u} ps={wn+0.68u}
XP Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ad={wp*0.34u} as={wp*0.34u} pd={wp+0.68u} ps={wp+0.68u}
.ends sedelay_inv
* NOR2 for the predecoders (static after power-up: minimum sizes, the series pMOS 0.3)
.subckt sedelay_nor2 Y A B VDD VSS
XNA Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.83u ps=0.83u
XNB Y B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.83u ps=0.83u
XPA N1 A VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.072p as=0.102p pd=0.48u ps=0.98u
XPB Y B N1 VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.072p pd=0.98u ps=0.48u
.ends sedelay_nor2
* entry gate Y = NAND3(A, P, Q): A (= INB, the signal) nearest the output, P and Q static below it;
* nMOS 0.3 so that the stack of three pulls Y down in about one gate delay; pMOS minimum: Y only
* rises when IN rises, where nothing waits on it
.subckt sedelay_nand3 Y A P Q VDD VSS
XNA Y A N1 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.072p pd=0.98u ps=0.48u
XNP N1 P N2 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.072p as=0.072p pd=0.48u ps=0.48u
XNQ N2 Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.072p as=0.102p pd=0.48u ps=0.98u
XPA Y A VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.83u ps=0.83u
XPP Y P VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.83u ps=0.83u
XPQ Y Q VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.83u ps=0.83u
.ends sedelay_nand3
* merge gate M = NAND2(A, B) of a unit: A from the entry gate, B from the unit above
.subckt sedelay_merge M A B VDD VSS lsp=1u
* A pMOS 0.3/0.13: at the entry point M rises fast (it belongs to the fixed part t0)
XPA M A VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=0.98u ps=0.98u
* B pMOS 0.15/lsp: the slow half of the unit delay (M rising as B falls)
XPB M B VDD VDD sg13_lv_pmos w=0.15u l={lsp} ad=0.051p as=0.051p pd=0.83u ps=0.83u
* nMOS stack 0.3/0.13: the returning edge (M falling), fast
XNB M B N1 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.072p pd=0.98u ps=0.48u
XNA N1 A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.072p as=0.102p pd=0.48u ps=0.98u
.ends sedelay_merge
* slow inverter of a unit, Y = not M
.subckt sedelay_dly Y A VDD VSS lsn=1u
* nMOS 0.15/lsn: the other slow half of the unit delay (Y falling as M rises)
XN Y A VSS VSS sg13_lv_nmos w=0.15u l={lsn} ad=0.051p as=0.051p pd=0.83u ps=0.83u
* pMOS 0.3/0.13: the returning edge (Y rising), fast; strong against the weak nMOS, which puts
* the switching point high and lengthens the slow edge for free
XP Y A VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=0.98u ps=0.98u
.ends sedelay_dly

.subckt sedelay IN SES0 SES1 SES2 SES3 OUT VDD VSS
* slow devices 0.85 um long: 0.50 ns a step at tt (dev runs of 2026-12-23: 1.0 um gave 0.62 ns,
* 0.9 um 0.54 ns)
.param lsp=0.85u lsn=0.85u
* --- input: INB = not IN drives 16 entry gates and the output gate (about 12 fF): 0.6/1.2 ---
XIIN INB IN VDD VSS sedelay_inv wn=0.6u wp=1.2u
* --- decoder (static: SES0..3 are tied off in the macro); complements, minimum inverters ---
XIS0 S0B SES0 VDD VSS sedelay_inv wn=0.15u wp=0.3u
XIS1 S1B SES1 VDD VSS sedelay_inv wn=0.15u wp=0.3u
XIS2 S2B SES2 VDD VSS sedelay_inv wn=0.15u wp=0.3u
XIS3 S3B SES3 VDD VSS sedelay_inv wn=0.15u wp=0.3u
* PLOi high when SES1:0 = i, PHIj high when SES3:2 = j
XPL0 PLO0 SES0 SES1 VDD VSS sedelay_nor2
XPL1 PLO1 S0B SES1 VDD VSS sedelay_nor2
XPL2 PLO2 SES0 S1B VDD VSS sedelay_nor2
XPL3 PLO3 S0B S1B VDD VSS sedelay_nor2
XPH0 PHI0 SES2 SES3 VDD VSS sedelay_nor2
XPH1 PHI1 S2B SES3 VDD VSS sedelay_nor2
XPH2 PHI2 SES2 S3B VDD VSS sedelay_nor2
XPH3 PHI3 S2B S3B VDD VSS sedelay_nor2
* --- entry gates: A_k low while IN is low and SES = k ---
XE0 A0 INB PLO0 PHI0 VDD VSS sedelay_nand3
XE1 A1 INB PLO1 PHI0 VDD VSS sedelay_nand3
XE2 A2 INB PLO2 PHI0 VDD VSS sedelay_nand3
XE3 A3 INB PLO3 PHI0 VDD VSS sedelay_nand3
XE4 A4 INB PLO0 PHI1 VDD VSS sedelay_nand3
XE5 A5 INB PLO1 PHI1 VDD VSS sedelay_nand3
XE6 A6 INB PLO2 PHI1 VDD VSS sedelay_nand3
XE7 A7 INB PLO3 PHI1 VDD VSS sedelay_nand3
XE8 A8 INB PLO0 PHI2 VDD VSS sedelay_nand3
XE9 A9 INB PLO1 PHI2 VDD VSS sedelay_nand3
XE10 A10 INB PLO2 PHI2 VDD VSS sedelay_nand3
XE11 A11 INB PLO3 PHI2 VDD VSS sedelay_nand3
XE12 A12 INB PLO0 PHI3 VDD VSS sedelay_nand3
XE13 A13 INB PLO1 PHI3 VDD VSS sedelay_nand3
XE14 A14 INB PLO2 PHI3 VDD VSS sedelay_nand3
XE15 A15 INB PLO3 PHI3 VDD VSS sedelay_nand3
* --- the chain: unit k = merge M_k = NAND2(A_k, B_k) and slow inverter B_(k-1) = not M_k ---
XM15 M15 A15 VDD VDD VSS sedelay_merge lsp={lsp}
XD15 B14 M15 VDD VSS sedelay_dly lsn={lsn}
XM14 M14 A14 B14 VDD VSS sedelay_merge lsp={lsp}
XD14 B13 M14 VDD VSS sedelay_dly lsn={lsn}
XM13 M13 A13 B13 VDD VSS sedelay_merge lsp={lsp}
XD13 B12 M13 VDD VSS sedelay_dly lsn={lsn}
XM12 M12 A12 B12 VDD VSS sedelay_merge lsp={lsp}
XD12 B11 M12 VDD VSS sedelay_dly lsn={lsn}
XM11 M11 A11 B11 VDD VSS sedelay_merge lsp={lsp}
XD11 B10 M11 VDD VSS sedelay_dly lsn={lsn}
XM10 M10 A10 B10 VDD VSS sedelay_merge lsp={lsp}
XD10 B9 M10 VDD VSS sedelay_dly lsn={lsn}
XM9 M9 A9 B9 VDD VSS sedelay_merge lsp={lsp}
XD9 B8 M9 VDD VSS sedelay_dly lsn={lsn}
XM8 M8 A8 B8 VDD VSS sedelay_merge lsp={lsp}
XD8 B7 M8 VDD VSS sedelay_dly lsn={lsn}
XM7 M7 A7 B7 VDD VSS sedelay_merge lsp={lsp}
XD7 B6 M7 VDD VSS sedelay_dly lsn={lsn}
XM6 M6 A6 B6 VDD VSS sedelay_merge lsp={lsp}
XD6 B5 M6 VDD VSS sedelay_dly lsn={lsn}
XM5 M5 A5 B5 VDD VSS sedelay_merge lsp={lsp}
XD5 B4 M5 VDD VSS sedelay_dly lsn={lsn}
XM4 M4 A4 B4 VDD VSS sedelay_merge lsp={lsp}
XD4 B3 M4 VDD VSS sedelay_dly lsn={lsn}
XM3 M3 A3 B3 VDD VSS sedelay_merge lsp={lsp}
XD3 B2 M3 VDD VSS sedelay_dly lsn={lsn}
XM2 M2 A2 B2 VDD VSS sedelay_merge lsp={lsp}
XD2 B1 M2 VDD VSS sedelay_dly lsn={lsn}
XM1 M1 A1 B1 VDD VSS sedelay_merge lsp={lsp}
XD1 B0 M1 VDD VSS sedelay_dly lsn={lsn}
XM0 M0 A0 B0 VDD VSS sedelay_merge lsp={lsp}
* --- output: X = NAND2(INB, M0), OUT = not X ---
* X: nMOS 0.6 (OUT's rise, the timed edge), pMOS 0.3 each
XXP1 X INB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=0.98u ps=0.98u
XXP2 X M0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=0.98u ps=0.98u
XXN1 X INB NX VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.144p pd=1.28u ps=0.48u
XXN2 NX M0 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.144p as=0.204p pd=0.48u ps=1.28u
* OUT driver: 16 sense amps' SE, the control block's SE input and about 100 um of wire (about
* 60 fF in all): pMOS 2.0, nMOS 1.0
XOUT OUT X VDD VSS sedelay_inv wn=1.0u wp=2.0u
* estimated wires: INB runs past the 16 entry gates (about 40 um), the chain about 60 um end to end
* in short hops (not modelled apart: under 0.5 fF a node)
XwINB INB VSS cparasitic c=6f
.ends sedelay
