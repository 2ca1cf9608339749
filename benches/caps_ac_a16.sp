caps_ac_a16: capacitance of lib_caps_a16, the integrating capacitor's form, to its bottom plate
* The top plate carries a 1 V AC source, and the bottom plate is held at 0 V by a source that reads the
* current into it: c_ff = Im(I) / (2 pi f). c_port_ff reads the current out of the driving source, which
* also holds the top plate's capacitance to vss. A second copy drives the bottom plate with the top plate at
* 0 V: bottom_vss_ff is what its source reads less c_ff, the bottom plate's own load to vss.
Va a 0 dc 0 ac 1
Vbottom bottom 0 0
X1 a bottom 0 lib_caps_a16
Va2 a2 0 0
Vbottom2 bottom2 0 dc 0 ac 1
X2 a2 bottom2 0 lib_caps_a16
.control
ac lin 1 100k 100k
let w = 2 * pi * 100e3
let c = imag(i(Vbottom)) / w * 1e15
let c_port = -imag(i(Va)) / w * 1e15
let bottom_vss = -imag(i(Vbottom2)) / w * 1e15 - c
echo "c_ff = $&c"
echo "c_port_ff = $&c_port"
echo "bottom_vss_ff = $&bottom_vss"
.endc
.end
