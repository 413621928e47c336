* precharge: bitline precharge and equalizer for one column. PREN low = precharge on.
* Ports: BL BLN PREN VDD. A bitline is under 20 fF (docs/conventions.md); after a write one line
* sits at 0 V, so 20 fF x 1.32 V = 26 fC must come back within the 10 ns precharge phase.
.subckt precharge BL BLN PREN VDD
* pull-up of BL: 0.3/0.13 gives tens of uA, a 20 fF line restores in well under 1 ns;
* kept small because its gate is one of 48 on PREN, switched every cycle
XP1 BL PREN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.072p pd=0.98u ps=0.48u
* pull-up of BLN, as P1 (source diffusion shared with P1)
XP2 BLN PREN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.072p pd=0.98u ps=0.48u
* equalizer BL-BLN: equal lines before the wordline opens, so a read's split is the cell's alone
XP3 BL PREN BLN VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=0.98u ps=0.98u
.ends precharge
