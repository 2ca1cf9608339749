sweep_pair_nmos: input offset of the sweep pair sweep_nmos_long_none (sg13_lv_nmos, l 7.88 um, ring none, own taps) at 2 uA tail
* Drains held at 0.9 V by sources that read the drain currents; gb at 0.75 V; ga swept.
* The offset is ga - gb where the two drain currents are equal, in uV.
* KLU: ngspice's default Sparse 1.3 solver returned drain branch currents that break KCL by tens of uA
* at the first sweep points of some extracted mismatch samples (node voltages sane); KLU returns the
* currents that the devices carry.
.option klu
Vdd vdd 0 {vdd}
Itail s 0 2u
Vda da 0 0.9
Vdb db 0 0.9
Vgb gb 0 0.75
Vga ga 0 0.75
Xdut da db ga gb s 0 sweep_nmos_long_none
.control
* The drain-current difference (uA) is computed from the swept vectors.
dc Vga 0.65 0.85 10u
* No crossing in the sweep (a broken pair) prints a failing 1e6 uV, never nothing.
let diff = 1e6 * (i(Vda) - i(Vdb))
meas dc dmin min diff
meas dc dmax max diff
if (dmin < 0) & (dmax > 0)
  meas dc vx when diff=0
  let off = (vx - 0.75) * 1e6
else
  let off = 1e6
end
echo "offset_uv = $&off"
.endc
.end
