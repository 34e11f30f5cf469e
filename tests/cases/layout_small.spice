* layout case: two rows and one resistor, every port used once or more
.subckt gmc_cell VINP VINN VOUTP VOUTN CMSENSEP CMSENSEN VCM VDDA VSSA
xn1 VOUTP VINP VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=1
xn2 VOUTN VINN VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=1
xp1 VOUTP CMSENSEP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=1
xp2 VOUTN CMSENSEN VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=1
xr1 VOUTP VCM VSSA sky130_fd_pr__res_high_po_0p35 w=0.35 l=5
.ends gmc_cell
