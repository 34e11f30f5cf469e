* behavioural gmc_cell whose output common mode follows VCM through a pole pair at -1/ring_tau +- j 2 pi ring_f
* ring_f and ring_tau are set by the test; a negative ring_tau grows. Series RLC with L = 1 uH.
.subckt gmc_cell VINP VINN VOUTP VOUTN CMSENSEP CMSENSEN VCM VDDA VSSA
edrive drive 0 VCM 0 1
rring drive mid {2u/ring_tau}
lring mid cap 1u
cring cap 0 {1/(1u*((2*3.14159265358979*ring_f)**2 + 1/ring_tau**2))}
eoutp VOUTP 0 cap 0 1
eoutn VOUTN 0 cap 0 1
bsupply VDDA VSSA i=25u*v(VDDA, VSSA)
.ends gmc_cell
