* swing: differential output range of gmc_cell over which its DC gain holds, in unity feedback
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

* Method. A source d in the feedback wires, half in each with opposite signs, sets the
* differential output to d within the loop's error while the input common mode stays at the
* output common mode. d ramps from 0 to +0.9 V and then down to -0.9 V, and the falling ramp
* moves the output across its whole range; the record starts 5 us after the turn, whose step in
* slope the loop needs a moment to follow. At each point the cell's incremental gain is
* d(vod)/d(vid), the change of the output over the change of the input that the loop needs for
* it. keigm.checks.swing takes it by central differences and reports the range of vod around
* the peak gain where it stays at or above 40 dB (swing_vppd) and within 1 dB of the peak
* (swing_1db_vppd).
* The ramp is slow against the loop (180 us against a UGF over 10 MHz): ramps two and four times
* slower give the same swing within 0.1 mV at ss. A DC sweep gives the same figures but restarts
* the solver at most points, and from scratch it can land on the false solution.
vinj d 0 pwl(0 0 5u 0 95u 0.9 275u -0.9)
efp outp inn d 0 0.5
efn outn inp d 0 -0.5

* The gain is a ratio of small input steps, so the solution is held to tight tolerances.
.options reltol=1e-6 vntol=1e-10 abstol=1e-14

.control
tran 0.5u 275u 100u 0.5u
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
let cm_error = (v(outp) + v(outn))/2 - v(vcm)
wrdata swing_ramp.txt v(d) vod vid cm_error
.endc
.end
