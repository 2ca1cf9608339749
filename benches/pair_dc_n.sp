pair_dc_n: input offset of the nmos pair lib_pair_n (sg13_lv_nmos, ABBA) at 2 uA tail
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
Xdut da db ga gb s 0 lib_pair_n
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
