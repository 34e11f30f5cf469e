* behavioural gmc_cell with loaded inputs and sense pins, with known figures for the bench arithmetic
* gm 100 uS, 1 MOhm per output, input pole at 30 MHz, CMFB 20 uS, 30 uA from VDDA, output CM 3 mV below VCM
* 1 MOhm and 0.5 pF from each input and 2 MOhm from each sense pin to VCM draw current through the probe sources
.subckt gmc_cell VINP VINN VOUTP VOUTN CMSENSEP CMSENSEN VCM VDDA VSSA
ediff d 0 VINP VINN 1
rpole d df 1k
cpole df 0 {1/(2*3.14159265*1k*30meg)}
gp 0 VOUTP df 0 50u
gn VOUTN 0 df 0 50u
rop VOUTP cmref 1meg
ron VOUTN cmref 1meg
vref cmref VCM -3m
rinp VINP VCM 1meg
rinn VINN VCM 1meg
cinp VINP VCM 0.5p
cinn VINN VCM 0.5p
rsensep CMSENSEP VCM 2meg
rsensen CMSENSEN VCM 2meg
bcm cm 0 v=(v(CMSENSEP)+v(CMSENSEN))/2
gcp VOUTP 0 cm VCM 20u
gcn VOUTN 0 cm VCM 20u
ibias VDDA VSSA 30u
.ends gmc_cell
