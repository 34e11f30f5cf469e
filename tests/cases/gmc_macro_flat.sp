* behavioural gmc_cell whose differential and common-mode loop gains both stay at flat_gain, set by the test
* 10 Ohm per output puts the output pole with the 1 pF load at 16 GHz, above the sweep
.subckt gmc_cell VINP VINN VOUTP VOUTN CMSENSEP CMSENSEN VCM VDDA VSSA
ediff d 0 VINP VINN 1
gp 0 VOUTP d 0 {flat_gain/20}
gn VOUTN 0 d 0 {flat_gain/20}
rop VOUTP VCM 10
ron VOUTN VCM 10
bcm cm 0 v=(v(CMSENSEP)+v(CMSENSEN))/2
gcp VOUTP 0 cm VCM {flat_gain/10}
gcn VOUTN 0 cm VCM {flat_gain/10}
ibias VDDA VSSA 30u
.ends gmc_cell
