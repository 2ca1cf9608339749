mirror_op: operating point of the output side of lib_mirror, for the hand calculation of its output resistance
* The circuit of mirror_dc. Run on the schematic only (signoff sim signoff/studies.toml mirror_op --schematic),
* because device parameters are read by instance name.
* rout = ro_m + ro_c + (gm_c + gmb_c) ro_c ro_m, with ro = 1/gds, c the output cascode xcb and m the output
* mirror device xmb; rout_mohm is the simulated value from a +-1 mV step about vout.
.option klu reltol=1e-5
Vdd vdd 0 {vdd}
Iref ref 0 1u
Ibias cas 0 1u
Xbias cas cas vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 m=1
Vout out step {vout}
Vstep step 0 0
Xdut ref out cas vdd lib_mirror
.control
op
let gm_c = @n.xdut.xcb.nsg13_lv_pmos[gm] * 1e6
let gmb_c = @n.xdut.xcb.nsg13_lv_pmos[gmb] * 1e6
let gds_c = @n.xdut.xcb.nsg13_lv_pmos[gds] * 1e6
let gds_m = @n.xdut.xmb.nsg13_lv_pmos[gds] * 1e6
echo "gm_c_us = $&gm_c"
echo "gmb_c_us = $&gmb_c"
echo "gds_c_us = $&gds_c"
echo "gds_m_us = $&gds_m"
dc Vstep -0.001 0.001 0.001
let iout = i(Vout)
let rout = 0.002 / (iout[0] - iout[2]) / 1e6
echo "rout_mohm = $&rout"
.endc
.end
