mirror_dc_p2: output current error of the pmos 1:2 cascode mirror lib_mirror_p2 (sg13_lv_pmos, ABBBBA) at 1 uA
* 1 uA drawn out of ref; out held at vout by a source that reads the output current, 2 uA when exact.
* The cascode gate is biased by a diode-connected sg13_lv_pmos (w 1 um, l 3 um) at 1 uA, so that its
* voltage follows the corner as a bias block's would.
* error_pct = (Iout/(2 Iref) - 1) x 100. vcas_v is the cascode gate voltage.
.option klu
Vdd vdd 0 {vdd}
Iref ref 0 1u
Ibias cas 0 1u
Xbias cas cas vdd vdd sg13_lv_pmos w=1u l=3u ng=1 m=1
Vout out 0 {vout}
Xdut ref out cas vdd lib_mirror_p2
.control
op
let err = (i(Vout) / 2e-6 - 1) * 100
echo "error_pct = $&err"
let vcas = v(cas)
echo "vcas_v = $&vcas"
.endc
.end
