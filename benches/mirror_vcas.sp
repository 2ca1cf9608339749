mirror_vcas: the cascode bias window of lib_mirror at one corner, for both output voltages at once
* Two copies of the mirror_dc circuit share one swept cascode gate voltage: out held at 0.3 V in one and
* 0.9 V in the other, 1 uA out of ref in each. worst_pct is the larger |error| of the two at each bias;
* best_pct is its least and vcas_best the bias where it falls. vcas_low and vcas_high are the edges of the
* window round the best bias: where worst_pct last falls under 1 % below it and first rises over 1 % above it.
.option klu reltol=1e-5
Vdd vdd 0 {vdd}
Vcas cas 0 0.5
Iref_low ref_low 0 1u
Vout_low out_low 0 0.3
Xlow ref_low out_low cas vdd lib_mirror
Iref_high ref_high 0 1u
Vout_high out_high 0 0.9
Xhigh ref_high out_high cas vdd lib_mirror
.control
dc Vcas 0.1 1.0 5m
let e_low = abs(i(Vout_low) / 1e-6 - 1) * 100
let e_high = abs(i(Vout_high) / 1e-6 - 1) * 100
let worst = (e_low + e_high + abs(e_low - e_high)) / 2
meas dc best min worst
meas dc vbest min_at worst
meas dc vlow when worst = 1 fall = last to = $&vbest
meas dc vhigh when worst = 1 rise = 1 from = $&vbest
echo "best_pct = $&best"
echo "vcas_best = $&vbest"
echo "vcas_low = $&vlow"
echo "vcas_high = $&vhigh"
.endc
.end
