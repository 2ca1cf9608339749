ota_ac: open-loop DC gain, input offset and supply current of the OTA with its output held at {vout}
* inp sits at vstart, 0.28 V. A servo sets inn = 0.28 V + (out - vset) through a low-pass of 1.6e-10 Hz, so
* it holds the output at DC and is open for AC. Its own gain is 1: with 10 or more, ngspice's op found false
* solutions with inn volts past the rails. The op runs three times, vset moved each time by what out still
* lacks, which leaves out within 1 uV of {vout}.
* gain_db = 20 log10 |v(out) / (v(inp) - v(inn))| at 1 Hz. offset_mv = (v(inp) - v(inn)) x 1000 at the held
* point, positive where the OTA needs inp above inn to hold its output. idd_ua is the current into the OTA's
* own vdd pin, without the bias stand-in's.
* An output that ends more than 1 mV from {vout} (stuck, or out of range) prints gain_db = 0 and
* offset_mv = 1e6, which fail their rows.
* {vout} reaches the control lines as the source Vtarget, because ngspice fills in parameters only on
* netlist lines. The solver is ngspice's default, Sparse: with KLU the op of this loop failed at slow_cold
* and fell back to a transient op, in which the servo's 1 F capacitor held it open.
.include $ROOT/benches/ota_bias.inc
Vdd vdd 0 {vdd}
Xbias vbp vbpc vbn vbnc vdd 0 ota_bias
Vidd vdd vdd_ota 0
Vinp inp 0 dc 0.28 ac 1
Xdut inp inn out vbp vbpc vbn vbnc vdd_ota 0 ota
Eservo inn base lowpass 0 1
Vbase base 0 0.28
Eerror error 0 out vset 1
Vset vset 0 {vout}
Vtarget target 0 {vout}
Rservo error lowpass 1G
Cservo lowpass 0 1
.control
* Servo to {vout}
op
let vnext = v(vset) - (v(out) - v(target))
set vset = "$&vnext"
alter Vset dc = $vset
op
let vnext = v(vset) - (v(out) - v(target))
set vset = "$&vnext"
alter Vset dc = $vset
op

* Held point, kept in variables across the ac plot
let held = abs(v(out) - v(target)) le 1e-3
let offset = (v(inp) - v(inn)) * 1000
let idd = i(Vidd) * 1e6
echo "idd_ua = $&idd"
set held = "$&held"
set offset = "$&offset"

* Gain at 1 Hz
ac lin 1 1 1
let gain = mag(v(out)) / mag(v(inp) - v(inn))
let gdb = 20 * log10(gain + 1e-30)
let offset = $offset
if $held = 0
  let gdb = 0
  let offset = 1e6
end
echo "gain_db = $&gdb"
echo "offset_mv = $&offset"
.endc
.end
