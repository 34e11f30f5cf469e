* section_ac: one section driven differentially and loaded by the next, its gain and delay at 100 kHz, its -3 dB frequency and its high-pass corner
vdd vdda 0 {vdd}
vss vssa 0 0
vcm vcm 0 {vcm}
vip inp vcm dc 0 ac 0.5
vin inn vcm dc 0 ac -0.5
xdut inp inn outp outn vcm vdda vssa section

* the next section, with the last section's 1 pF per output
xnext outp outn nextp nextn vcm vdda vssa section
cnp nextp vssa 1p
cnn nextn vssa 1p

* The DC path carries picoamperes and less. ngspice's default gmin of 1e-12 S across each of its
* junctions would stand in parallel with tens to hundreds of GOhm and move the high-pass corner.
.option gmin=1e-18

.control
op
let out_cm_mv = (v(outp) + v(outn))/2*1e3
let gate_cm_mv = (v(xdut.gp) + v(xdut.gn))/2*1e3
let vod_mv = (v(outp) - v(outn))*1e3
echo out_cm_mv = $&out_cm_mv
echo gate_cm_mv = $&gate_cm_mv
echo vod_mv = $&vod_mv
ac dec 100 0.01 1g
let hdb = db(v(outp) - v(outn))
meas ac gain_100k_db find hdb at=100e3
* group delay from the phase slope over two points 1 % apart
let hph = cph(v(outp) - v(outn))
meas ac phase_low find hph at=99.5e3
meas ac phase_high find hph at=100.5e3
let delay_100k_ns = -(phase_high - phase_low)/(2*pi*1e3)*1e9
let corner_db = gain_100k_db - 3.0103
meas ac bw_hz when hdb=$&corner_db fall=last
meas ac hp_hz when hdb=$&corner_db rise=1
let points = length(hdb)
echo points = $&points
echo gain_100k_db = $&gain_100k_db
echo delay_100k_ns = $&delay_100k_ns
echo bw_hz = $&bw_hz
echo hp_hz = $&hp_hz
.endc
.end
