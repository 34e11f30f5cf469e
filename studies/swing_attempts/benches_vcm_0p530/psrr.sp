* psrr: supply rejection of gmc_cell at 1 MHz in the unity feedback of diff_loop, by .ac and by a transient sine on VDDA
.param vdd=1.2 cload=1p ripple=10m fsig=1meg
vdd vdda 0 dc {vdd} ac 0 sin({vdd} {ripple} {fsig})
vss vssa 0 dc 0 ac 0
vcm vcm 0 0.53
xdut inp inn outp outn outp outn vcm vdda vssa gmc_cell
cl1 outp 0 {cload}
cl2 outn 0 {cload}
* The cell also has a false DC solution with X at 0 V and both outputs near VDDA, and with
* signoff's settings the solver can land on a spurious one with the CMFB folding nodes ca and cb
* below ground (ff_hot, one extracted sample). It starts from the intended one; the startup
* bench shows that power-up reaches it.
.nodeset v(outp)=0.53 v(outn)=0.53 v(xdut.ca)=0.8 v(xdut.cb)=0.8

* feedback wires outp to inn and outn to inp, with the differential input in series
vfp outp inn dc 0 ac 0.5
vfn outn inp dc 0 ac -0.5

* The differential ripple is 60 to 75 dB under the supply sine and lives only in mismatch, while
* the common-mode ripple is far larger. Tight tolerances keep the numerical error of the two
* outputs under the differential part; the floor is measured on the netlist without mismatch.
.options reltol=1e-6 vntol=1e-10 abstol=1e-16 chgtol=1e-18

.control
* differential gain, then VDDA, then VSSA, each alone
ac lin 1 1meg 1meg
alter @vfp[acmag]=0
alter @vfn[acmag]=0
alter @vdd[acmag]=1
ac lin 1 1meg 1meg
alter @vdd[acmag]=0
alter @vss[acmag]=1
ac lin 1 1meg 1meg
let gain_diff = ac1.v(outp) - ac1.v(outn)
let vdd_diff = ac2.v(outp) - ac2.v(outn)
let vdd_cm = (ac2.v(outp) + ac2.v(outn))/2
let vss_diff = ac3.v(outp) - ac3.v(outn)
let vss_cm = (ac3.v(outp) + ac3.v(outn))/2
let diff_gain_db = db(gain_diff)
let vdd_diff_db = diff_gain_db - db(vdd_diff)
let vdd_cm_db = diff_gain_db - db(vdd_cm)
let vss_diff_db = diff_gain_db - db(vss_diff)
let vss_cm_db = diff_gain_db - db(vss_cm)
print diff_gain_db vdd_diff_db vdd_cm_db vss_diff_db vss_cm_db

* transient: 4 us to settle, then two whole periods at 1/100 of a period; eight periods at 1/200
* of a period read the same within 0.03 dB (studies/bench_floors.txt)
tran 10n 6u 4u 10n
linearize v(vdda) v(outp) v(outn)
wrdata psrr_tran.txt v(vdda) v(outp) v(outn)
.endc
.end
