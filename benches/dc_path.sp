* dc_path: the DC path element alone, R at zero bias and its third-harmonic and rectified current at +-0.125 V
.param vcm=0.5 amp=0.125
vcm vcm 0 {vcm}
va a vcm 0
xdut a b dc_path

* drive of B, a small step for R and then one period of the sine as a swept phase
vtheta theta 0 0
bdrive drive vcm v = {amp}*sin(v(theta))
vstep b drive 0

* The element carries femtoamperes at the cold corners. ngspice's default gmin puts 1 TOhm across
* every junction of the two devices, in parallel with each half of the element, and its default
* abstol of 1 pA would end Newton's iteration with the midpoint off by as much as the current itself.
* An abstol under 1e-18 A stalls the sweep at the cold corners.
.option gmin=1e-18 abstol=1e-18

* The phase sweep is quasi-static, so the sums below are the Fourier coefficients of the DC current
* of the element under the sine, exact for harmonics under half the point count. The sweep stops half
* a step short of 2 pi so that it holds exactly 64 points. The rectified current is the change of
* the mean current from its value without drive, the first point of the sweep.
.control
dc vstep -1m 1m 1m
let ir = i(va)
let r_gohm = 2e-3/(ir[2] - ir[0])/1e9
echo r_gohm = $&r_gohm
dc vtheta 0 6.234097 0.09817477
let n = length(v(theta))
let ip = i(va)
let phase = v(theta)
let fund_pa = 2*mean(ip*sin(phase))*1e12
let hd3_sin = 2*mean(ip*sin(3*phase))
let hd3_cos = 2*mean(ip*cos(3*phase))
let hd3_pa = sqrt(hd3_sin^2 + hd3_cos^2)*1e12
let hd5_pa = 2*sqrt(mean(ip*sin(5*phase))^2 + mean(ip*cos(5*phase))^2)*1e12
let rectified_pa = (mean(ip) - ip[0])*1e12
echo points = $&n
echo fund_pa = $&fund_pa
echo hd3_pa = $&hd3_pa
echo hd5_pa = $&hd5_pa
echo rectified_pa = $&rectified_pa
.endc
.end
