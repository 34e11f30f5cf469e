* corner_point: nfet drain current and poly resistance at fixed bias
vg g 0 0.6
vd d 0 0.4
vr rp 0 0.1
xdut d g 0 0 rp 0 corner_point

.control
op
let id_ua = -i(vd)*1e6
let r_kohm = -0.1/i(vr)/1e3
print id_ua r_kohm
.endc
.end
