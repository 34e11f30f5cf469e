* corner_point: one lvt nfet and one high-resistance poly resistor
.subckt corner_point D G S B RP RN
xn D G S B sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xr RP RN B sky130_fd_pr__res_high_po_0p35 w=0.35 l=43
.ends corner_point
