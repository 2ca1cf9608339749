ota_loop: phase margin and unity-gain frequency of the OTA in the integrator loop, output held near {vout}
* The integrator as the core places the OTA, with stand-ins for what is not built yet:
*   Cint 0.9 pF out to inn: int_cap, the value that lib_caps_a16 reads at tt (886.91 fF).
*   Cbottom 45 fF inn to vss: int_cap's bottom plate on the virtual ground, 43.37 fF to vss in lib_caps_a16.
*   Cswitch 5 fF inn to vss: the reset switch held off, its junction and overlap on inn.
*   Cshield 100 fF out to vss: int_cap's top plate to the TopMetal1 ring round each unit. lib_caps holds
*   105 fF for 18 units of the same 5.04 um top plate, and int_cap has 16.
*   Ccmp 30 fF out to vss: the comparator's input, the gate of one device of an nmos pair.
* DC path: Rhold (100 MOhm) across Cint and Ihold out of inn hold out ({vout} - 0.28 V) above inn, so near
* {vout}, 0.6 V unless a row sets it. The input pair's gate leakage, 7 pA at tt and 22 pA at fast_hot, moves
* it by 2.2 mV at most. Their corner, 1.77 kHz, lies far below the loop's crossing.
* An output that the op leaves more than 0.1 V from {vout} prints the failing figures below. vout_v is the
* output's level at the operating point. The op starts from a nodeset at the held point: without it, the op
* failed to converge at slow_cold with the output branches 15 % below their current.
* Loop broken at the OTA's output by Middlebrook's double injection. Run one drives Vbreak (out minus
* dutout) with 1 V: tv = -v(dutout) / v(out). Run two drives Ibreak, 1 A into out: the OTA sends -i(Vbreak)
* into out and the loads take 1 - i(Vbreak), so ti = i(Vbreak) / (1 - i(Vbreak)). The loop gain is
* t = (tv ti - 1) / (tv + ti + 2), exact for the loading of both sides.
* ugf_khz is where |t| first falls through 1, and pm_deg = 180 + phase(t) there, the phase unwrapped from
* 1 Hz. A loop that never crosses 1, one whose phase at 1 Hz is more than 45 degrees from 0 (no negative
* feedback), or one whose output is not held prints pm_deg = 0 and ugf_khz = 0.
.include $ROOT/benches/ota_bias.inc
Vdd vdd 0 {vdd}
Xbias vbp vbpc vbn vbnc vdd 0 ota_bias
Vinp inp 0 0.28
Xdut inp inn dutout vbp vbpc vbn vbnc vdd 0 ota
Vbreak out dutout dc 0 ac 1
Ibreak 0 out dc 0 ac 0
Cint out inn 0.9p
Cbottom inn 0 45f
Cswitch inn 0 5f
Cshield out 0 100f
Ccmp out 0 30f
.param vout = 0.6
Rhold out inn 100Meg
Ihold inn 0 {(vout - 0.28) / 100Meg}
Vtarget target 0 {vout}
.nodeset v(inn)=0.28 v(out)={vout}
.control
* Operating point
op
let held = abs(v(out) - v(target)) lt 0.1
set held = "$&held"
let level = v(out)
echo "vout_v = $&level"

* Voltage injection
ac dec 50 1 1e9
let tv = -v(dutout) / v(out)
set first = $curplot

* Current injection
alter Vbreak acmag = 0
alter Ibreak acmag = 1
ac dec 50 1 1e9
let ti = i(Vbreak) / (1 - i(Vbreak))
let tv = {$first}.tv
let t = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)

* Crossing and margin
let pm = 0
let ugf = 0
let held = $held
if held & (tdb[0] > 0) & (vecmin(tdb) < 0) & (abs(tph[0]) < 45)
  meas ac ugf_hz when tdb=0 fall=1
  meas ac phase_deg find tph at=ugf_hz
  let pm = 180 + phase_deg
  let ugf = ugf_hz / 1000
end
echo "pm_deg = $&pm"
echo "ugf_khz = $&ugf"
.endc
.end
