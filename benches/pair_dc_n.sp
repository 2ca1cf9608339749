pair_dc_n: input offset of the nmos pair lib_pair_n (sg13_lv_nmos, ABBA) at 2 uA tail
* Drains held at 0.9 V by sources that read the drain currents; gb at 0.75 V; ga swept.
* The offset is ga - gb where the two drain currents are equal, in uV.
Vdd vdd 0 {vdd}
Itail s 0 2u
Vda da 0 0.9
Vdb db 0 0.9
Vgb gb 0 0.75
Vga ga 0 0.75
Xdut da db ga gb s 0 lib_pair_n
* Difference of the drain currents in uA.
Bdiff diff 0 V = 1e6 * (i(Vda) - i(Vdb))
.control
dc Vga 0.65 0.85 10u
meas dc vx when v(diff)=0
let off = (vx - 0.75) * 1e6
echo "offset_uv = $&off"
.endc
.end
