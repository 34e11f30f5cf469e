* behavioural gmc_cell whose differential output follows the input common mode with a known ratio
* cm_ratio and cm_zero_hz are set by the test: the gm sees v(VINP) - v(VINN) + cm_ratio (1 + s/wz) vic,
* vic = (v(VINP) + v(VINN))/2 - v(VCM), as cm_ratio mS times vic into 1 kOhm and L; the output CM stays at VCM
.subckt gmc_cell VINP VINN VOUTP VOUTN CMSENSEP CMSENSEN VCM VDDA VSSA
bic vic 0 v=(v(VINP) + v(VINN))/2 - v(VCM)
gcm 0 cmpath vic 0 {cm_ratio*1m}
rcm cmpath cmzero 1k
lcm cmzero 0 {1k/(2*3.14159265358979*cm_zero_hz)}
ediff sense cmpath VINP VINN 1
gp 0 VOUTP sense 0 50u
gn VOUTN 0 sense 0 50u
rop VOUTP VCM 1meg
ron VOUTN VCM 1meg
ibias VDDA VSSA 30u
.ends gmc_cell
