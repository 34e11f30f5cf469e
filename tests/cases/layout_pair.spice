* layout case: input pair quad over a tail, one device in every other band, every port used
.subckt gmc_cell VINP VINN VOUTP VOUTN CMSENSEP CMSENSEN VCM VDDA VSSA
xm1_1 VOUTN VINP tail VSSA sky130_fd_pr__nfet_03v3_nvt w=5 l=0.9
xm1_2 VOUTN VINP tail VSSA sky130_fd_pr__nfet_03v3_nvt w=5 l=0.9
xm1_3 VOUTN VINP tail VSSA sky130_fd_pr__nfet_03v3_nvt w=5 l=0.9
xm1_4 VOUTN VINP tail VSSA sky130_fd_pr__nfet_03v3_nvt w=5 l=0.9
xm2_1 VOUTP VINN tail VSSA sky130_fd_pr__nfet_03v3_nvt w=5 l=0.9
xm2_2 VOUTP VINN tail VSSA sky130_fd_pr__nfet_03v3_nvt w=5 l=0.9
xm2_3 VOUTP VINN tail VSSA sky130_fd_pr__nfet_03v3_nvt w=5 l=0.9
xm2_4 VOUTP VINN tail VSSA sky130_fd_pr__nfet_03v3_nvt w=5 l=0.9
xmt_1 tail VCM VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=1
xm7_1 VOUTN VCM VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmpc VOUTP CMSENSEP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=1
xm3_1 VOUTN CMSENSEP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=1
xm4_1 VOUTP CMSENSEN VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=1
xrb tail VSSA VSSA sky130_fd_pr__res_high_po_0p35 w=0.35 l=5
.ends gmc_cell
