* wlload: the load that 15 cells put on a wordline (column bench: one cell12t + one wlload on
* each WLN = a full row of 16 cells). Gate capacitance only: 30 access-pMOS gates the size of the
* cell's P5/P6 (w=0.45u l=0.13u, spice/cell12t.sp), drain, source and bulk on VDD so that nothing
* here can be selected or hold a value, plus 15 cells of wordline wire (1.10 fF a cell, the drawn
* tile's extracted wordline: docs/conventions.md). Each device is its own line so each gets its
* own mismatch draw, as the cells' access devices would.
.subckt wlload WLN VDD
XG0_5 VDD WLN VDD VDD sg13_lv_pmos w=0.45u l=0.13u  $ cell 1 P5, QN side: same size as the cell's access device
XG0_6 VDD WLN VDD VDD sg13_lv_pmos w=0.45u l=0.13u  $ cell 1 P6, Q side: same size as the cell's access device
XG1_5 VDD WLN VDD VDD sg13_lv_pmos w=0.45u l=0.13u  $ cell 2 P5, QN side: same size as the cell's access device
XG1_6 VDD WLN VDD VDD sg13_lv_pmos w=0.45u l=0.13u  $ cell 2 P6, Q side: same size as the cell's access device
XG2_5 VDD WLN VDD VDD sg13_lv_pmos w=0.45u l=0.13u  $ cell 3 P5, QN side: same size as the cell's access device
XG2_6 VDD WLN VDD VDD sg13_lv_pmos w=0.45u l=0.13u  $ cell 3 P6, Q side: same size as the cell's access device
XG3_5 VDD WLN VDD VDD sg13_lv_pmos w=0.45u l=0.13u  $ cell 4 P5, QN side: same size as the cell's access device
XG3_6 VDD WLN VDD VDD sg13_lv_pmos w=0.45u l=0.13u  $ cell 4 P6, Q side: same size as the cell's access device
XG4_5 VDD WLN VDD VDD sg13_lv_pmos w=0.45u l=0.13u  $ cell 5 P5, QN side: same size as the cell's access device
XG4_6 VDD WLN VDD VDD sg13_lv_pmos w=0.45u l=0.13u  $ cell 5 P6, Q side: same size as the cell's access device
XG5_5 VDD WLN VDD VDD sg13_lv_pmos w=0.45u l=0.13u  $ cell 6 P5, QN side: same size as the cell's access device
XG5_6 VDD WLN VDD VDD sg13_lv_pmos w=0.45u l=0.13u  $ cell 6 P6, Q side: same size as the cell's access device
XG6_5 VDD WLN VDD VDD sg13_lv_pmos w=0.45u l=0.13u  $ cell 7 P5, QN side: same size as the cell's access device
XG6_6 VDD WLN VDD VDD sg13_lv_pmos w=0.45u l=0.13u  $ cell 7 P6, Q side: same size as the cell's access device
XG7_5 VDD WLN VDD VDD sg13_lv_pmos w=0.45u l=0.13u  $ cell 8 P5, QN side: same size as the cell's access device
XG7_6 VDD WLN VDD VDD sg13_lv_pmos w=0.45u l=0.13u  $ cell 8 P6, Q side: same size as the cell's access device
XG8_5 VDD WLN VDD VDD sg13_lv_pmos w=0.45u l=0.13u  $ cell 9 P5, QN side: same size as the cell's access device
XG8_6 VDD WLN VDD VDD sg13_lv_pmos w=0.45u l=0.13u  $ cell 9 P6, Q side: same size as the cell's access device
XG9_5 VDD WLN VDD VDD sg13_lv_pmos w=0.45u l=0.13u  $ cell 10 P5, QN side: same size as the cell's access device
XG9_6 VDD WLN VDD VDD sg13_lv_pmos w=0.45u l=0.13u  $ cell 10 P6, Q side: same size as the cell's access device
XG10_5 VDD WLN VDD VDD sg13_lv_pmos w=0.45u l=0.13u  $ cell 11 P5, QN side: same size as the cell's access device
XG10_6 VDD WLN VDD VDD sg13_lv_pmos w=0.45u l=0.13u  $ cell 11 P6, Q side: same size as the cell's access device
XG11_5 VDD WLN VDD VDD sg13_lv_pmos w=0.45u l=0.13u  $ cell 12 P5, QN side: same size as the cell's access device
XG11_6 VDD WLN VDD VDD sg13_lv_pmos w=0.45u l=0.13u  $ cell 12 P6, Q side: same size as the cell's access device
XG12_5 VDD WLN VDD VDD sg13_lv_pmos w=0.45u l=0.13u  $ cell 13 P5, QN side: same size as the cell's access device
XG12_6 VDD WLN VDD VDD sg13_lv_pmos w=0.45u l=0.13u  $ cell 13 P6, Q side: same size as the cell's access device
XG13_5 VDD WLN VDD VDD sg13_lv_pmos w=0.45u l=0.13u  $ cell 14 P5, QN side: same size as the cell's access device
XG13_6 VDD WLN VDD VDD sg13_lv_pmos w=0.45u l=0.13u  $ cell 14 P6, Q side: same size as the cell's access device
XG14_5 VDD WLN VDD VDD sg13_lv_pmos w=0.45u l=0.13u  $ cell 15 P5, QN side: same size as the cell's access device
XG14_6 VDD WLN VDD VDD sg13_lv_pmos w=0.45u l=0.13u  $ cell 15 P6, Q side: same size as the cell's access device
* wire: 15 cells x 1.10 fF = 16.5 fF; VSS is not a port, so the wire's far plate is VDD (an AC ground)
Xw WLN VDD cparasitic c=16.5f
.ends wlload
