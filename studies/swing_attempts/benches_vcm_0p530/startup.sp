* startup: supply current and output common mode of gmc_cell after the supply ramps up from 0 V
.param vdd=1.2 cload=1p ramp=10u
.csparam ramp={ramp}
* op takes the dc value and tran starts from the pwl value at t = 0, so the transient begins on a 0 V rail.
vdd vdda 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vss vssa 0 0
vcm vcm 0 0.53
xdut outn outp outp outn outp outn vcm vdda vssa gmc_cell
cl1 outp 0 {cload}
cl2 outn 0 {cload}
* The cell also has a false DC solution with X at 0 V and both outputs near VDDA, and with
* signoff's settings the solver can land on a spurious one with the CMFB folding nodes ca and cb
* below ground (ff_hot, one extracted sample). It starts from the intended one; the startup
* bench shows that power-up reaches it.
.nodeset v(outp)=0.53 v(outn)=0.53 v(xdut.ca)=0.8 v(xdut.cb)=0.8
* Trapezoidal integration leaves the supply current ringing by a few per cent after the fast ramp; gear does not.
.option method=gear

.control
set num_threads=1
op
let op_ua = -i(vdd)*1e6
print op_ua
set op_current = "$&op_ua"
let check = ramp + 20u
set check_time = "$&check"
* The run goes 5 us past the check, so a cell that settles late reads more than 20 us.
let stop = ramp + 25u
set stop_time = "$&stop"
let last = stop - 20n
set last_time = "$&last"

* ramp, 20 us and a little more
tran 10n $stop_time 0 20n
let supply_ua = -i(vdd)*1e6
let cm_error_mv = abs((v(outp) + v(outn))/2 - v(vcm))*1e3
* A cell that is dead at the operating point too would otherwise match its own zero current.
let live = $op_current gt 1
let violated = (live eq 0) or (abs(supply_ua - $op_current) gt 0.05*$op_current) or (cm_error_mv gt 15)
* settled: in band from the check to the end, so a cell that drifts out again fails. The
* measure at the last step fails on a transient that stopped early, and then no verdict is printed.
meas tran supply_last find supply_ua at=$last_time
let after_check = time ge $check_time
let settled = live and (vecmax(violated*after_check) eq 0) and (supply_last eq supply_last)
let settle_us = (vecmax(time*violated) - ramp)*1e6
if settle_us lt 0
  let settle_us = 0
end
print settled settle_us
.endc
.end
