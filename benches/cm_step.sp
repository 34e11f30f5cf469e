* cm_step: settling of the output common mode of gmc_cell after a 1 mV step on VCM, in the unity feedback of diff_loop
.param vdd=1.2 cload=1p step=1m
.csparam step={step}
vdd vdda 0 {vdd}
vss vssa 0 0
vcm vcm 0 pwl(0 0.5 100n 0.5 101n {0.5+step})
xdut outn outp outp outn outp outn vcm vdda vssa gmc_cell
cl1 outp 0 {cload}
cl2 outn 0 {cload}
* The cell also has a false DC solution with X at 0 V and both outputs near VDDA. It starts from
* the intended one, as every other bench does.
.nodeset v(outp)=0.5 v(outn)=0.5 v(xdut.ca)=0.8 v(xdut.cb)=0.8
* The band is 10 uV on a 0.5 V node, so the default tolerances would hide it. Trapezoidal
* integration keeps the ringing that gear would damp.
.options reltol=1e-6 vntol=1e-10 abstol=1e-16 chgtol=1e-18 method=trap

.control
tran 2n 8u 0 2n
let cm = (v(outp) + v(outn))/2
meas tran cm_end avg cm from=7u to=8u
meas tran cm_low min cm from=6u to=8u
meas tran cm_high max cm from=6u to=8u

* settled: the last time the common mode lies outside 1 % of the step around its final value
let outside = abs(cm - cm_end) gt 0.01*step
let settle_us = (vecmax(time*outside) - 101n)*1e6
if settle_us lt 0
  let settle_us = 0
end
let tail_pp_uv = (cm_high - cm_low)*1e6
print settle_us tail_pp_uv
.endc
.end
