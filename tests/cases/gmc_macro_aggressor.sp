* behavioural gmc_cell with a known supply coupling, for checking the aggressor bench arithmetic
* Each output is VCM plus a flat share of VDDA, kcm in common mode and kdiff between the outputs,
* and the outputs stand offset_v apart, so that the bench must take off the value before the chain starts.
.subckt gmc_cell VINP VINN VOUTP VOUTN CMSENSEP CMSENSEN VCM VDDA VSSA
bp VOUTP VSSA v = v(VCM,VSSA) + ({kcm} + {kdiff}/2)*v(VDDA,VSSA) + {offset_v}/2
bn VOUTN VSSA v = v(VCM,VSSA) + ({kcm} - {kdiff}/2)*v(VDDA,VSSA) - {offset_v}/2
ibias VDDA VSSA 39u
.ends gmc_cell
