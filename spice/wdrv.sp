* wdrv: write driver of one column, with the column's data-input latch.
* Ports: BL BLN D PREN WACT VDD VSS.
* The latch is transparent while PREN is low (precharge) and holds through the access phase, so
* the host may change D right at CLK rise while the last wordline is still closing. In WACT (the
* write phase) BL is driven to the latched D and BLN to its inverse, both lines actively (a
* floating high line droops through the cell); outside WACT both drivers are off.
.subckt wdrv BL BLN D PREN WACT VDD VSS
* local PREN inverse for the latch's switches: minimum, it drives four gates
XP1 PRENB PREN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XN1 PRENB PREN VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* input transmission gate, on while PREN low: minimum, it only charges the latch node
XN2 DL PRENB D VSS sg13_lv_nmos w=0.15u l=0.13u
XP2 DL PREN D VDD sg13_lv_pmos w=0.15u l=0.13u
* latch inverter DL -> DLB: 0.3/0.15 drives the feedback and four driver gates
XP3 DLB DL VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XN3 DLB DL VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* feedback clocked inverter DLB -> DL, on while PREN high (holds D): minimum, long enough that
* the input gate overrides it at once when PREN falls even before the feedback turns off
XP4 F1 DLB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.036p pd=0.83u ps=0.48u
XP5 DL PRENB F1 VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.036p pd=0.83u ps=0.48u
XN4 F2 DLB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.036p pd=0.83u ps=0.48u
XN5 DL PREN F2 VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.036p pd=0.83u ps=0.48u
* local WACT inverse for the pMOS drivers: 0.6/0.3, it drives two 0.6 um pMOS gates
XP6 WACTB WACT VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XN6 WACTB WACT VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* BL pull-down (WACT and D = 0): two 0.8/0.13 nMOS in series discharge 20 fF in about 0.2 ns
* and overpower the cell's 0.3 um access pMOS at every corner
XN7 BL WACT G1 VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.192p pd=2.48u ps=0.48u
XN8 G1 DLB VSS VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.192p as=0.272p pd=0.48u ps=2.48u
* BL pull-up (WACT and D = 1): two 0.6/0.13 pMOS in series hold the high line at VDD
XP7 BL WACTB G2 VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.144p pd=1.28u ps=0.48u
XP8 G2 DLB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.144p as=0.204p pd=0.48u ps=1.28u
* BLN pull-down (WACT and D = 1), as N7/N8
XN9 BLN WACT G3 VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.192p pd=2.48u ps=0.48u
XN10 G3 DL VSS VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.192p as=0.272p pd=0.48u ps=2.48u
* BLN pull-up (WACT and D = 0), as P7/P8
XP9 BLN WACTB G4 VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.144p pd=1.28u ps=0.48u
XP10 G4 DL VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.144p as=0.204p pd=0.48u ps=1.28u
.ends wdrv
