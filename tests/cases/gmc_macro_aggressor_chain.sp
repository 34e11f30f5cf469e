* behavioural sky130_fd_sc_hd__inv_4 with a known supply current, for checking the aggressor bench's shared supply
* The output inverts the input and draws nothing from VPWR. From the start of the chain, each stage
* draws a raised cosine at the clock rate from VPWR, stage_current at its peak, and a start-up burst
* of burst times stage_current that decays with burst_tau.
.param burst=0 burst_tau=4n
.subckt sky130_fd_sc_hd__inv_4 A VGND VNB VPB VPWR Y
by Y VGND v = v(VPWR,VGND) - v(A,VGND)
bsupply VPWR VGND i = time > {toggle} ? {stage_current}*(0.5 - 0.5*cos(2*pi*{fclock}*(time - {toggle})) + {burst}*exp(-(time - {toggle})/{burst_tau})) : 0
.ends sky130_fd_sc_hd__inv_4
