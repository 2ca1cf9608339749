mirror_dc_n4: output current error of the long nmos cascode mirror lib_mirror_n4 (sg13_lv_nmos, l 4 um) at 1 uA
* 1 uA into ref; out held at vout by a source that reads the output current.
* The cascode gate is biased by a diode-connected sg13_lv_nmos (w 0.5 um, l 8 um) at 1 uA, so that its
* voltage follows the corner as a bias block's would.
* error_pct = (Iout/Iref - 1) x 100. vcas_v is the cascode gate voltage.
.option klu
Vdd vdd 0 {vdd}
Iref vdd ref 1u
Ibias vdd cas 1u
Xbias cas cas 0 0 sg13_lv_nmos w=0.5u l=8u ng=1 m=1
Vout out 0 {vout}
Xdut ref out cas vdd 0 lib_mirror_n4
.control
op
let err = (-i(Vout) / 1e-6 - 1) * 100
echo "error_pct = $&err"
let vcas = v(cas)
echo "vcas_v = $&vcas"
.endc
.end
