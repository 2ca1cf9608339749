sweep_pair_pmos: input offset of the sweep pair sweep_pmos_short_none (sg13_lv_pmos, ring none, own taps) at 2 uA tail
* Drains held at 0.3 V by sources that read the drain currents; gb at 0.45 V; ga swept.
* The offset is ga - gb where the two drain currents are equal, in uV.
* KLU: ngspice's default Sparse 1.3 solver returned drain branch currents that break KCL by tens of uA
* at the first sweep points of some extracted mismatch samples (node voltages sane); KLU returns the
* currents that the devices carry.
.option klu
Vdd vdd 0 {vdd}
Itail vdd s 2u
Vda da 0 0.3
Vdb db 0 0.3
Vgb gb 0 0.45
Vga ga 0 0.45
Xdut da db ga gb s vdd sweep_pmos_short_none
.control
* The drain-current difference (uA) is computed from the swept vectors.
dc Vga 0.35 0.55 10u
* No crossing in the sweep (a broken pair) prints a failing 1e6 uV, never nothing.
let diff = 1e6 * (i(Vda) - i(Vdb))
meas dc dmin min diff
meas dc dmax max diff
if (dmin < 0) & (dmax > 0)
  meas dc vx when diff=0
  let off = (vx - 0.45) * 1e6
else
  let off = 1e6
end
echo "offset_uv = $&off"
.endc
.end
