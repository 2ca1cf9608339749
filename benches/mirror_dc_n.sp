mirror_dc_n: output current error of the nmos cascode mirror lib_mirror_n (sg13_lv_nmos, l 1 um, 1:1) at 1 uA
* 1 uA into ref; out held at vout by a source that reads the output current.
* The cascode gate is biased by a diode-connected sg13_lv_nmos (w 1 um, l 4 um) at 1 uA, so that its
* voltage follows the corner as a bias block's would.
* error_pct = (Iout/Iref - 1) x 100. rout_mohm is the output resistance from a +-1 mV step about vout;
* vcas_v and vref_v are the cascode gate and ref voltages. reltol is tightened from its default 1e-3, whose
* tolerance on 1 uA is as large as the current step that a few mV give.
.option klu reltol=1e-5
Vdd vdd 0 {vdd}
Iref vdd ref 1u
Ibias vdd cas 1u
Xbias cas cas 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=1
Vout out step {vout}
Vstep step 0 0
Xdut ref out cas 0 lib_mirror_n
.control
* Vstep at -1, 0 and +1 mV; the middle point is the operating point at vout.
dc Vstep -0.001 0.001 0.001
let iout = -i(Vout)
let err = (iout[1] / 1e-6 - 1) * 100
let rout = 0.002 / (iout[2] - iout[0]) / 1e6
echo "error_pct = $&err"
echo "rout_mohm = $&rout"
let vcas = v(cas)[1]
let vref = v(ref)[1]
echo "vcas_v = $&vcas"
echo "vref_v = $&vref"
.endc
.end
