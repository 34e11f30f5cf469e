* section_thd: one section loaded by the next, a sine at 100 kHz for 0.5 Vppd out, transient from the operating point
vdd vdda 0 {vdd}
vss vssa 0 0
vcm vcm 0 {vcm}
vip inp vcm dc 0 sin(0 {amp/2} {freq})
vin inn vcm dc 0 sin(0 {-amp/2} {freq})
xdut inp inn outp outn vcm vdda vssa section

* the next section, with the last section's 1 pF per output
xnext outp outn nextp nextn vcm vdda vssa section
cnp nextp vssa 1p
cnn nextn vssa 1p

.option gmin=1e-18 reltol=1e-6 method=gear maxord=2

* The transient starts from the operating point, where every capacitor is open, so each gate sits at
* its DC level behind the DC path. That path's time constant is milliseconds to seconds, so no
* transient of this length could settle it from a supply ramp. The record keeps whole periods after
* the settling periods, on a uniform grid of exactly `points` steps a period.
.control
let period = 1/freq
let step = period/points
let start = settle*period
let stop = (settle + periods)*period
tran $&step $&stop $&start $&step
linearize v(outp) v(outn)
wrdata section_thd.txt v(outp) v(outn)
let out_cm_mv = mean((v(outp) + v(outn))/2)*1e3
echo out_cm_mv = $&out_cm_mv
.endc
.end
