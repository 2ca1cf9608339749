mirror_vcas_p2: the cascode bias window of lib_mirror_p2 at one corner, for both output voltages at once
* Two copies of the mirror_dc_p2 circuit share one swept cascode gate voltage: out held at 0.3 V in one and
* 0.9 V in the other, 1 uA out of ref in each. worst_pct is the larger |error| of the two at each bias.
* vcas_low and vcas_high are the edges of the window where worst_pct is under 1 %, best_pct the least worst_pct.
.option klu
Vdd vdd 0 {vdd}
Vcas cas 0 0.5
Iref_low ref_low 0 1u
Vout_low out_low 0 0.3
Xlow ref_low out_low cas vdd lib_mirror_p2
Iref_high ref_high 0 1u
Vout_high out_high 0 0.9
Xhigh ref_high out_high cas vdd lib_mirror_p2
.control
dc Vcas 0.1 1.0 5m
let e_low = abs(i(Vout_low) / 2e-6 - 1) * 100
let e_high = abs(i(Vout_high) / 2e-6 - 1) * 100
let worst = (e_low + e_high + abs(e_low - e_high)) / 2
meas dc best min worst
meas dc vbest min_at worst
echo "best_pct = $&best"
echo "vcas_best = $&vbest"
* The window's edges: from the least worst_pct, step out each way while worst_pct stays under 1 %
let low = 0
let high = 0
if best < 1
  let n = length(worst)
  let kb = 0
  let k = 0
  while k < n
    if worst[k] < worst[kb]
      let kb = k
    end
    let k = k + 1
  end
  let k = kb
  let go = 1
  while go
    let go = 0
    if k > 0
      if worst[k - 1] < 1
        let k = k - 1
        let go = 1
      end
    end
  end
  let low = v(cas)[k]
  let k = kb
  let go = 1
  while go
    let go = 0
    if k < n - 1
      if worst[k + 1] < 1
        let k = k + 1
        let go = 1
      end
    end
  end
  let high = v(cas)[k]
end
echo "vcas_low = $&low"
echo "vcas_high = $&high"
.endc
.end
