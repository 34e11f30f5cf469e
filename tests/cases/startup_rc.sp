* behavioural gmc_cell whose supply current and output common mode follow the rail through RC delays
* current_tau, cm_tau and cm_offset are set by the test; 25 uS from VDDA, so 30 uA at 1.2 V
.subckt gmc_cell VINP VINN VOUTP VOUTN CMSENSEP CMSENSEN VCM VDDA VSSA
erail rail 0 VDDA VSSA 1
rcurrent rail current_lag 1meg
ccurrent current_lag 0 {current_tau/1meg}
gsupply VDDA VSSA current_lag 0 25u
rcm rail cm_lag 1meg
ccm cm_lag 0 {cm_tau/1meg}
boutp VOUTP 0 v=(v(VCM) + cm_offset)*v(cm_lag)/vdd
boutn VOUTN 0 v=(v(VCM) + cm_offset)*v(cm_lag)/vdd
.ends gmc_cell
