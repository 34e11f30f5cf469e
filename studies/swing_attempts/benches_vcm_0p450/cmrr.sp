* cmrr: common-mode rejection of gmc_cell at 1 kHz and 1 MHz in the unity feedback of diff_loop
.param vdd=1.2 cload=1p
vdd vdda 0 {vdd}
vss vssa 0 0
vcm vcm 0 0.45
xdut inp inn outp outn outp outn vcm vdda vssa gmc_cell
cl1 outp 0 {cload}
cl2 outn 0 {cload}
* The cell also has a false DC solution with X at 0 V and both outputs near VDDA, and with
* signoff's settings the solver can land on a spurious one with the CMFB folding nodes ca and cb
* below ground (ff_hot, one extracted sample). It starts from the intended one; the startup
* bench shows that power-up reaches it.
.nodeset v(outp)=0.45 v(outn)=0.45 v(xdut.ca)=0.8 v(xdut.cb)=0.8

* feedback wires outp to inn and outn to inp, with the input source in series: 1 V differential
* first, then 1 V common mode. Both pass the same closed loop, so their ratio is the cell's rejection.
vfp outp inn dc 0 ac 0.5
vfn outn inp dc 0 ac -0.5

* The differential response to the common-mode source lives only in mismatch, far under the
* outputs, so the tolerances are those of the psrr bench.
.options reltol=1e-6 vntol=1e-10 abstol=1e-16 chgtol=1e-18

.control
ac dec 10 100 10meg
alter @vfp[acmag]=1
alter @vfn[acmag]=1
ac dec 10 100 10meg
let diff_db = db(ac1.v(outp) - ac1.v(outn))
let cm_db = db(ac2.v(outp) - ac2.v(outn))
let cmrr = diff_db - cm_db
meas ac cmrr_1k_db find cmrr at=1k
meas ac cmrr_1meg_db find cmrr at=1meg
.endc
.end
