mirror_forms_n: the part's low-voltage cascode beside the classic stacked-diode cascode, at the sizes of lib_mirror_n
* Low-voltage form: lib_mirror_n, cascode gate from a diode-connected sg13_lv_nmos (w 1 um, l 4 um) at 1 uA,
* as in mirror_dc_n. Classic form: the four devices of lib_mirror_n (sg13_lv_nmos, w 8 um, l 1 um, ng 4 each)
* with the mirror gates on the reference mirror device's own drain and the cascode gates on ref.
* 1 uA into each ref; out held at 0.3 V and 0.9 V in two copies of each. The _pct figures are
* (Iout/Iref - 1) x 100; the _vref_v figures are the ref voltage of each form with out at 0.3 V.
.option klu reltol=1e-5
Vdd vdd 0 {vdd}
Ibias vdd cas 1u
Xbias cas cas 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=1

Iref_lv_low vdd ref_lv_low 1u
Vout_lv_low out_lv_low 0 0.3
Xlv_low ref_lv_low out_lv_low cas 0 lib_mirror_n
Iref_lv_high vdd ref_lv_high 1u
Vout_lv_high out_lv_high 0 0.9
Xlv_high ref_lv_high out_lv_high cas 0 lib_mirror_n

Iref_cl_low vdd ref_cl_low 1u
Vout_cl_low out_cl_low 0 0.3
Xca_low ref_cl_low ref_cl_low mid_a_low 0 sg13_lv_nmos w=8u l=1u ng=4 m=1
Xcb_low out_cl_low ref_cl_low mid_b_low 0 sg13_lv_nmos w=8u l=1u ng=4 m=1
Xma_low mid_a_low mid_a_low 0 0 sg13_lv_nmos w=8u l=1u ng=4 m=1
Xmb_low mid_b_low mid_a_low 0 0 sg13_lv_nmos w=8u l=1u ng=4 m=1
Iref_cl_high vdd ref_cl_high 1u
Vout_cl_high out_cl_high 0 0.9
Xca_high ref_cl_high ref_cl_high mid_a_high 0 sg13_lv_nmos w=8u l=1u ng=4 m=1
Xcb_high out_cl_high ref_cl_high mid_b_high 0 sg13_lv_nmos w=8u l=1u ng=4 m=1
Xma_high mid_a_high mid_a_high 0 0 sg13_lv_nmos w=8u l=1u ng=4 m=1
Xmb_high mid_b_high mid_a_high 0 0 sg13_lv_nmos w=8u l=1u ng=4 m=1
.control
op
let lv_low = (-i(Vout_lv_low) / 1e-6 - 1) * 100
let lv_high = (-i(Vout_lv_high) / 1e-6 - 1) * 100
let cl_low = (-i(Vout_cl_low) / 1e-6 - 1) * 100
let cl_high = (-i(Vout_cl_high) / 1e-6 - 1) * 100
echo "low_voltage_0v3_pct = $&lv_low"
echo "low_voltage_0v9_pct = $&lv_high"
echo "classic_0v3_pct = $&cl_low"
echo "classic_0v9_pct = $&cl_high"
let vref_lv = v(ref_lv_low)
let vref_cl = v(ref_cl_low)
echo "low_voltage_vref_v = $&vref_lv"
echo "classic_vref_v = $&vref_cl"
.endc
.end
