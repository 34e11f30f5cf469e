* behavioural gmc_cell that draws no supply current at all, at the operating point or later
.subckt gmc_cell VINP VINN VOUTP VOUTN CMSENSEP CMSENSEN VCM VDDA VSSA
eoutp VOUTP 0 VCM 0 1
eoutn VOUTN 0 VCM 0 1
.ends gmc_cell
