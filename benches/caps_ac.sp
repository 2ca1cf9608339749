caps_ac: capacitance of each capacitor of lib_caps to the common bottom plate, and their ratio
* Two copies of the array. In each, one top plate carries a 1 V AC source and the other sits at 0 V, and the
* bottom plate is held at 0 V by a source that reads the current into it: C = Im(I) / (2 pi f), the charge
* that an integrator's virtual ground receives. The port figures read the current out of the driving source,
* which also holds the top plate's capacitance to vss. A third copy drives the bottom plate with both top plates
* at 0 V: bottom_vss_ff is what its source reads less C(A) and C(B), the bottom plate's own load to vss.
* ratio_error_pct = (C(A) / C(B) - 1) x 100.
Va a1 0 dc 0 ac 1
Vbq b1 0 0
Vbottom1 bottom1 0 0
X1 a1 b1 bottom1 0 lib_caps
Vaq a2 0 0
Vb b2 0 dc 0 ac 1
Vbottom2 bottom2 0 0
X2 a2 b2 bottom2 0 lib_caps
Va3 a3 0 0
Vb3 b3 0 0
Vbottom3 bottom3 0 dc 0 ac 1
X3 a3 b3 bottom3 0 lib_caps
.control
ac lin 1 100k 100k
let w = 2 * pi * 100e3
let ca = imag(i(Vbottom1)) / w * 1e15
let cb = imag(i(Vbottom2)) / w * 1e15
let ca_port = -imag(i(Va)) / w * 1e15
let cb_port = -imag(i(Vb)) / w * 1e15
* A capacitor B of no units (under 1 fF) reads a failing 1e6 %, never nothing.
let err = 1e6
let err_port = 1e6
if cb > 1
  let err = (ca / cb - 1) * 100
end
if cb_port > 1
  let err_port = (ca_port / cb_port - 1) * 100
end
let bottom_vss = -imag(i(Vbottom3)) / w * 1e15 - ca - cb
echo "ca_ff = $&ca"
echo "cb_ff = $&cb"
echo "ca_port_ff = $&ca_port"
echo "cb_port_ff = $&cb_port"
echo "ratio_error_pct = $&err"
echo "port_ratio_error_pct = $&err_port"
echo "bottom_vss_ff = $&bottom_vss"
.endc
.end
