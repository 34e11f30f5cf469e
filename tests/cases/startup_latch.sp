* behavioural gmc_cell with a latch that draws 30 uA once kicked on and nothing if it comes up off
* the nodeset puts the operating point in the on state; the transient from a 0 V rail stays off
.subckt gmc_cell VINP VINN VOUTP VOUTN CMSENSEP CMSENSEN VCM VDDA VSSA
bdrive 0 state i=1u*v(VDDA)/(1 + exp(-(v(state) - 0.5)/0.02))
rstate state 0 1meg
cstate state 0 1p
gsupply VDDA VSSA state 0 25u
eoutp VOUTP 0 VCM 0 1
eoutn VOUTN 0 VCM 0 1
.ends gmc_cell
.nodeset v(xdut.state)=1.2
