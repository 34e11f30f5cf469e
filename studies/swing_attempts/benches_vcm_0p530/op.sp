* op: supply current and output common-mode error of gmc_cell in unity feedback
.param vdd=1.2 cload=1p
vdd vdda 0 {vdd}
vss vssa 0 0
vcm vcm 0 0.53
xdut outn outp outp outn outp outn vcm vdda vssa gmc_cell
cl1 outp 0 {cload}
cl2 outn 0 {cload}
* The cell also has a false DC solution with X at 0 V and both outputs near VDDA, and with
* signoff's settings the solver can land on a spurious one with the CMFB folding nodes ca and cb
* below ground (ff_hot, one extracted sample). It starts from the intended one; the startup
* bench shows that power-up reaches it.
.nodeset v(outp)=0.53 v(outn)=0.53 v(xdut.ca)=0.8 v(xdut.cb)=0.8

.control
op
let total_ua = -i(vdd)*1e6
let cm_error_mv = abs((v(outp) + v(outn))/2 - v(vcm))*1e3
print total_ua cm_error_mv
.endc
.end
