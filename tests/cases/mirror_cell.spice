* two-device NMOS mirror as a stand-in gmc_cell, for the mismatch budget
.subckt gmc_cell VINP VINN VOUTP VOUTN CMSENSEP CMSENSEN VCM VDDA VSSA
rref VDDA ref 100k
xma ref ref VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=2
xmb VDDA ref VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=8 l=2
rp VOUTP VCM 10k
rn VOUTN VCM 10k
.ends gmc_cell
