* offset: input-referred DC offset of gmc_cell in unity feedback
.param vdd=1.2 cload=1p
vdd vdda 0 {vdd}
vss vssa 0 0
vcm vcm 0 0.45
xdut outn outp outp outn outp outn vcm vdda vssa gmc_cell
cl1 outp 0 {cload}
cl2 outn 0 {cload}
* The cell also has a false DC solution with X at 0 V and both outputs near VDDA, and with
* signoff's settings the solver can land on a spurious one with the CMFB folding nodes ca and cb
* below ground (ff_hot, one extracted sample). It starts from the intended one; the startup
* bench shows that power-up reaches it.
.nodeset v(outp)=0.45 v(outn)=0.45 v(xdut.ca)=0.8 v(xdut.cb)=0.8

* The feedback holds the inputs at the voltage that balances the cell, which is its offset; the
* output error left over is the offset over the loop gain, under 0.5 % here.
.control
op
let offset_mv = (v(outn) - v(outp))*1e3
let offset_abs_mv = abs(offset_mv)
print offset_mv offset_abs_mv
.endc
.end
