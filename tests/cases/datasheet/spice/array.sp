.subckt array BL0 BLN0 WLN0 VDD VSS
Xtile_0_3 BL0 BL1 BL2 BL3 BLN0 BLN1 BLN2 BLN3 WLN0 WLN1 VDD VSS tile2x4
.ends array
