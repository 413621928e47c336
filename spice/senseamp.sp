* senseamp: latch-type (StrongARM) sense amplifier with an nMOS input pair, no
* drain capacitors, isolation inverters, a NOR set-reset output latch and an output inverter.
* Ports: BL BLN SE Q VDD VSS. Q = 1 when V(BL) > V(BLN) (conventions).
* SE low: reset. OL, OR are pulled to VDD; DL, DR recharge through M3/M4 to about VDD - Vtn; the
*   tail is off, no static current; SN = RN = 0 holds the NOR latch, so Q keeps the last read.
* SE high: the tail pulls T down, the pair discharges DL/DR at rates set by BL/BLN, the
*   cross-coupled pair M3-M6 regenerates; BL > BLN makes OL fall, which sets QI = 1, Q = 1.
* Junctions: a contacted diffusion end is 0.34 um long (area W x 0.34, perimeter W + 0.68); a
* diffusion shared between two gates with no contact is 0.24 um (W x 0.24, perimeter 0.48).
* SE gate: tail 0.3 x 0.13 + two resets 2 x 0.15 x 0.13 = 0.078 um2 (old cell 0.18 um2).
* Figures (sa bench and its +-60 mV copy, schematic, signoff sim, 2026-12-23; 15 fF bitlines):
*   corner          SE->Q +100/-100 mV   +60/-60 mV       charge (Q flips / stays)   kickback
*   tt_1v20_27c     0.30 / 0.36 ns       0.32 / 0.37 ns   23.5 / 9.6 fC              62 mV
*   ss_1v08_125c    0.52 / 0.62 ns       0.56 / 0.65 ns   20.8 / 8.4 fC              45 mV
*   ff_1v32_m40c    0.19 / 0.23 ns       0.20 / 0.24 ns   27.1 / 11.5 fC             81 mV
*   sf_1v08_125c    0.39 / 0.48 ns       0.41 / 0.50 ns   21.6 / 8.9 fC              50 mV
*   fs_1v08_m40c    0.37 / 0.44 ns       0.40 / 0.47 ns   20.7 / 8.1 fC              55 mV
*   Every corner reads +-100 and +-60 mV right (no mismatch). The ff, sf, fs rows, the 60 mV column
*   and the offset are from the same sizes with contacted stack junctions in the NOR pMOS (tt, ss
*   moved < 0.1 fC and < 2 ps when the shared ones went in).
*   Offset at tt over 30 samples (--samples 30): sigma >= 24.5 mV (the sweep clips at +-31 mV);
*   unclipped, 40 fixed-seed samples of the model's offset deck: sigma 40.5 mV at tt, 41.3 mV at
*   ss (-87 to +52 mV; model/offset.toml, docs/model.md, 2026-12-24).
*   Budgets missed: offset sigma <= 10 mV (the plan's; about 41 mV here) and resolve <= 0.5 ns at
*   ss for 100 mV (0.62 ns). The offset was traded for charge: with 10 fF drain capacitors the
*   sigma was 10.1 mV at 70-85 fC a read, 16 amps every read (docs/failures.md); the split at SE
*   with the chosen setting is several hundred mV at every corner (read and wrmm benches).
.subckt senseamp BL BLN SE Q VDD VSS
* --- StrongARM core ---
* tail, gate SE: 0.3/0.13, enough current for 0.52/0.62 ns at ss and light on SE
XMT T SE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=0.98u ps=0.98u
* input pair, gates BL / BLN: 0.5/0.20 (0.10 um2: 12 mV Vt sigma each by the kit's Pelgrom figure): small gate, so the
*   bitline kick is 62 mV at tt (307 mV in the old cell); separate lines, independent mismatch
XM1 DL BL T VSS sg13_lv_nmos w=0.5u l=0.2u ad=0.17p as=0.17p pd=1.18u ps=1.18u
XM2 DR BLN T VSS sg13_lv_nmos w=0.5u l=0.2u ad=0.17p as=0.17p pd=1.18u ps=1.18u
* latch nMOS: 0.4/0.20, the smallest that keeps OL/OR's load (and charge) low; their mismatch
*   reaches the input about 1.8 times (a 10 mV step moved the offset 18 mV, tt, first lean sizing)
XM3 OL OR DL VSS sg13_lv_nmos w=0.4u l=0.2u ad=0.136p as=0.136p pd=1.08u ps=1.08u
XM4 OR OL DR VSS sg13_lv_nmos w=0.4u l=0.2u ad=0.136p as=0.136p pd=1.08u ps=1.08u
* latch pMOS: minimum 0.15/0.13; they only restore the winning side to VDD
XM5 OL OR VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.83u ps=0.83u
XM6 OR OL VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.83u ps=0.83u
* reset, gate SE: minimum 0.15/0.13 on OL/OR only; DL/DR recharge through M3/M4, which saved
*   0.7 fC a read (tt, an earlier lean sizing) and two SE gates
XR1 OL SE VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.83u ps=0.83u
XR2 OR SE VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.83u ps=0.83u
* --- isolation inverters, minimum: SN = not OL, RN = not OR, the same load on OL/OR every read ---
XIS1N SN OL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.83u ps=0.83u
XIS1P SN OL VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.83u ps=0.83u
XIS2N RN OR VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.83u ps=0.83u
XIS2P RN OR VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.83u ps=0.83u
* --- NOR set-reset latch: QI = NOR(RN, QBI), QBI = NOR(SN, QI); nMOS minimum 0.15/0.13; series
*   pMOS 0.3/0.13 for the stacked edge (0.2 made the -100 mV read 0.02 ns slower at ss) ---
XL1N QI RN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.83u ps=0.83u
XL2N QI QBI VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.83u ps=0.83u
XL1P NL1 RN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.072p as=0.102p pd=0.48u ps=0.98u
XL2P QI QBI NL1 VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.072p pd=0.98u ps=0.48u
XL3N QBI SN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.83u ps=0.83u
XL4N QBI QI VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.83u ps=0.83u
XL3P NL2 SN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.072p as=0.102p pd=0.48u ps=0.98u
XL4P QBI QI NL2 VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.072p pd=0.98u ps=0.48u
* --- output inverter, Q = not QBI: 0.2/0.35 (n/p) into a kit inverter input + 5 fF; smaller own
*   drains and crowbar than 0.6/1.0, the load's own charge (about 10 fC when Q rises) remains ---
XON Q QBI VSS VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=0.88u ps=0.88u
XOP Q QBI VDD VDD sg13_lv_pmos w=0.35u l=0.13u ad=0.119p as=0.119p pd=1.03u ps=1.03u
* --- estimated wires: OL and OR about 6 um each (latch to isolation inverters), 0.15 fF/um ---
XwOL OL VSS cparasitic c=0.9f
XwOR OR VSS cparasitic c=0.9f
.ends senseamp
