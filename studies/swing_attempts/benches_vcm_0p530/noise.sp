* noise: input-referred noise density of gmc_cell in the unity feedback of diff_loop
.param vdd=1.2 cload=1p
vdd vdda 0 {vdd}
vss vssa 0 0
vcm vcm 0 0.53
xdut inp inn outp outn outp outn vcm vdda vssa gmc_cell
cl1 outp 0 {cload}
cl2 outn 0 {cload}
* The cell also has a false DC solution with X at 0 V and both outputs near VDDA, and with
* signoff's settings the solver can land on a spurious one with the CMFB folding nodes ca and cb
* below ground (ff_hot, one extracted sample). It starts from the intended one; the startup
* bench shows that power-up reaches it.
.nodeset v(outp)=0.53 v(outn)=0.53 v(xdut.ca)=0.8 v(xdut.cb)=0.8

* The input source sits in one feedback wire, in series with the cell's own input noise, so the
* output noise over the gain from that source is the noise at the cell's differential input.
vfp outp inn dc 0 ac 1
vfn outn inp dc 0

.control
* meas does not read noise plots, so the sweep ends on the two frequencies and the figures are
* its first and last points
noise v(outp,outn) vfp dec 10 10k 1meg
setplot noise1
let last = length(inoise_spectrum) - 1
let input_10k_nv = inoise_spectrum[0]*1e9
let input_nv = inoise_spectrum[last]*1e9
let first_hz = frequency[0]
let last_hz = frequency[last]
print first_hz last_hz input_nv input_10k_nv
.endc
.end
