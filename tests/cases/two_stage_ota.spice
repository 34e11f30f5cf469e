* two_stage_ota: class-A two-stage OTA after chapter 3 of the thesis, in SKY130 LVT devices
* M1/M2 NMOS pair, M3 (diode) and M4 PMOS mirror, M5 tail, M6 PMOS common source,
* M7 sink, M8 reference diode. M1's gate is the inverting input of the whole amplifier.
* The ratios follow (W6/L6)/(W4/L4) = 2 (W7/L7)/(W5/L5), so there is no systematic offset.
.subckt two_stage_ota inp inn out ibias vdd vss
xm1 n1 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1
xm2 out1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1
xm3 n1 n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1
xm4 out1 n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1
xm5_1 tail ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2
xm5_2 tail ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2
xm6 out out1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1
xm7_1 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2
xm7_2 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2
xm7_3 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2
xm8 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2
cc out1 out 1p
.ends two_stage_ota
