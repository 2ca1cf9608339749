mirror_dc: output current error of the reference cascode mirror lib_mirror (sg13_lv_nmos, 1:1) at 1 uA
* 1 uA into ref; out held at vout by a source that reads the output current.
* The cascode gate is biased by a diode-connected sg13_lv_nmos (w 1 um, l 4 um) at 1 uA, so that its
* voltage follows the corner as a bias block's would.
* error_pct = (Iout/Iref - 1) x 100. rout_mohm is the output resistance from a +-10 mV step about vout;
* vcas_v and vref_v are the cascode gate and ref voltages.
.option klu
Vdd vdd 0 {vdd}
Iref vdd ref 1u
Ibias vdd cas 1u
Xbias cas cas 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=1
Vout out step {vout}
Vstep step 0 0
Xdut ref out cas 0 lib_mirror
.control
* Vstep at -10, 0 and +10 mV; the middle point is the operating point at vout.
dc Vstep -0.01 0.01 0.01
let iout = -i(Vout)
let err = (iout[1] / 1e-6 - 1) * 100
let rout = 0.02 / (iout[2] - iout[0]) / 1e6
echo "error_pct = $&err"
echo "rout_mohm = $&rout"
let vcas = v(cas)[1]
let vref = v(ref)[1]
echo "vcas_v = $&vcas"
echo "vref_v = $&vref"
.endc
.end
