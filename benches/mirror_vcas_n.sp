mirror_vcas_n: the best cascode bias of lib_mirror_n at one corner, for both output voltages at once
* Two copies of the mirror_dc_n circuit share one swept cascode gate voltage: out held at 0.3 V in one and 0.9 V
* in the other, 1 uA into ref in each. worst_pct is the larger |error| of the two at each bias;
* best_pct is its least over the sweep and vcas_best the bias where it falls.
.option klu reltol=1e-5
Vdd vdd 0 {vdd}
Vcas cas 0 0.4
Iref_low vdd ref_low 1u
Vout_low out_low 0 0.3
Xlow ref_low out_low cas 0 lib_mirror_n
Iref_high vdd ref_high 1u
Vout_high out_high 0 0.9
Xhigh ref_high out_high cas 0 lib_mirror_n
.control
dc Vcas 0.1 0.95 5m
let e_low = abs(-i(Vout_low) / 1e-6 - 1) * 100
let e_high = abs(-i(Vout_high) / 1e-6 - 1) * 100
let worst = (e_low + e_high + abs(e_low - e_high)) / 2
meas dc best min worst
meas dc vbest min_at worst
echo "best_pct = $&best"
echo "vcas_best = $&vbest"
.endc
.end
