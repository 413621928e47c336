wellbias: the array's n-well level, VDD - VNW, the generator's static current and its sink's (DC)
* The well bias generator (spice/wellbias.sp) with the whole array's well as its load
* (spice/wellload.sp, 256 cells in hold: their pMOS junctions on VNW and the well's junction to
* the substrate), from the corner's supply, at the corner's temperature. The generator has its
* own supply and ground sources, so that its currents are measured apart from the load's:
*   dv_v       VDD - VNW, the forward bias of the array's pMOS bodies
*   i_ua       the generator's static current from VDD (its diode, and its aid's leakage)
*   i_sink_ua  the current the generator returns to VSS: its sink chain, with the leakage of its
*              off devices; i_ua - i_sink_ua is what the well's load takes from VNW (its leakage
*              to the substrate at 125 C)
* The start-up aid's timer is at rest at the operating point (its capacitor at VDD, the aid
* off), as after power-up: this is the settled level, the one benches/wbstart.sp settles to.
Vdd vdd 0 {vdd}
Vgen vddg 0 {vdd}
Vgnd vssg 0 0
Xwb vnw vddg vssg wellbias
Xwl vnw vdd 0 wellload ncell=256 nbl=256
.include spice/wellload.sp
.control
op
let dv = v(vdd) - v(vnw)
let ig = -i(vgen) * 1e6
let is = i(vgnd) * 1e6
echo "dv_v = $&dv"
echo "i_ua = $&ig"
echo "i_sink_ua = $&is"
.endc
.end
