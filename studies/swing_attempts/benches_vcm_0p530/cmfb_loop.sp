* cmfb_loop: common-mode loop gain of gmc_cell, Tian probe between the outputs and CMSENSEP, CMSENSEN
.param vdd=1.2 cload=1p
vdd vdda 0 {vdd}
vss vssa 0 0
vcm vcm 0 0.53
xdut outn outp outp outn sensep sensen vcm vdda vssa gmc_cell
cl1 outp 0 {cload}
cl2 outn 0 {cload}
* The cell also has a false DC solution with X at 0 V and both outputs near VDDA, and with
* signoff's settings the solver can land on a spurious one with the CMFB folding nodes ca and cb
* below ground (ff_hot, one extracted sample). It starts from the intended one; the startup
* bench shows that power-up reaches it.
.nodeset v(outp)=0.53 v(outn)=0.53 v(xdut.ca)=0.8 v(xdut.cb)=0.8

* common-mode probe, both sides in phase
vcp outp sensep dc 0 ac 1
icp 0 outp dc 0 ac 0
vcn outn sensen dc 0 ac 1
icn 0 outn dc 0 ac 0

* The loop of the cell has a second pole pair near 10 MHz (X, nb and the outputs through the
* compensation), which can peak past 0 dB again after the first crossing. 200 points a decade
* keep the phase continuous across it.
.control
ac dec 200 1 1g
alter @vcp[acmag]=0
alter @vcn[acmag]=0
alter @icp[acmag]=1
alter @icn[acmag]=1
ac dec 200 1 1g
let ip1 = (ac1.i(vcp) + ac1.i(vcn))/2
let ip2 = (ac2.i(vcp) + ac2.i(vcn))/2
let vp1 = (ac1.v(outp) + ac1.v(outn))/2
let vp2 = (ac2.v(outp) + ac2.v(outn))/2
let loop = -1/(1 - 1/(2*(ip1*vp2 - vp1*ip2) + vp1 + ip2))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac dc_gain_db find loop_db at=10
meas ac ugf when loop_db=0
meas ac phase_ugf find loop_deg at=ugf
meas ac ugf_last when loop_db=0 fall=LAST
meas ac phase_last find loop_deg at=ugf_last
let ugf_mhz = ugf/1e6
let last_mhz = ugf_last/1e6
* the margin is the least of the first crossing and the last falling one
let pm_deg = 180 + phase_ugf
if phase_last < phase_ugf
  let pm_deg = 180 + phase_last
end
* gain margin: how far the loop stays under 0 dB wherever its phase is past -180 degrees;
* 400 dB stands for a phase that never gets there
let past = loop_deg lt -180
let gm_db = -vecmax(loop_db * past - 400 * (1 - past))
print ugf_mhz last_mhz pm_deg gm_db
.endc
.end
