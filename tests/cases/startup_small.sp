* behavioural gmc_cell that draws cell_ua from VDDA at 1.2 V through a 1 us lag, with both outputs on VCM
* cell_ua is set by the test
.subckt gmc_cell VINP VINN VOUTP VOUTN CMSENSEP CMSENSEN VCM VDDA VSSA
erail rail 0 VDDA VSSA 1
rcurrent rail current_lag 1meg
ccurrent current_lag 0 1p
gsupply VDDA VSSA current_lag 0 {cell_ua*1u/vdd}
eoutp VOUTP 0 VCM 0 1
eoutn VOUTN 0 VCM 0 1
.ends gmc_cell
