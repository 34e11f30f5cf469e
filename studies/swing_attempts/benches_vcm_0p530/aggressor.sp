* aggressor: gmc_cell in the unity feedback of diff_loop beside a toggling sky130_fd_sc_hd inverter chain on a shared supply
* ngspice and signoff both expand $PDK_ROOT here; signoff drops the library's cells and supplies the kit's own
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.2 cload=1p
.param lbond=1n rshared=1 ranalog=0.5 rdigital=0.5 cdecap=20p
.param fclock=50meg edge=50p toggle=20n cchain=100f

* SHARED SUPPLY
* One bond wire and the pad with its shared trace feed both rails, which split on the die. The
* decap of the digital rail sets the die-package resonance near 1.1 GHz; VDDA has none of its own.
vsupply supply 0 {vdd}
lbond supply pad {lbond}
rshared pad split {rshared}
ranalog split vdda {ranalog}
rdigital split vddd {rdigital}
cdecap vddd 0 {cdecap}

* CELL
vss vssa 0 0
vcm vcm 0 0.53
xdut inp inn outp outn outp outn vcm vdda vssa gmc_cell
cl1 outp 0 {cload}
cl2 outn 0 {cload}
vfp outp inn 0
vfn outn inp 0
* the nodeset of diff_loop, against the cell's false DC solution
.nodeset v(outp)=0.53 v(outn)=0.53 v(xdut.ca)=0.8 v(xdut.cb)=0.8

* INVERTER CHAIN
* Ground returns are ideal, so that only the shared supply couples the chain to the cell.
vclock clock 0 pulse(0 {vdd} {toggle} {edge} {edge} {0.5/fclock-edge} {1/fclock})
x1 clock 0 0 vddd vddd chain1 sky130_fd_sc_hd__inv_4
x2 chain1 0 0 vddd vddd chain2 sky130_fd_sc_hd__inv_4
x3 chain2 0 0 vddd vddd chain3 sky130_fd_sc_hd__inv_4
x4 chain3 0 0 vddd vddd chain4 sky130_fd_sc_hd__inv_4
x5 chain4 0 0 vddd vddd chain5 sky130_fd_sc_hd__inv_4
x6 chain5 0 0 vddd vddd chain6 sky130_fd_sc_hd__inv_4
x7 chain6 0 0 vddd vddd chain7 sky130_fd_sc_hd__inv_4
x8 chain7 0 0 vddd vddd chain8 sky130_fd_sc_hd__inv_4
cchain chain8 0 {cchain}

* On the schematic the differential output lives only in mismatch, 70 to 100 dB under the bounce;
* after extraction the layout's unequal couplings to the outputs bring it to about 60 dB.
* On tt samples 1 and 5 of a 0.6 us run its peak was off by up to a factor of three at the default
* reltol and by 5 % at 1e-4. At 1e-5 it lies within 0.6 % of 1e-6 on the samples of
* studies/bench_floors.txt. Tighter vntol and abstol stop the transient at its first step.
.options reltol=1e-5

.control
* The chain starts at 20 ns, and the window holds five clock periods from 40 ns later. The bounce
* settles within a period, but the CMFB loop still rings from the start, so the differential peak
* reads up to 1.3 % and the common-mode peak up to 4.3 % over a window 0.3 us later
* (studies/bench_floors.txt).
tran 10p 160n 0 100p
let diff = v(outp) - v(outn)
let cm = (v(outp) + v(outn))/2

* The values before the chain starts are means in full precision. meas rounds to seven digits,
* which moved the peak of tt sample 5 (3.4 nV beside 0.7 mV of standing output) by 1.4 %.
let before = time ge 5n and time le 20n
let vdda_before = mean(v(vdda)*before)/mean(before)
let diff_before = mean(diff*before)/mean(before)
let cm_before = mean(cm*before)/mean(before)

* peaks as the largest deviation from the value before the chain starts
let bounce = abs(v(vdda) - vdda_before)
let diff_deviation = abs(diff - diff_before)
let cm_deviation = abs(cm - cm_before)
meas tran bounce_peak max bounce from=60n to=160n
meas tran diff_peak max diff_deviation from=60n to=160n
meas tran cm_peak max cm_deviation from=60n to=160n
let bounce_peak_mv = 1000*bounce_peak
let diff_peak_mv = 1000*diff_peak
let cm_peak_mv = 1000*cm_peak
print bounce_peak_mv diff_peak_mv cm_peak_mv
.endc
.end
