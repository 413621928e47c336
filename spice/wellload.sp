* wellload: the load that cells not simulated as devices put on the array's n-well (VNW), for the
* well bias generator (spice/wellbias.sp): their pMOS junctions to the well and their share of the
* well's junction to the substrate. Ports: VNW VDD VSS. Parameters: ncell, the cells whose inner
* junctions it stands for; nbl, the cells whose bitline-end junctions (P5's and P6's, at the
* precharged bitlines, VDD) it stands for (0 where the bench has those as devices); nnw, the
* cells whose share of the n-well's junction to the substrate it stands for (default ncell).
* The junctions are those of spice/cell12t.sp's devices (as, ad, ps, pd there), in hold, the
* checkerboard's states: half of a cell's drains at VDD, half at VSS. Each group is one pMOS
* whose channel never conducts (gate, drain and source on one rail) and whose source junction
* carries the whole group's area and edge (one device: a junction load, not a matched device).
.subckt wellload VNW VDD VSS ncell=256 nbl=256 nnw=ncell
* at VDD, forward biased by VDD - VNW: P1's and P3's sources (0.795p, 3.62u each), P2's and P4's
* (0.036p, 0.48u each), the high S node's drain of P1 or P3 (0.57p, 1.52u), the high Q node's
* drains of P4 or P2, P6 or P5, P8 or P7 (0.036p + 0.108p + 0.144p, 0.48u each): 2.52p and 11.16u
* a cell; and the bitline ends of P5 and P6 at the precharged bitlines (0.0765p, 0.64u each)
XJH VDD VDD VDD VNW sg13_lv_pmos w=0.15u l=0.13u ad=0 pd=0 as={ncell*2.52p + nbl*0.153p}
+ ps={ncell*11.16u + nbl*1.28u}
* at VSS, reverse biased by VNW: the low S node's drain (0.57p, 1.52u), the low Q node's three
* drains (0.288p, 1.44u), M0's and M1's ends of P7 and P8 (0.204p, 1.28u each): a cell
XJL VSS VSS VSS VNW sg13_lv_pmos w=0.15u l=0.13u ad=0 pd=0 as={ncell*1.266p} ps={ncell*5.52u}
* the well's junction to the substrate: the drawn well (layout/tile2x4.py, the 3.0 um P1/P3
* cell) is a strip 4.96 um high along each pair of mirrored rows, which share it, 9.53 um a
* column: 23.6 um2 and about 9.5 um of edge a cell; lumped into one diode of that area and edge
XNW VNW VSS ddnwpsub w={nnw*4.765u} l=4.96u
.ends wellload
