* tile2x4: 2 rows x 4 columns of cell12t, the core that is drawn (layout/tile2x4.py). This is the
* LVS schematic: its wires are in the extracted netlist, so it carries no estimated wire loads.
* Ports: BL0..3 BLN0..3 WLN0 WLN1 VDD VNW VSS. Row 0 on WLN0, row 1 on WLN1 (mirrored).
* Cells X<row>_<col>: inner nets probed as x<row>_<col>.q etc.
.subckt tile2x4 BL0 BL1 BL2 BL3 BLN0 BLN1 BLN2 BLN3 WLN0 WLN1 VDD VNW VSS
X0_0 BL0 BLN0 WLN0 VDD VNW VSS cell12t
X0_1 BL1 BLN1 WLN0 VDD VNW VSS cell12t
X0_2 BL2 BLN2 WLN0 VDD VNW VSS cell12t
X0_3 BL3 BLN3 WLN0 VDD VNW VSS cell12t
X1_0 BL0 BLN0 WLN1 VDD VNW VSS cell12t
X1_1 BL1 BLN1 WLN1 VDD VNW VSS cell12t
X1_2 BL2 BLN2 WLN1 VDD VNW VSS cell12t
X1_3 BL3 BLN3 WLN1 VDD VNW VSS cell12t
.ends tile2x4
