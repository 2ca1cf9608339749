mirror_sweep_n: the least error of the nmos low-voltage cascode over twelve records, each at its best cascode bias
* Each record is the mirror part's circuit with one W and L in both rows, at 1 uA: mirror gates on ref, the
* reference cascode's drain, and cascode gates on one ideal swept source that every copy shares. Records
* are kit devices wired as the part wires them; the cell lib_mirror_n runs beside them and must read as record 1.
* Each record has two copies, out held at 0.3 V (xlow) and 0.9 V (xhigh). worst is the larger |error| of
* the two at each bias; best_pct_N is its least over the sweep and vcas_N the bias where it falls.
.option klu reltol=1e-5
.subckt lv_cascode_bench vdd cas w=1u l=1u ng=1 vout=0.3
Iref vdd ref 1u
Vout out 0 {vout}
Xma mid_a ref 0 0 sg13_lv_nmos w={w} l={l} ng={ng} m=1
Xmb mid_b ref 0 0 sg13_lv_nmos w={w} l={l} ng={ng} m=1
Xca ref cas mid_a 0 sg13_lv_nmos w={w} l={l} ng={ng} m=1
Xcb out cas mid_b 0 sg13_lv_nmos w={w} l={l} ng={ng} m=1
.ends
.subckt lib_mirror_n_bench vdd cas vout=0.3
Iref vdd ref 1u
Vout out 0 {vout}
Xdut ref out cas 0 lib_mirror_n
.ends
Vdd vdd 0 {vdd}
Vcas cas 0 0.4

* Records: finger width w and length l in um, ABBA x fingers; each device has the whole width of its fingers
* The cell lib_mirror_n, whose best must equal record 1's
Xlowcell vdd cas lib_mirror_n_bench vout=0.3
Xhighcell vdd cas lib_mirror_n_bench vout=0.9
* 1: w 2, l 1, ABBA x 2, as lib_mirror_n
Xlow1 vdd cas lv_cascode_bench w=8u l=1u ng=4 vout=0.3
Xhigh1 vdd cas lv_cascode_bench w=8u l=1u ng=4 vout=0.9
* 2: w 2, l 4, ABBA x 1, as lib_mirror_n4
Xlow2 vdd cas lv_cascode_bench w=4u l=4u ng=2 vout=0.3
Xhigh2 vdd cas lv_cascode_bench w=4u l=4u ng=2 vout=0.9
* 3: w 1, l 10, ABBA x 1
Xlow3 vdd cas lv_cascode_bench w=2u l=10u ng=2 vout=0.3
Xhigh3 vdd cas lv_cascode_bench w=2u l=10u ng=2 vout=0.9
* 4: w 1, l 8, ABBA x 1
Xlow4 vdd cas lv_cascode_bench w=2u l=8u ng=2 vout=0.3
Xhigh4 vdd cas lv_cascode_bench w=2u l=8u ng=2 vout=0.9
* 5: w 0.5, l 8, ABBA x 1
Xlow5 vdd cas lv_cascode_bench w=1u l=8u ng=2 vout=0.3
Xhigh5 vdd cas lv_cascode_bench w=1u l=8u ng=2 vout=0.9
* 6: w 0.5, l 4, ABBA x 1
Xlow6 vdd cas lv_cascode_bench w=1u l=4u ng=2 vout=0.3
Xhigh6 vdd cas lv_cascode_bench w=1u l=4u ng=2 vout=0.9
* 7: w 0.5, l 2, ABBA x 1
Xlow7 vdd cas lv_cascode_bench w=1u l=2u ng=2 vout=0.3
Xhigh7 vdd cas lv_cascode_bench w=1u l=2u ng=2 vout=0.9
* 8: w 0.15, l 2, ABBA x 1
Xlow8 vdd cas lv_cascode_bench w=0.3u l=2u ng=2 vout=0.3
Xhigh8 vdd cas lv_cascode_bench w=0.3u l=2u ng=2 vout=0.9
* 9: w 0.25, l 0.5, ABBA x 1
Xlow9 vdd cas lv_cascode_bench w=0.5u l=0.5u ng=2 vout=0.3
Xhigh9 vdd cas lv_cascode_bench w=0.5u l=0.5u ng=2 vout=0.9
* 10: w 10, l 1, ABBA x 4
Xlow10 vdd cas lv_cascode_bench w=80u l=1u ng=8 vout=0.3
Xhigh10 vdd cas lv_cascode_bench w=80u l=1u ng=8 vout=0.9
* 11: w 10, l 0.26, ABBA x 2
Xlow11 vdd cas lv_cascode_bench w=40u l=0.26u ng=4 vout=0.3
Xhigh11 vdd cas lv_cascode_bench w=40u l=0.26u ng=4 vout=0.9
* 12: w 10, l 10, ABBA x 8
Xlow12 vdd cas lv_cascode_bench w=160u l=10u ng=16 vout=0.3
Xhigh12 vdd cas lv_cascode_bench w=160u l=10u ng=16 vout=0.9
.control
dc Vcas 0.05 1.0 5m
set sweep = $curplot

* Each record's least error and its bias, then its reference side there with out at 0.3 V: the mirror gate
* voltage and threshold against the sum of the saturation voltages of ma and ca
foreach k 1 2 3 4 5 6 7 8 9 10 11 12
  setplot $sweep
  let e_low = abs(-i(v.xlow{$k}.vout) / 1e-6 - 1) * 100
  let e_high = abs(-i(v.xhigh{$k}.vout) / 1e-6 - 1) * 100
  let worst = (e_low + e_high + abs(e_low - e_high)) / 2
  meas dc best min worst
  meas dc vbest min_at worst
  echo "best_pct_$k = $&best"
  echo "vcas_$k = $&vbest"
  alter Vcas dc = $&vbest
  op
  let vgs = v(xlow{$k}.ref)
  let vdsat = @n.xlow{$k}.xma.nsg13_lv_nmos[vdss] + @n.xlow{$k}.xca.nsg13_lv_nmos[vdss]
  let vth = @n.xlow{$k}.xma.nsg13_lv_nmos[vth]
  echo "vgs_$k = $&vgs"
  echo "vth_$k = $&vth"
  echo "vdsat_sum_$k = $&vdsat"
end

* The cell, whose devices lie one level deeper
setplot $sweep
let e_low = abs(-i(v.xlowcell.vout) / 1e-6 - 1) * 100
let e_high = abs(-i(v.xhighcell.vout) / 1e-6 - 1) * 100
let worst = (e_low + e_high + abs(e_low - e_high)) / 2
meas dc best min worst
meas dc vbest min_at worst
echo "best_pct_cell = $&best"
echo "vcas_cell = $&vbest"
.endc
.end
