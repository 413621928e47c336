* cell6t: plain 6T bit cell with nMOS access, the reference cell of the strike benches only.
* Sizes are the kit's own SRAM bit cell sizes as the plan gives them (nMOS 0.30/0.13 um,
* pMOS 0.15/0.13 um). Ports: BL BLN WL VDD VSS (WL active high). Inner nets Q QN.
.subckt cell6t BL BLN WL VDD VSS
* pull-ups, minimum: the kit cell's pMOS size
XP1 Q QN VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.036p as=0.051p pd=0.48u ps=0.83u
XP2 QN Q VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.036p as=0.051p pd=0.48u ps=0.83u
* pull-downs: the kit cell's nMOS size
XN1 Q QN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.072p as=0.102p pd=0.48u ps=0.98u
XN2 QN Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.072p as=0.102p pd=0.48u ps=0.98u
* access, gate WL: the kit cell's nMOS size, Q side drain shared with N1
XN3 Q WL BL VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.072p as=0.051p pd=0.48u ps=0.49u
XN4 QN WL BLN VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.072p as=0.051p pd=0.48u ps=0.49u
.ends cell6t
