ota_ac: open-loop DC gain, input offset and supply current of the OTA with its output held at {vout}
* inp sits at vstart, 0.28 V, and inn is swept by DC sweeps with no feedback. A coarse sweep from 0.38 V down
* to 0.18 V in 1 mV steps finds the step in which out rises through {vout}, and a fine sweep of that step in
* 2 uV steps finds the held point, where out equals {vout}, by linear interpolation.
* gain_db = 20 log10 |d v(out) / d v(inn)| at the held point, the fine sweep's slope across it.
* offset_mv = (v(inp) - v(inn)) x 1000 at the held point, positive where the OTA needs inp above inn to hold
* its output. idd_ua is the current into the OTA's own vdd pin at the held point, without the bias stand-in's.
* An output that never rises through {vout} in either sweep (stuck, or out of range) prints gain_db = 0
* and offset_mv = 1e6, which fail their rows.
* A DC servo on inn held the output in the first form of this bench. Its op failed to converge in up to three
* mismatch samples of forty and fell back to a transient op, which left the servo open and the output at a
* rail. A sweep continues each point from the last, and an open-loop op at a fixed inn converges.
* The load mirror's reference-side cascode (ca, mid_a to ref) is read at the held point through a replica:
* one device of ota_load with the gate, source and drain voltages of the coarse sweep's crossing copied onto it
* by alter, read in the fine sweep. A separate op for it fell back to a transient op in one mismatch sample
* of forty. Operating
* points of the cells' own devices are not read, because an extracted netlist renumbers them. The replica
* prints load_cascode_vsd_mv, its source-drain voltage, beside load_cascode_vdsat_mv, the model's saturation
* voltage, and branch_ua, its current, which is that of each output branch.
* The sweeps run downwards, from the output's low end: an op with inn at 0.18 V and the output at vdd failed
* to converge at slow_cold in some mismatch samples, and one with inn at 0.38 V converges.
* {vout} reaches the control lines as the source Vtarget, because ngspice fills in parameters only on
* netlist lines.
.include $ROOT/benches/ota_bias.inc
Vdd vdd 0 {vdd}
Xbias vbp vbpc vbn vbnc vdd 0 ota_bias
Vidd vdd vdd_ota 0
Vinp inp 0 0.28
Vinn inn 0 0.28
Xdut inp inn out vbp vbpc vbn vbnc vdd_ota 0 ota
Vtarget target 0 {vout}
Vreplica_d replica_d 0 0
Vreplica_g replica_g 0 0
Vreplica_s replica_s 0 0
Xreplica replica_d replica_g replica_s vdd ota_load_replica
.control
* Coarse sweep, the step in which out rises through vout
dc Vinn 0.38 0.18 -1m
let error = v(out) - v(target)
let points = length(error)
let step = 0
let k = 1
while k < points
  if (error[k - 1] lt 0) & (error[k] ge 0)
    let step = k
    break
  end
  let k = k + 1
end
let held = step gt 0
set held = "$&held"
if $held = 0
  echo "gain_db = 0"
  echo "offset_mv = 1e6"
  quit
end
let high = v(inn)[step - 1]
let low = v(inn)[step]
set high = "$&high"
set low = "$&low"
let share = error[step - 1] / (error[step - 1] - error[step])
let source = v(xdut.xload.mid_a)[step - 1] + (v(xdut.xload.mid_a)[step] - v(xdut.xload.mid_a)[step - 1]) * share
let drain = v(xdut.ref)[step - 1] + (v(xdut.ref)[step] - v(xdut.ref)[step - 1]) * share
let gate = v(vbpc)[step - 1]
set source = "$&source"
set drain = "$&drain"
set gate = "$&gate"
alter Vreplica_s dc = $source
alter Vreplica_d dc = $drain
alter Vreplica_g dc = $gate

* Fine sweep of that step, the held point and the slope across it
save all @n.xreplica.xm.nsg13_lv_pmos[vdss]
dc Vinn $high $low -2u
let error = v(out) - v(target)
let points = length(error)
let k = 1
let step = 0
while k < points
  if (error[k - 1] lt 0) & (error[k] ge 0)
    let step = k
    break
  end
  let k = k + 1
end
let held = step gt 0
set held = "$&held"
if $held = 0
  echo "gain_db = 0"
  echo "offset_mv = 1e6"
  quit
end
let inn_held = v(inn)[step - 1] + (v(inn)[step] - v(inn)[step - 1]) * error[step - 1] / (error[step - 1] - error[step])
let slope = (v(out)[step] - v(out)[step - 1]) / (v(inn)[step] - v(inn)[step - 1])
let gain_db = 20 * log10(abs(slope) + 1e-30)
let offset = (0.28 - inn_held) * 1000
echo "gain_db = $&gain_db"
echo "offset_mv = $&offset"

* Held point, interpolated in the fine sweep
let share = error[step - 1] / (error[step - 1] - error[step])
let idd = (i(Vidd)[step - 1] + (i(Vidd)[step] - i(Vidd)[step - 1]) * share) * 1e6
echo "idd_ua = $&idd"
let source = v(xdut.xload.mid_a)[step - 1] + (v(xdut.xload.mid_a)[step] - v(xdut.xload.mid_a)[step - 1]) * share
let drain = v(xdut.ref)[step - 1] + (v(xdut.ref)[step] - v(xdut.ref)[step - 1]) * share
let gate = v(vbpc)[step - 1]
let vsd = (source - drain) * 1000

* Load cascode replica
echo "vbpc_v = $&gate"
let vdsat = @n.xreplica.xm.nsg13_lv_pmos[vdss]
let vdsat = vdsat[step] * 1000
let branch = -i(Vreplica_s)
let branch = branch[step] * 1e6
echo "load_cascode_vsd_mv = $&vsd"
echo "load_cascode_vdsat_mv = $&vdsat"
echo "branch_ua = $&branch"
.endc
.end
