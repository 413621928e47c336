* wlload: the load that 15 cells put on a wordline (column bench: one cell12t + one wlload on
* each WLN = a full row of 16 cells). Gate capacitance only: the 30 access-pMOS gates of 15 cells,
* the size of the cell's P5/P6 (w=0.45u l=0.13u, spice/cell12t.sp), drain, source and bulk on VDD
* so that nothing here can be selected or hold a value, plus 15 cells of wordline wire (1.10 fF a
* cell, the drawn tile's extracted wordline: docs/conventions.md).
* The 15 gates of each side are one device with m=15: a load's threshold mismatch moves only the
* wordline level at which its gate capacitance turns on, a few mV of a 1.2 V swing, so the copies
* share one draw; one line per gate (30 devices) cost a third of the mismatch column's devices.
.subckt wlload WLN VDD
XG5 VDD WLN VDD VDD sg13_lv_pmos w=0.45u l=0.13u m=15  $ 15 cells' P5 (QN side): the cell's access device size
XG6 VDD WLN VDD VDD sg13_lv_pmos w=0.45u l=0.13u m=15  $ 15 cells' P6 (Q side): the cell's access device size
* wire: 15 cells x 1.10 fF = 16.5 fF; VSS is not a port, so the wire's far plate is VDD (an AC ground)
Xw WLN VDD cparasitic c=16.5f
.ends wlload
