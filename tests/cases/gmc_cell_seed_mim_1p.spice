* gmc_cell: the sizer's seed with a MiM of 22.21 um a side per output (1.00 pF at tt)
* with 1 pF of load per output its CMFB loop crosses 0 dB again near 11 MHz
.subckt gmc_cell VINP VINN VOUTP VOUTN CMSENSEP CMSENSEN VCM VDDA VSSA
* INPUT PAIR AND TAIL
xm1_1 fp VINP tail VSSA sky130_fd_pr__nfet_03v3_nvt w=10.91 l=0.9
xm1_2 fp VINP tail VSSA sky130_fd_pr__nfet_03v3_nvt w=10.91 l=0.9
xm1_3 fp VINP tail VSSA sky130_fd_pr__nfet_03v3_nvt w=10.91 l=0.9
xm1_4 fp VINP tail VSSA sky130_fd_pr__nfet_03v3_nvt w=10.91 l=0.9
xm1_5 fp VINP tail VSSA sky130_fd_pr__nfet_03v3_nvt w=10.91 l=0.9
xm1_6 fp VINP tail VSSA sky130_fd_pr__nfet_03v3_nvt w=10.91 l=0.9
xm2_1 fn VINN tail VSSA sky130_fd_pr__nfet_03v3_nvt w=10.91 l=0.9
xm2_2 fn VINN tail VSSA sky130_fd_pr__nfet_03v3_nvt w=10.91 l=0.9
xm2_3 fn VINN tail VSSA sky130_fd_pr__nfet_03v3_nvt w=10.91 l=0.9
xm2_4 fn VINN tail VSSA sky130_fd_pr__nfet_03v3_nvt w=10.91 l=0.9
xm2_5 fn VINN tail VSSA sky130_fd_pr__nfet_03v3_nvt w=10.91 l=0.9
xm2_6 fn VINN tail VSSA sky130_fd_pr__nfet_03v3_nvt w=10.91 l=0.9
xmt_1 tail nbt VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=17.58 l=6
xmt_2 tail nbt VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=17.58 l=6
xmt_3 tail nbt VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=17.58 l=6
xmt_4 tail nbt VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=17.58 l=6
xmt_5 tail nbt VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=17.58 l=6
* FOLDING SOURCES AND CASCODES
xm3_1 fp bp VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=28.46 l=7
xm3_2 fp bp VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=28.46 l=7
xm3_3 fp bp VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=28.46 l=7
xm3_4 fp bp VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=28.46 l=7
xm3_5 fp bp VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=28.46 l=7
xm4_1 fn bp VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=28.46 l=7
xm4_2 fn bp VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=28.46 l=7
xm4_3 fn bp VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=28.46 l=7
xm4_4 fn bp VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=28.46 l=7
xm4_5 fn bp VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=28.46 l=7
xm5_1 VOUTN bpc fp VDDA sky130_fd_pr__pfet_01v8_lvt w=4.89 l=1
xm5_2 VOUTN bpc fp VDDA sky130_fd_pr__pfet_01v8_lvt w=4.89 l=1
xm5_3 VOUTN bpc fp VDDA sky130_fd_pr__pfet_01v8_lvt w=4.89 l=1
xm5_4 VOUTN bpc fp VDDA sky130_fd_pr__pfet_01v8_lvt w=4.89 l=1
xm5_5 VOUTN bpc fp VDDA sky130_fd_pr__pfet_01v8_lvt w=4.89 l=1
xm6_1 VOUTP bpc fn VDDA sky130_fd_pr__pfet_01v8_lvt w=4.89 l=1
xm6_2 VOUTP bpc fn VDDA sky130_fd_pr__pfet_01v8_lvt w=4.89 l=1
xm6_3 VOUTP bpc fn VDDA sky130_fd_pr__pfet_01v8_lvt w=4.89 l=1
xm6_4 VOUTP bpc fn VDDA sky130_fd_pr__pfet_01v8_lvt w=4.89 l=1
xm6_5 VOUTP bpc fn VDDA sky130_fd_pr__pfet_01v8_lvt w=4.89 l=1
xm7 VOUTN bnc sn VSSA sky130_fd_pr__nfet_01v8_lvt w=2.37 l=1
xm8 VOUTP bnc sp VSSA sky130_fd_pr__nfet_01v8_lvt w=2.37 l=1
xm9_1 sn x VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=1.54 l=4
xm9_2 sn x VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=1.54 l=4
xm9_3 sn x VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=1.54 l=4
xm10_1 sp x VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=1.54 l=4
xm10_2 sp x VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=1.54 l=4
xm10_3 sp x VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=1.54 l=4
* CONSTANT-GM CORE
xmb1_1 nbt nbt VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=4.12 l=6
xmb1_2 nbt nbt VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=4.12 l=6
xmb2_1 bp nbt rs VSSA sky130_fd_pr__nfet_01v8_lvt w=13.18 l=6
xmb2_2 bp nbt rs VSSA sky130_fd_pr__nfet_01v8_lvt w=13.18 l=6
xmb2_3 bp nbt rs VSSA sky130_fd_pr__nfet_01v8_lvt w=13.18 l=6
xmb2_4 bp nbt rs VSSA sky130_fd_pr__nfet_01v8_lvt w=13.18 l=6
xmb2_5 bp nbt rs VSSA sky130_fd_pr__nfet_01v8_lvt w=13.18 l=6
xrb rs VSSA VSSA sky130_fd_pr__res_high_po_0p35 w=0.35 l=39.7
xmp1_1 nbt bp VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=9.81 l=7
xmp1_2 nbt bp VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=9.81 l=7
xmp2_1 bp bp VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=9.81 l=7
xmp2_2 bp bp VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=9.81 l=7
* CASCODE BIAS BRANCHES
xmpn bnc bp VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=7.95 l=7
xmnc bnc bnc VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=0.62 l=12
xmnp bpc nbt VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=3.44 l=6
xmpc bpc bpc VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2
* START-UP
xms1 bp su VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1
xms2 su VSSA VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
xms3 su nbt VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=1
* CMFB DIFFERENTIAL-DIFFERENCE PAIRS
xca1_1 ca CMSENSEP ta1 VSSA sky130_fd_pr__nfet_03v3_nvt w=6.75 l=0.9
xca1_2 ca CMSENSEP ta1 VSSA sky130_fd_pr__nfet_03v3_nvt w=6.75 l=0.9
xca1_3 ca CMSENSEP ta1 VSSA sky130_fd_pr__nfet_03v3_nvt w=6.75 l=0.9
xca2_1 cb VCM ta2 VSSA sky130_fd_pr__nfet_03v3_nvt w=6.75 l=0.9
xca2_2 cb VCM ta2 VSSA sky130_fd_pr__nfet_03v3_nvt w=6.75 l=0.9
xca2_3 cb VCM ta2 VSSA sky130_fd_pr__nfet_03v3_nvt w=6.75 l=0.9
xcb1_1 ca CMSENSEN tb1 VSSA sky130_fd_pr__nfet_03v3_nvt w=6.75 l=0.9
xcb1_2 ca CMSENSEN tb1 VSSA sky130_fd_pr__nfet_03v3_nvt w=6.75 l=0.9
xcb1_3 ca CMSENSEN tb1 VSSA sky130_fd_pr__nfet_03v3_nvt w=6.75 l=0.9
xcb2_1 cb VCM tb2 VSSA sky130_fd_pr__nfet_03v3_nvt w=6.75 l=0.9
xcb2_2 cb VCM tb2 VSSA sky130_fd_pr__nfet_03v3_nvt w=6.75 l=0.9
xcb2_3 cb VCM tb2 VSSA sky130_fd_pr__nfet_03v3_nvt w=6.75 l=0.9
xrda ta1 ta2 VSSA sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=20.77
xrdb tb1 tb2 VSSA sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=20.77
xta1 ta1 nbt VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=4.28 l=6
xta2 ta2 nbt VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=4.28 l=6
xtb1 tb1 nbt VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=4.28 l=6
xtb2 tb2 nbt VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=4.28 l=6
* CMFB FOLDED BRANCH, X MIRRORED FROM XD
xla_1 ca bp VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=14.63 l=7
xla_2 ca bp VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=14.63 l=7
xlb_1 cb bp VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=14.63 l=7
xlb_2 cb bp VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=14.63 l=7
xka_1 xd bpc ca VDDA sky130_fd_pr__pfet_01v8_lvt w=8.39 l=1
xka_2 xd bpc ca VDDA sky130_fd_pr__pfet_01v8_lvt w=8.39 l=1
xka_3 xd bpc ca VDDA sky130_fd_pr__pfet_01v8_lvt w=8.39 l=1
xka_4 xd bpc ca VDDA sky130_fd_pr__pfet_01v8_lvt w=8.39 l=1
xkb_1 x bpc cb VDDA sky130_fd_pr__pfet_01v8_lvt w=8.39 l=1
xkb_2 x bpc cb VDDA sky130_fd_pr__pfet_01v8_lvt w=8.39 l=1
xkb_3 x bpc cb VDDA sky130_fd_pr__pfet_01v8_lvt w=8.39 l=1
xkb_4 x bpc cb VDDA sky130_fd_pr__pfet_01v8_lvt w=8.39 l=1
xna xd bnc na VSSA sky130_fd_pr__nfet_01v8_lvt w=1.39 l=1
xnb x bnc nb VSSA sky130_fd_pr__nfet_01v8_lvt w=1.39 l=1
xsa_1 na xd VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=1.62 l=6
xsa_2 na xd VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=1.62 l=6
xsb_1 nb xd VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=1.62 l=6
xsb_2 nb xd VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=1.62 l=6
* CMFB COMPENSATION
xcca VOUTP nb sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xccb VOUTN nb sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
.ends gmc_cell
