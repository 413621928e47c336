* tile2x4: 2 rows x 4 columns of cell12t, the core that is drawn (layout not yet drawn: this is
* the schematic, with the tile's own wire estimate: bitlines 2 cells x 0.3 fF, wordlines
* 4 cells x 0.9 fF, from the 6.0 um x 2.0 um cell pitch of docs/conventions.md).
* Ports: BL0..3 BLN0..3 WLN0 WLN1 VDD VSS. Row 0 on WLN0, row 1 on WLN1 (mirrored).
* Cells X<row>_<col>: inner nets probed as x<row>_<col>.q etc.
.subckt tile2x4 BL0 BL1 BL2 BL3 BLN0 BLN1 BLN2 BLN3 WLN0 WLN1 VDD VSS
X0_0 BL0 BLN0 WLN0 VDD VSS cell12t
X0_1 BL1 BLN1 WLN0 VDD VSS cell12t
X0_2 BL2 BLN2 WLN0 VDD VSS cell12t
X0_3 BL3 BLN3 WLN0 VDD VSS cell12t
X1_0 BL0 BLN0 WLN1 VDD VSS cell12t
X1_1 BL1 BLN1 WLN1 VDD VSS cell12t
X1_2 BL2 BLN2 WLN1 VDD VSS cell12t
X1_3 BL3 BLN3 WLN1 VDD VSS cell12t
* wordline wire: 4 cells x 6.0 um x 0.15 fF/um
XWW0 WLN0 VSS cparasitic c=3.6f
XWW1 WLN1 VSS cparasitic c=3.6f
* bitline wire: 2 cells x 2.0 um x 0.15 fF/um, each line
XWB0 BL0 VSS cparasitic c=0.6f
XWB1 BL1 VSS cparasitic c=0.6f
XWB2 BL2 VSS cparasitic c=0.6f
XWB3 BL3 VSS cparasitic c=0.6f
XWBN0 BLN0 VSS cparasitic c=0.6f
XWBN1 BLN1 VSS cparasitic c=0.6f
XWBN2 BLN2 VSS cparasitic c=0.6f
XWBN3 BLN3 VSS cparasitic c=0.6f
.ends tile2x4
