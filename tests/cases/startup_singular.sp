* behavioural gmc_cell with a voltage source across the supply, so that no operating point exists
.subckt gmc_cell VINP VINN VOUTP VOUTN CMSENSEP CMSENSEN VCM VDDA VSSA
gsupply VDDA VSSA VDDA VSSA 25u
eoutp VOUTP 0 VCM 0 1
eoutn VOUTN 0 VCM 0 1
vclash VDDA VSSA 1
.ends gmc_cell
