* dbg
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_high.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ss.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ss/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_high__cap_high.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_high__cap_high__lin.spice
.temp -40.0
.include /work/main/build/gmc_cell/gmc_cell.spice
vdd vdda 0 1.08
vcm vcm 0 0.5
xdut outn outp outp outn outp outn vcm vdda 0 gmc_cell
.control
op
print -i(vdd) v(outp) v(xdut.x) v(xdut.fp) v(xdut.sn) v(xdut.tail) v(xdut.nbt) v(xdut.bp) v(xdut.bpc) v(xdut.bnc) v(xdut.ca) v(xdut.cb) v(xdut.ta1) v(xdut.su)
print @m.xdut.xm1_1.msky130_fd_pr__nfet_03v3_nvt[id] @m.xdut.xm1_1.msky130_fd_pr__nfet_03v3_nvt[gm] @m.xdut.xm1_1.msky130_fd_pr__nfet_03v3_nvt[gds] @m.xdut.xm1_1.msky130_fd_pr__nfet_03v3_nvt[vds] @m.xdut.xm1_1.msky130_fd_pr__nfet_03v3_nvt[vdsat]
print @m.xdut.xmt_1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xmt_1.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xdut.xmt_1.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xdut.xmt_1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xmt_1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
print @m.xdut.xm3_1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xm3_1.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xdut.xm3_1.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xdut.xm3_1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xm3_1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
print @m.xdut.xm5_1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xm5_1.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xdut.xm5_1.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xdut.xm5_1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xm5_1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
print @m.xdut.xm7_1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xm7_1.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xdut.xm7_1.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xdut.xm7_1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xm7_1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
print @m.xdut.xm9_1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xm9_1.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xdut.xm9_1.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xdut.xm9_1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xm9_1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
print @m.xdut.xmb1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xmb1.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xdut.xmb1.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xdut.xmb1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xmb1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
print @m.xdut.xca1.msky130_fd_pr__nfet_03v3_nvt[id] @m.xdut.xca1.msky130_fd_pr__nfet_03v3_nvt[gm] @m.xdut.xca1.msky130_fd_pr__nfet_03v3_nvt[gds] @m.xdut.xca1.msky130_fd_pr__nfet_03v3_nvt[vds] @m.xdut.xca1.msky130_fd_pr__nfet_03v3_nvt[vdsat]
print @m.xdut.xlb_1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xlb_1.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xdut.xlb_1.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xdut.xlb_1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xlb_1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
print @m.xdut.xsb_1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xsb_1.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xdut.xsb_1.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xdut.xsb_1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xsb_1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.endc
.end
