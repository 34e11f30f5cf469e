* diff_loop: differential loop gain of gmc_cell in unity feedback, Tian probe at the outputs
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

* differential probe in the feedback wires, outp to inn and outn to inp
vpp outp inn dc 0 ac 1
ipp 0 outp dc 0 ac 0
vpn outn inp dc 0 ac -1
ipn 0 outn dc 0 ac 0

.control
ac dec 40 1 1g
alter @vpp[acmag]=0
alter @vpn[acmag]=0
alter @ipp[acmag]=1
alter @ipn[acmag]=-1
ac dec 40 1 1g
let ip1 = (ac1.i(vpp) - ac1.i(vpn))/2
let ip2 = (ac2.i(vpp) - ac2.i(vpn))/2
let vp1 = (ac1.v(outp) - ac1.v(outn))/2
let vp2 = (ac2.v(outp) - ac2.v(outn))/2
let loop = -1/(1 - 1/(2*(ip1*vp2 - vp1*ip2) + vp1 + ip2))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac dc_gain_db find loop_db at=10
meas ac ugf when loop_db=0
meas ac phase_ugf find loop_deg at=ugf
let ugf_mhz = ugf/1e6
let pm_deg = 180 + phase_ugf
print ugf_mhz pm_deg
.endc
.end
