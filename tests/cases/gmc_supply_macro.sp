* behavioural gmc_cell with known supply coupling, for checking the psrr bench arithmetic
* gmc_macro.sp with capacitors from VDDA (10 fF, 9 fF) and VSSA (6 fF, 4 fF) to VOUTP and VOUTN
* ctrim evens the two output loads at 16 fF each, so no common-mode ripple turns differential
* and each differential figure is gm over the coupling difference alone.
.subckt gmc_cell VINP VINN VOUTP VOUTN CMSENSEP CMSENSEN VCM VDDA VSSA
ediff d 0 VINP VINN 1
rpole d df 1k
cpole df 0 {1/(2*3.14159265*1k*30meg)}
gp 0 VOUTP df 0 50u
gn VOUTN 0 df 0 50u
rop VOUTP cmref 1meg
ron VOUTN cmref 1meg
vref cmref VCM 3m
bcm cm 0 v=(v(CMSENSEP)+v(CMSENSEN))/2
gcp VOUTP 0 cm VCM 20u
gcn VOUTN 0 cm VCM 20u
ibias VDDA VSSA 30u
cdp VDDA VOUTP 10f
cdn VDDA VOUTN 9f
csp VSSA VOUTP 6f
csn VSSA VOUTN 4f
ctrim VOUTN 0 3f
.ends gmc_cell
