mirror_dc: output current error of the reference cascode mirror lib_mirror (sg13_lv_pmos, 1:1) at 1 uA
* 1 uA drawn out of ref; out held at vout by a source that reads the output current.
* The cascode gate is biased by a diode-connected sg13_lv_pmos (w 0.5 um, l 2 um) at 1 uA, so that its
* voltage follows the corner as a bias block's would.
* error_pct = (Iout/Iref - 1) x 100. rout_mohm is the output resistance from a +-1 mV step about vout;
* vcas_v and vref_v are the cascode gate and ref voltages. A step of 2 mV in vout moves the output current by
* only 24 pA at 0.9 V and 0.6 pA at 0.3 V, so reltol is tightened from its default 1e-3, at which a +-10 mV
* step read 8 % high at 0.9 V.
.option klu reltol=1e-5
Vdd vdd 0 {vdd}
Iref ref 0 1u
Ibias cas 0 1u
Xbias cas cas vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 m=1
Vout out step {vout}
Vstep step 0 0
Xdut ref out cas vdd lib_mirror
.control
* Vstep at -1, 0 and +1 mV; the middle point is the operating point at vout.
* The pmos output sources current into Vout, so i(Vout) is positive and falls as vout rises.
dc Vstep -0.001 0.001 0.001
let iout = i(Vout)
let err = (iout[1] / 1e-6 - 1) * 100
let rout = 0.002 / (iout[0] - iout[2]) / 1e6
echo "error_pct = $&err"
echo "rout_mohm = $&rout"
let vcas = v(cas)[1]
let vref = v(ref)[1]
echo "vcas_v = $&vcas"
echo "vref_v = $&vref"
.endc
.end
