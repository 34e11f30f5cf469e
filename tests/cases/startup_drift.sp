* behavioural gmc_cell that draws 25 uS from VDDA, so 30 uA at 1.2 V, and twice that from leave_time on
* leave_time is set by the test; both outputs stay on VCM
.subckt gmc_cell VINP VINN VOUTP VOUTN CMSENSEP CMSENSEN VCM VDDA VSSA
vstep step 0 pwl(0 0 {leave_time} 0 {leave_time + 100n} 1)
bsupply VDDA VSSA i=25u*v(VDDA, VSSA)*(1 + v(step))
eoutp VOUTP 0 VCM 0 1
eoutn VOUTN 0 VCM 0 1
.ends gmc_cell
