* ota_bias: stand-in for the OTA's bias block, included by ota_ac and ota_loop
* Each bias voltage is the gate of a diode-connected kit device fed by an ideal current, so that it follows
* the corner as the bias block's will. The four currents add up to 0.416 uA, which is the bias block's share
* and not the OTA's.
* vbp: two fingers of ota_tail (w 0.5 um, l 4 um) at 0.1 uA, for 0.4 uA in the tail's eight fingers.
* vbn: two fingers of ota_sink (w 1.25 um, l 10 um) at 0.066 uA, for 0.264 uA in each sink's eight fingers,
* which leaves 0.064 uA for each output branch.
* vbnc: w 0.5 um, l 7 um at 0.2 uA, 35 times the current density of ota_cascode per square. Its VGS exceeds
* the cascodes' by an amount that grows with temperature and hardly with process, so that each folding node
* sits near 0.165 V at 125 C on every process, where the gain with the output at 0.3 V peaks, and lower when
* cold, where the sinks saturate sooner. A diode 0.15 um wide tracked the process worse: at ss 125 C it left
* the folding node 0.05 V higher than at ff 125 C.
* vbpc: w 0.3 um, l 10 um at 0.05 uA, which leaves each load mirror device 0.13 V of source-drain voltage at
* slow_cold and 0.15 V at tt and fast_hot, above its saturation voltage (0.086 V at slow_cold) and leaving
* the load cascode 0.11 V at slow_cold with the output at 0.9 V.
.subckt ota_bias vbp vbpc vbn vbnc vdd vss
Xbp vbp vbp vdd vdd sg13_lv_pmos w=1u l=4u ng=2
Ibp vbp vss 0.1u
Xbpc vbpc vbpc vdd vdd sg13_lv_pmos w=0.3u l=10u ng=1
Ibpc vbpc vss 0.05u
Xbn vbn vbn vss vss sg13_lv_nmos w=2.5u l=10u ng=2
Ibn vdd vbn 0.066u
Xbnc vbnc vbnc vss vss sg13_lv_nmos w=0.5u l=7u ng=1
Ibnc vdd vbnc 0.2u
.ends ota_bias
