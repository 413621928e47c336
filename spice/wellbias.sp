* wellbias: the array's n-well bias (forward body bias of the cells' pMOS), VNW below VDD.
* Ports: VNW (the array's n-well) VDD (the array's supply, VDDA in the macro) VSS.
* Why: the cell's weak 0 is passed by a pMOS (P7/P8), so it sits at about |Vtp| and P1/P3, gated
* by it, are subthreshold at slow and cold: a strike into the low S node strands the S pair and
* a write's S pair completes late (design review, V7, V13, V15). The well below VDD lowers
* every pMOS threshold of the array: the weak 0 falls and P1/P3 conduct more.
* How: a diode-connected pMOS from VDD to VNW and a long nMOS sink from VNW to VSS. VDD - VNW is
* the diode's |Vgs| at the sink current, so it follows |Vtp| over corner and temperature: large
* where the pMOS is slow and cold (ss 1.08 V -40 C), small at fast and hot, where a large bias
* would cost hold SNM (about 17 mV a 0.1 V at ff 125 C, design review V17). No amplifier, no
* reference: the diode and the chain set the level; a start-up aid (below) only speeds it up.
*
* Level, static supply current of the block (from VDD) and start-up (benches/wellbias.sp and
* benches/wbstart.sp, the whole array's well as load: wellload ncell=256 nbl=256; schematic;
* signoff sim, 2026-12-25). VDD - VNW at -40 / 125 C: ss 1.08 V 0.405 / 0.184 V, tt 1.2 V 0.340 /
* 0.115 V (0.255 V at 27 C), ff 1.32 V 0.280 / 0.053 V, sf 1.08 V 0.295 / 0.069 V, fs 1.08 V
* 0.374 / 0.151 V; ff 1.08 V 125 C 0.044 V. Static current 0.07-0.25 uA, highest at ff 1.32 V
* -40 C (0.249 uA: the sink). Well settled from power-up (0 to VDD in 100 ns or 1 us): within
* 2.5 mV of its DC level 2 us after the ramp at every corner and both temperature ends.
* The kit's diode models give no bipolar action in forward direction: the latch-up margin of the
* forward-biased well (up to 0.42 V, ss 1.32 V -40 C) is not simulated here.
.subckt wellbias VNW VDD VSS
* diode pMOS, gate and drain on VNW, body on VDD (its own well, not the array's): 10/0.13 so that
* the sink's 0.06-0.25 uA sets it in weak inversion, |Vgs| about |Vtp| - 0.1 V (the level above).
* Minimum length: the level then follows the cells' own minimum-length pMOS (P1/P3, P7/P8) over
* corner and temperature
XD VDD VNW VNW VDD sg13_lv_pmos w=10u l=0.13u
* sink, gates on VDD: 0.15/200 as twenty 0.15/10 nMOS in series (the models reach L = 10 um),
* saturated (VNW above VDD - Vtn), so a current source: 0.10 uA at ss 1.08 V -40 C, 0.06 uA at
* ss 125 C, 0.25 uA at ff 1.32 V -40 C, the static current of the block (at ff 1.32 V 125 C about
* 0.08 uA of the 0.18 uA it passes to VSS enters through its gates, tunnelling; DC). Enough to
* hold the level against the well's leakage to the substrate (0.008 uA at ss 125 C)
XS1 VNW VDD n1 VSS sg13_lv_nmos w=0.15u l=10u
XS2 n1 VDD n2 VSS sg13_lv_nmos w=0.15u l=10u
XS3 n2 VDD n3 VSS sg13_lv_nmos w=0.15u l=10u
XS4 n3 VDD n4 VSS sg13_lv_nmos w=0.15u l=10u
XS5 n4 VDD n5 VSS sg13_lv_nmos w=0.15u l=10u
XS6 n5 VDD n6 VSS sg13_lv_nmos w=0.15u l=10u
XS7 n6 VDD n7 VSS sg13_lv_nmos w=0.15u l=10u
XS8 n7 VDD n8 VSS sg13_lv_nmos w=0.15u l=10u
XS9 n8 VDD n9 VSS sg13_lv_nmos w=0.15u l=10u
XS10 n9 VDD n10 VSS sg13_lv_nmos w=0.15u l=10u
XS11 n10 VDD n11 VSS sg13_lv_nmos w=0.15u l=10u
XS12 n11 VDD n12 VSS sg13_lv_nmos w=0.15u l=10u
XS13 n12 VDD n13 VSS sg13_lv_nmos w=0.15u l=10u
XS14 n13 VDD n14 VSS sg13_lv_nmos w=0.15u l=10u
XS15 n14 VDD n15 VSS sg13_lv_nmos w=0.15u l=10u
XS16 n15 VDD n16 VSS sg13_lv_nmos w=0.15u l=10u
XS17 n16 VDD n17 VSS sg13_lv_nmos w=0.15u l=10u
XS18 n17 VDD n18 VSS sg13_lv_nmos w=0.15u l=10u
XS19 n18 VDD n19 VSS sg13_lv_nmos w=0.15u l=10u
XS20 n19 VDD VSS VSS sg13_lv_nmos w=0.15u l=10u
*
* Start-up aid. Alone, the diode and sink leave the well 8.0 / 9.4 mV off its level 2 us after a
* 100 ns / 1 us ramp at ss 1.08 V 125 C, against 10 mV allowed (14-15 mV with the well load's
* earlier n-well diode; benches/wbstart.sp, 2026-12-25): VNW comes up from below through the
* diode, and near its level the node's conductance is the diode's, I/(n VT), at the diode's
* 0.07 uA (the sink's 0.06 and the well's leakage): about 3 pF x 44 mV / 0.07 uA, a time constant
* near 2 us, whatever the ramp (docs/failures.md). The aid is a second copy of the generator, nine
* to ten times stronger, on its own node ND, tied to VNW by a switch while a power-on timer runs.
* Its level is the generator's own (DC with the timer held: within 3.4 mV at the slow, typical
* and skewed corners and at ff -40 C, 5-10 mV deeper at ff 27 and 125 C), so it adds ten times
* the conductance without moving the level, and it may still hold VNW at the 2 us point. At the
* release the switch opens first and the copy's sink then stops: nothing of the copy is left on
* VNW but the switch's channel charge (about 2 mV at ss 125 C). Static: the timer's nodes sit at
* the rails and the copy is off; the aid adds 0.016 uA at ff 1.32 V 125 C (half of it INV2's off
* nMOS), 0.002 uA at ff 1.32 V -40 C and under 0.001 uA at ss 125 C, and the off switch's leakage
* from ND lifts VNW by about 5 mV at ff 125 C (DC, against the generator without the aid).
* Mismatch (50 samples a condition, the five corners at -40 and 125 C): 2 us error at most
* 7.3 mV (ss 1.08 V 125 C, sigma 1.5 mV), the copy's diode (m=9) drawing one sample for its nine.
*
* timer: X starts at VSS at power-up and rises through a weak pull-up into a MOS capacitor;
* four 0.15/10 pMOS in series, gates on VSS: 0.07 uA at ss 125 C, 0.26 uA at ff 1.32 V -40 C
* into X at 0.5 V (DC): the aid is released (EN falls) 2.2 / 2.8 us after the start of a 100 ns /
* 1 us ramp at ss 1.08 V 125 C, 1.7 / 2.4 us at sf 125 C, 1.1 / 1.7 us at ff 1.32 V 125 C,
* 0.7 / 1.3 us at ff 1.32 V -40 C (the well is slowest where the timer is longest). Short enough
* at ff 125 C, where the copy's level is 6-10 mV deeper than the generator's (its short sink
* gains on the long one there), for that to decay before the 2 us point
XTP1 p1 VSS VDD VDD sg13_lv_pmos w=0.15u l=10u
XTP2 p2 VSS p1 VDD sg13_lv_pmos w=0.15u l=10u
XTP3 p3 VSS p2 VDD sg13_lv_pmos w=0.15u l=10u
XTP4 X VSS p3 VDD sg13_lv_pmos w=0.15u l=10u
* timer capacitor: pMOS 10/10 (models' largest), gate on X, its own n-well, source and drain on
* VSS: 0.32-0.38 pF at X = 0.5 V (ac, ff 1.32 V -40 C / ss 1.08 V 125 C)
XTC VSS X VSS VSS sg13_lv_pmos w=10u l=10u
* first inverter, X to Y: long devices (0.3/1, 0.15/1), since X crosses its threshold slowly:
* little through-current then, and little leakage at 125 C
XI1P Y X VDD VDD sg13_lv_pmos w=0.3u l=1u
XI1N Y X VSS VSS sg13_lv_nmos w=0.15u l=1u
* regeneration: once Y starts to fall this pMOS pulls X to VDD, so the release is one clean edge,
* and at the operating point X has a strong path to VDD beside the long chain. Without it the DC
* operating point failed (gmin and source stepping) in 6 of 200 mismatch samples at ss 1.08 V
* -40 C; with it, in none of 1600 (ss, tt, fs, ff, sf at -40 and 125 C; benches/wellbias.sp,
* signoff sim --samples, 2026-12-25). 0.15/0.5: it only has to outrun the pull-up chain
XFB X Y VDD VDD sg13_lv_pmos w=0.15u l=0.5u
* YB opens the switch, EN (one stage later) stops the copy's sink: switch first, so that the
* copy's diode never works on VNW alone. With the copy's sink gated by Y itself, Y's sag as X
* neared the threshold weakened the sink while the switch was still on, and the copy's diode
* lifted VNW 7-9 mV at the release (docs/failures.md). 0.3/0.5 pMOS, 0.15/0.5 nMOS in INV3:
* small loads (the switch's 0.5 um2 of gate, the copy's sink's 3 um2), edges of a few ns.
* INV2's nMOS only holds YB low while the aid runs and is off for good after: 0.15/4, since at
* 0.15/0.5 its leakage was 0.019 uA at ff 1.32 V 125 C (DC), 0.008 uA at 0.15/4 (what is left
* is its gate-drain tunnelling)
XI2P YB Y VDD VDD sg13_lv_pmos w=0.3u l=0.5u
XI2N YB Y VSS VSS sg13_lv_nmos w=0.15u l=4u
XI3P EN YB VDD VDD sg13_lv_pmos w=0.3u l=0.5u
XI3N EN YB VSS VSS sg13_lv_nmos w=0.15u l=0.5u
* the copy's diode: XD nine times (m=9, one geometry). Nine, not ten, against the copy's sink of
* ten: at 125 C the well's leakage to the substrate (0.008 uA, 14 % of the sink at ss) loads the
* generator's diode and not the copy's. Aid on against aid off, DC: -0.7 mV at ss 125 C, +1.5 sf
* 125 C, +1.9 tt 125 C, +1.8 ss -40 C, +2.6 ff 1.32 V -40 C (ten: -4.8 mV at ss 125 C)
XDA ND ND VDD VDD sg13_lv_pmos w=10u l=0.13u m=9
* switch ND to VNW, gate YB: 4/0.13. In the settled state it carries only the copy's imbalance,
* so its on-resistance (kilo-ohms) is nothing against the node's 1/g (tens of kilo-ohms); in the
* ramp it carries the copy's charging current. 2 um and 8 um moved the 2 us error by under 1.5 mV
* (8 um: larger release step at 125 C)
XSW VNW YB ND VDD sg13_lv_pmos w=4u l=0.13u
* the copy's sink: two 0.15/10 nMOS in series, 0.15/20, ten times the generator's 0.15/200
* (DC at VNW's level: 9.7-10.4 x at the slow and typical corners, 11.7 x at ff 1.32 V 125 C);
* gates on EN, so that off nothing conducts and no gate sits at VDD over a channel at VSS
XA1 ND EN a1 VSS sg13_lv_nmos w=0.15u l=10u
XA2 a1 EN VSS VSS sg13_lv_nmos w=0.15u l=10u
.ends wellbias
