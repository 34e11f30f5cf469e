* behavioural gmc_cell with a known input offset and DC gain
* offset_mv and gain are set by the test: the gm sees v(VINP) - v(VINN) + offset_mv, 100 uS into gain times 10 kOhm per output
.subckt gmc_cell VINP VINN VOUTP VOUTN CMSENSEP CMSENSEN VCM VDDA VSSA
ediff sense 0 VINP VINN 1
voffset balance sense {offset_mv*1m}
gp 0 VOUTP balance 0 50u
gn VOUTN 0 balance 0 50u
rop VOUTP VCM {gain*10k}
ron VOUTN VCM {gain*10k}
ibias VDDA VSSA 30u
.ends gmc_cell
