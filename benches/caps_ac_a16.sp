caps_ac_a16: capacitance of lib_caps_a16, the integrating capacitor's form, to its bottom plate
* The top plate carries a 1 V AC source, and the bottom plate is held at 0 V by a source that reads the
* current into it: c_ff = Im(I) / (2 pi f). c_port_ff reads the current out of the driving source, which
* also holds the top plate's capacitance to vss.
Va a 0 dc 0 ac 1
Vbottom bottom 0 0
X1 a bottom 0 lib_caps_a16
.control
ac lin 1 100k 100k
let w = 2 * pi * 100e3
let c = imag(i(Vbottom)) / w * 1e15
let c_port = -imag(i(Va)) / w * 1e15
echo "c_ff = $&c"
echo "c_port_ff = $&c_port"
.endc
.end
