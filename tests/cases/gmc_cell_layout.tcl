# GMC_CELL LAYOUT
drc off
snap internal
cd [file dirname [file normalize [info script]]]
foreach path [glob -nocomplain gmc_cell.mag sky130_fd_pr__*.mag] { file delete $path }
load gmc_cell

# DEVICES
# xrb
set parameters [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] {w 0.35 l 41.51 guard 1 viagr 100}]
box 0.265um 0.000um 0.265um 0.000um
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 xrb {*}$parameters
select cell xrb
rotate 90
select clear

# xm9_1
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 1.58 l 3.66 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 49.595um 0.000um 49.595um 0.000um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xm9_1 {*}$parameters

# xm10_1
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 1.58 l 3.66 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 54.685um 0.000um 54.685um 0.000um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xm10_1 {*}$parameters

# xm10_2
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 1.58 l 3.66 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 59.775um 0.000um 59.775um 0.000um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xm10_2 {*}$parameters

# xm9_2
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 1.58 l 3.66 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 64.865um 0.000um 64.865um 0.000um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xm9_2 {*}$parameters

# xm9_3
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 1.58 l 3.66 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 69.955um 0.000um 69.955um 0.000um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xm9_3 {*}$parameters

# xm10_3
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 1.58 l 3.66 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 75.045um 0.000um 75.045um 0.000um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xm10_3 {*}$parameters

# xrda
set parameters [dict merge [sky130::sky130_fd_pr__res_xhigh_po_0p35_defaults] {w 0.35 l 27 guard 1 viagl 100}]
box 0.265um 12.050um 0.265um 12.050um
magic::gencell sky130::sky130_fd_pr__res_xhigh_po_0p35 xrda {*}$parameters
select cell xrda
rotate 90
select clear

# xrdb
set parameters [dict merge [sky130::sky130_fd_pr__res_xhigh_po_0p35_defaults] {w 0.35 l 27 guard 1 viagl 100}]
box 33.685um 12.050um 33.685um 12.050um
magic::gencell sky130::sky130_fd_pr__res_xhigh_po_0p35 xrdb {*}$parameters
select cell xrdb
rotate 90
select clear

# xsa
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 4 l 10 nf 1 m 1 guard 1 topc 0 botc 1 viagb 0 viagt 0}]
box 68.505um 8.270um 68.505um 8.270um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xsa {*}$parameters

# xsb
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 4 l 10 nf 1 m 1 guard 1 topc 0 botc 1 viagb 0 viagt 0}]
box 79.935um 8.270um 79.935um 8.270um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xsb {*}$parameters

# xdummy_1
set parameters [dict merge [sky130::sky130_fd_pr__nfet_03v3_nvt_defaults] {w 10.28 l 0.89 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 0.325um 15.230um 0.325um 15.230um
magic::gencell sky130::sky130_fd_pr__nfet_03v3_nvt xdummy_1 {*}$parameters

# xm1_1
set parameters [dict merge [sky130::sky130_fd_pr__nfet_03v3_nvt_defaults] {w 10.28 l 0.89 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 4.095um 15.230um 4.095um 15.230um
magic::gencell sky130::sky130_fd_pr__nfet_03v3_nvt xm1_1 {*}$parameters

# xm2_1
set parameters [dict merge [sky130::sky130_fd_pr__nfet_03v3_nvt_defaults] {w 10.28 l 0.89 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 7.865um 15.230um 7.865um 15.230um
magic::gencell sky130::sky130_fd_pr__nfet_03v3_nvt xm2_1 {*}$parameters

# xm2_2
set parameters [dict merge [sky130::sky130_fd_pr__nfet_03v3_nvt_defaults] {w 10.28 l 0.89 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 11.635um 15.230um 11.635um 15.230um
magic::gencell sky130::sky130_fd_pr__nfet_03v3_nvt xm2_2 {*}$parameters

# xm1_2
set parameters [dict merge [sky130::sky130_fd_pr__nfet_03v3_nvt_defaults] {w 10.28 l 0.89 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 15.405um 15.230um 15.405um 15.230um
magic::gencell sky130::sky130_fd_pr__nfet_03v3_nvt xm1_2 {*}$parameters

# xdummy_2
set parameters [dict merge [sky130::sky130_fd_pr__nfet_03v3_nvt_defaults] {w 10.28 l 0.89 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 19.175um 15.230um 19.175um 15.230um
magic::gencell sky130::sky130_fd_pr__nfet_03v3_nvt xdummy_2 {*}$parameters

# xca1_1
set parameters [dict merge [sky130::sky130_fd_pr__nfet_03v3_nvt_defaults] {w 6.75 l 0.9 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 24.345um 15.230um 24.345um 15.230um
magic::gencell sky130::sky130_fd_pr__nfet_03v3_nvt xca1_1 {*}$parameters

# xca1_2
set parameters [dict merge [sky130::sky130_fd_pr__nfet_03v3_nvt_defaults] {w 6.75 l 0.9 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 28.125um 15.230um 28.125um 15.230um
magic::gencell sky130::sky130_fd_pr__nfet_03v3_nvt xca1_2 {*}$parameters

# xca1_3
set parameters [dict merge [sky130::sky130_fd_pr__nfet_03v3_nvt_defaults] {w 6.75 l 0.9 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 31.905um 15.230um 31.905um 15.230um
magic::gencell sky130::sky130_fd_pr__nfet_03v3_nvt xca1_3 {*}$parameters

# xcb2_1
set parameters [dict merge [sky130::sky130_fd_pr__nfet_03v3_nvt_defaults] {w 6.75 l 0.9 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 35.685um 15.230um 35.685um 15.230um
magic::gencell sky130::sky130_fd_pr__nfet_03v3_nvt xcb2_1 {*}$parameters

# xcb2_2
set parameters [dict merge [sky130::sky130_fd_pr__nfet_03v3_nvt_defaults] {w 6.75 l 0.9 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 39.465um 15.230um 39.465um 15.230um
magic::gencell sky130::sky130_fd_pr__nfet_03v3_nvt xcb2_2 {*}$parameters

# xcb2_3
set parameters [dict merge [sky130::sky130_fd_pr__nfet_03v3_nvt_defaults] {w 6.75 l 0.9 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 43.245um 15.230um 43.245um 15.230um
magic::gencell sky130::sky130_fd_pr__nfet_03v3_nvt xcb2_3 {*}$parameters

# xca2_1
set parameters [dict merge [sky130::sky130_fd_pr__nfet_03v3_nvt_defaults] {w 6.75 l 0.9 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 47.025um 15.230um 47.025um 15.230um
magic::gencell sky130::sky130_fd_pr__nfet_03v3_nvt xca2_1 {*}$parameters

# xca2_2
set parameters [dict merge [sky130::sky130_fd_pr__nfet_03v3_nvt_defaults] {w 6.75 l 0.9 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 50.805um 15.230um 50.805um 15.230um
magic::gencell sky130::sky130_fd_pr__nfet_03v3_nvt xca2_2 {*}$parameters

# xca2_3
set parameters [dict merge [sky130::sky130_fd_pr__nfet_03v3_nvt_defaults] {w 6.75 l 0.9 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 54.585um 15.230um 54.585um 15.230um
magic::gencell sky130::sky130_fd_pr__nfet_03v3_nvt xca2_3 {*}$parameters

# xcb1_1
set parameters [dict merge [sky130::sky130_fd_pr__nfet_03v3_nvt_defaults] {w 6.75 l 0.9 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 58.365um 15.230um 58.365um 15.230um
magic::gencell sky130::sky130_fd_pr__nfet_03v3_nvt xcb1_1 {*}$parameters

# xcb1_2
set parameters [dict merge [sky130::sky130_fd_pr__nfet_03v3_nvt_defaults] {w 6.75 l 0.9 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 62.145um 15.230um 62.145um 15.230um
magic::gencell sky130::sky130_fd_pr__nfet_03v3_nvt xcb1_2 {*}$parameters

# xcb1_3
set parameters [dict merge [sky130::sky130_fd_pr__nfet_03v3_nvt_defaults] {w 6.75 l 0.9 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 65.925um 15.230um 65.925um 15.230um
magic::gencell sky130::sky130_fd_pr__nfet_03v3_nvt xcb1_3 {*}$parameters

# xdummy_3
set parameters [dict merge [sky130::sky130_fd_pr__nfet_03v3_nvt_defaults] {w 10.28 l 0.89 nf 1 m 1 guard 1 topc 0 botc 1 viagb 0 viagt 0}]
box 0.325um 39.170um 0.325um 39.170um
magic::gencell sky130::sky130_fd_pr__nfet_03v3_nvt xdummy_3 {*}$parameters

# xm2_3
set parameters [dict merge [sky130::sky130_fd_pr__nfet_03v3_nvt_defaults] {w 10.28 l 0.89 nf 1 m 1 guard 1 topc 0 botc 1 viagb 0 viagt 0}]
box 4.095um 39.170um 4.095um 39.170um
magic::gencell sky130::sky130_fd_pr__nfet_03v3_nvt xm2_3 {*}$parameters

# xm1_3
set parameters [dict merge [sky130::sky130_fd_pr__nfet_03v3_nvt_defaults] {w 10.28 l 0.89 nf 1 m 1 guard 1 topc 0 botc 1 viagb 0 viagt 0}]
box 7.865um 39.170um 7.865um 39.170um
magic::gencell sky130::sky130_fd_pr__nfet_03v3_nvt xm1_3 {*}$parameters

# xm1_4
set parameters [dict merge [sky130::sky130_fd_pr__nfet_03v3_nvt_defaults] {w 10.28 l 0.89 nf 1 m 1 guard 1 topc 0 botc 1 viagb 0 viagt 0}]
box 11.635um 39.170um 11.635um 39.170um
magic::gencell sky130::sky130_fd_pr__nfet_03v3_nvt xm1_4 {*}$parameters

# xm2_4
set parameters [dict merge [sky130::sky130_fd_pr__nfet_03v3_nvt_defaults] {w 10.28 l 0.89 nf 1 m 1 guard 1 topc 0 botc 1 viagb 0 viagt 0}]
box 15.405um 39.170um 15.405um 39.170um
magic::gencell sky130::sky130_fd_pr__nfet_03v3_nvt xm2_4 {*}$parameters

# xdummy_4
set parameters [dict merge [sky130::sky130_fd_pr__nfet_03v3_nvt_defaults] {w 10.28 l 0.89 nf 1 m 1 guard 1 topc 0 botc 1 viagb 0 viagt 0}]
box 19.175um 39.170um 19.175um 39.170um
magic::gencell sky130::sky130_fd_pr__nfet_03v3_nvt xdummy_4 {*}$parameters

# xmt_1
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 15.09 l 5.25 nf 1 m 1 guard 1 topc 0 botc 1 viagb 0 viagt 0}]
box 24.285um 34.720um 24.285um 34.720um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xmt_1 {*}$parameters

# xmt_2
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 15.09 l 5.25 nf 1 m 1 guard 1 topc 0 botc 1 viagb 0 viagt 0}]
box 30.965um 34.720um 30.965um 34.720um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xmt_2 {*}$parameters

# xmt_3
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 15.09 l 5.25 nf 1 m 1 guard 1 topc 0 botc 1 viagb 0 viagt 0}]
box 37.645um 34.720um 37.645um 34.720um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xmt_3 {*}$parameters

# xmt_4
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 15.09 l 5.25 nf 1 m 1 guard 1 topc 0 botc 1 viagb 0 viagt 0}]
box 44.325um 34.720um 44.325um 34.720um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xmt_4 {*}$parameters

# xmb2_1
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 13.06 l 5.25 nf 1 m 1 guard 1 topc 0 botc 1 viagb 0 viagt 0}]
box 53.535um 36.750um 53.535um 36.750um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xmb2_1 {*}$parameters

# xmb2_2
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 13.06 l 5.25 nf 1 m 1 guard 1 topc 0 botc 1 viagb 0 viagt 0}]
box 60.215um 36.750um 60.215um 36.750um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xmb2_2 {*}$parameters

# xmb2_3
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 13.06 l 5.25 nf 1 m 1 guard 1 topc 0 botc 1 viagb 0 viagt 0}]
box 66.895um 36.750um 66.895um 36.750um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xmb2_3 {*}$parameters

# xmb2_4
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 13.06 l 5.25 nf 1 m 1 guard 1 topc 0 botc 1 viagb 0 viagt 0}]
box 73.575um 36.750um 73.575um 36.750um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xmb2_4 {*}$parameters

# xmb2_5
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 13.06 l 5.25 nf 1 m 1 guard 1 topc 0 botc 1 viagb 0 viagt 0}]
box 80.255um 36.750um 80.255um 36.750um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xmb2_5 {*}$parameters

# xm7
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 1.71 l 1.13 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 0.265um 52.770um 0.265um 52.770um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xm7 {*}$parameters

# xm8
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 1.71 l 1.13 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 2.825um 52.770um 2.825um 52.770um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xm8 {*}$parameters

# xna
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 1.55 l 1.13 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 7.915um 52.770um 7.915um 52.770um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xna {*}$parameters

# xnb
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 1.55 l 1.13 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 10.475um 52.770um 10.475um 52.770um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xnb {*}$parameters

# xta1
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 4.58 l 5.25 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 15.565um 52.770um 15.565um 52.770um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xta1 {*}$parameters

# xtb2
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 4.58 l 5.25 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 22.245um 52.770um 22.245um 52.770um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xtb2 {*}$parameters

# xta2
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 4.58 l 5.25 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 28.925um 52.770um 28.925um 52.770um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xta2 {*}$parameters

# xtb1
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 4.58 l 5.25 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 35.605um 52.770um 35.605um 52.770um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xtb1 {*}$parameters

# xmb1_1
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 4.08 l 5.25 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 44.815um 52.770um 44.815um 52.770um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xmb1_1 {*}$parameters

# xmb1_2
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 4.08 l 5.25 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 51.495um 52.770um 51.495um 52.770um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xmb1_2 {*}$parameters

# xmnp
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 2.48 l 5.25 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 59.305um 52.770um 59.305um 52.770um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xmnp {*}$parameters

# xms1
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 0.42 l 1 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 67.115um 52.770um 67.115um 52.770um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xms1 {*}$parameters

# xms3
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 2 l 1 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 70.675um 52.770um 70.675um 52.770um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xms3 {*}$parameters

# xmnc
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 0.56 l 16 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 75.635um 52.770um 75.635um 52.770um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xmnc {*}$parameters

# xmp1_1
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 6.44 l 8.04 nf 1 m 1 guard 1 topc 0 botc 1 viagt 0 viagb 0}]
box 0.265um 73.140um 0.265um 73.140um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xmp1_1 {*}$parameters

# xmp2_1
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 6.44 l 8.04 nf 1 m 1 guard 1 topc 0 botc 1 viagt 0 viagb 0}]
box 9.735um 73.140um 9.735um 73.140um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xmp2_1 {*}$parameters

# xmp2_2
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 6.44 l 8.04 nf 1 m 1 guard 1 topc 0 botc 1 viagt 0 viagb 0}]
box 19.205um 73.140um 19.205um 73.140um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xmp2_2 {*}$parameters

# xmp1_2
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 6.44 l 8.04 nf 1 m 1 guard 1 topc 0 botc 1 viagt 0 viagb 0}]
box 28.675um 73.140um 28.675um 73.140um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xmp1_2 {*}$parameters

# xms2
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 0.42 l 20 nf 1 m 1 guard 1 topc 0 botc 1 viagt 0 viagb 0}]
box 40.675um 79.160um 40.675um 79.160um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xms2 {*}$parameters

# xla_1
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 10.64 l 8.04 nf 1 m 1 guard 1 topc 0 botc 1 viagt 0 viagb 0}]
box 64.635um 68.940um 64.635um 68.940um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xla_1 {*}$parameters

# xlb_1
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 10.64 l 8.04 nf 1 m 1 guard 1 topc 0 botc 1 viagt 0 viagb 0}]
box 74.105um 68.940um 74.105um 68.940um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xlb_1 {*}$parameters

# xlb_2
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 10.64 l 8.04 nf 1 m 1 guard 1 topc 0 botc 1 viagt 0 viagb 0}]
box 83.575um 68.940um 83.575um 68.940um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xlb_2 {*}$parameters

# xla_2
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 10.64 l 8.04 nf 1 m 1 guard 1 topc 0 botc 1 viagt 0 viagb 0}]
box 93.045um 68.940um 93.045um 68.940um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xla_2 {*}$parameters

# xm3_1
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 24.21 l 8.04 nf 1 m 1 guard 1 topc 1 botc 0 viagt 0 viagb 0}]
box 0.265um 82.590um 0.265um 82.590um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xm3_1 {*}$parameters

# xm4_1
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 24.21 l 8.04 nf 1 m 1 guard 1 topc 1 botc 0 viagt 0 viagb 0}]
box 9.735um 82.590um 9.735um 82.590um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xm4_1 {*}$parameters

# xm4_2
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 24.21 l 8.04 nf 1 m 1 guard 1 topc 1 botc 0 viagt 0 viagb 0}]
box 19.205um 82.590um 19.205um 82.590um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xm4_2 {*}$parameters

# xm3_2
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 24.21 l 8.04 nf 1 m 1 guard 1 topc 1 botc 0 viagt 0 viagb 0}]
box 28.675um 82.590um 28.675um 82.590um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xm3_2 {*}$parameters

# xm3_3
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 24.21 l 8.04 nf 1 m 1 guard 1 topc 1 botc 0 viagt 0 viagb 0}]
box 38.145um 82.590um 38.145um 82.590um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xm3_3 {*}$parameters

# xm4_3
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 24.21 l 8.04 nf 1 m 1 guard 1 topc 1 botc 0 viagt 0 viagb 0}]
box 47.615um 82.590um 47.615um 82.590um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xm4_3 {*}$parameters

# xm5_1
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 8.39 l 1.5 nf 1 m 1 guard 1 topc 0 botc 1 viagt 0 viagb 0}]
box 0.265um 121.465um 0.265um 121.465um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xm5_1 {*}$parameters

# xm6_1
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 8.39 l 1.5 nf 1 m 1 guard 1 topc 0 botc 1 viagt 0 viagb 0}]
box 3.195um 121.465um 3.195um 121.465um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xm6_1 {*}$parameters

# xm6_2
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 8.39 l 1.5 nf 1 m 1 guard 1 topc 0 botc 1 viagt 0 viagb 0}]
box 6.125um 121.465um 6.125um 121.465um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xm6_2 {*}$parameters

# xm5_2
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 8.39 l 1.5 nf 1 m 1 guard 1 topc 0 botc 1 viagt 0 viagb 0}]
box 9.055um 121.465um 9.055um 121.465um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xm5_2 {*}$parameters

# xm5_3
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 8.39 l 1.5 nf 1 m 1 guard 1 topc 0 botc 1 viagt 0 viagb 0}]
box 11.985um 121.465um 11.985um 121.465um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xm5_3 {*}$parameters

# xm6_3
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 8.39 l 1.5 nf 1 m 1 guard 1 topc 0 botc 1 viagt 0 viagb 0}]
box 14.915um 121.465um 14.915um 121.465um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xm6_3 {*}$parameters

# xm6_4
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 8.39 l 1.5 nf 1 m 1 guard 1 topc 0 botc 1 viagt 0 viagb 0}]
box 17.845um 121.465um 17.845um 121.465um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xm6_4 {*}$parameters

# xm5_4
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 8.39 l 1.5 nf 1 m 1 guard 1 topc 0 botc 1 viagt 0 viagb 0}]
box 20.775um 121.465um 20.775um 121.465um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xm5_4 {*}$parameters

# xm5_5
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 8.39 l 1.5 nf 1 m 1 guard 1 topc 0 botc 1 viagt 0 viagb 0}]
box 23.705um 121.465um 23.705um 121.465um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xm5_5 {*}$parameters

# xm6_5
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 8.39 l 1.5 nf 1 m 1 guard 1 topc 0 botc 1 viagt 0 viagb 0}]
box 26.635um 121.465um 26.635um 121.465um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xm6_5 {*}$parameters

# xka_1
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 9.9 l 0.89 nf 1 m 1 guard 1 topc 0 botc 1 viagt 0 viagb 0}]
box 32.095um 119.955um 32.095um 119.955um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xka_1 {*}$parameters

# xkb_1
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 9.9 l 0.89 nf 1 m 1 guard 1 topc 0 botc 1 viagt 0 viagb 0}]
box 34.415um 119.955um 34.415um 119.955um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xkb_1 {*}$parameters

# xkb_2
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 9.9 l 0.89 nf 1 m 1 guard 1 topc 0 botc 1 viagt 0 viagb 0}]
box 36.735um 119.955um 36.735um 119.955um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xkb_2 {*}$parameters

# xka_2
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 9.9 l 0.89 nf 1 m 1 guard 1 topc 0 botc 1 viagt 0 viagb 0}]
box 39.055um 119.955um 39.055um 119.955um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xka_2 {*}$parameters

# xka_3
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 9.9 l 0.89 nf 1 m 1 guard 1 topc 0 botc 1 viagt 0 viagb 0}]
box 41.375um 119.955um 41.375um 119.955um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xka_3 {*}$parameters

# xkb_3
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 9.9 l 0.89 nf 1 m 1 guard 1 topc 0 botc 1 viagt 0 viagb 0}]
box 43.695um 119.955um 43.695um 119.955um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xkb_3 {*}$parameters

# xmpc
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 0.48 l 3 nf 1 m 1 guard 1 topc 0 botc 1 viagt 0 viagb 0}]
box 48.545um 129.375um 48.545um 129.375um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xmpc {*}$parameters

# xmpn
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 3.39 l 8.04 nf 1 m 1 guard 1 topc 0 botc 1 viagt 0 viagb 0}]
box 54.105um 126.465um 54.105um 126.465um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xmpn {*}$parameters

# xcca
set parameters [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 13.99 l 13.99}]
box 65.840um 116.775um 65.840um 116.775um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcca {*}$parameters

# xccb
set parameters [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 13.99 l 13.99}]
box 82.890um 116.775um 82.890um 116.775um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xccb {*}$parameters

# WELLS AND RINGS
box -2.030um -2.295um 104.810um 60.905um
sky130::deep_nwell_draw
box -2.815um -3.080um 105.595um 131.815um
sky130::subconn_guard_draw

# ROUTING
select clear
# wells
box -2.430um 59.875um 105.210um 131.430um
paint nwell

# rings
box -2.175um -2.440um 104.955um -2.210um
paint metal1
box -1.760um -2.410um 104.540um -2.240um
paint mcon
box -2.175um 60.820um 104.955um 61.050um
paint metal1
box -1.760um 60.850um 104.540um 61.020um
paint mcon
box -2.175um -2.440um -1.945um 61.050um
paint metal1
box -2.145um -2.025um -1.975um 60.635um
paint mcon
box 104.725um -2.440um 104.955um 61.050um
paint metal1
box 104.755um -2.025um 104.925um 60.635um
paint mcon
box -2.930um -3.195um 105.710um -2.965um
paint metal1
box -2.515um -3.165um 105.295um -2.995um
paint mcon
box -2.930um 131.700um 105.710um 131.930um
paint metal1
box -2.515um 131.730um 105.295um 131.900um
paint mcon
box -2.930um -3.195um -2.700um 131.930um
paint metal1
box -2.900um -2.780um -2.730um 131.515um
paint mcon
box 105.480um -3.195um 105.710um 131.930um
paint metal1
box 105.510um -2.780um 105.680um 131.515um
paint mcon
box -2.975um -1.800um -2.655um 0.100um
paint metal1
box -2.945um -1.750um -2.685um 0.050um
paint via1
box 105.435um -1.800um 105.755um 0.100um
paint metal1
box 105.465um -1.750um 105.725um 0.050um
paint via1
box -2.975um 13.430um -2.655um 15.330um
paint metal1
box -2.945um 13.480um -2.685um 15.280um
paint via1
box 105.435um 13.430um 105.755um 15.330um
paint metal1
box 105.465um 13.480um 105.725um 15.280um
paint via1
box -2.975um 50.970um -2.655um 52.870um
paint metal1
box -2.945um 51.020um -2.685um 52.820um
paint via1
box 105.435um 50.970um 105.755um 52.870um
paint metal1
box 105.465um 51.020um 105.725um 52.820um
paint via1
box -2.220um 60.775um -1.900um 61.095um
paint metal1
box -2.190um 60.805um -1.930um 61.065um
paint via1
box -2.340um 60.705um -1.780um 80.940um
paint metal2
box 104.680um 60.775um 105.000um 61.095um
paint metal1
box 104.710um 60.805um 104.970um 61.065um
paint via1
box 104.560um 60.705um 105.120um 80.940um
paint metal2

# rails
box -3.200um -1.850um 105.980um 0.150um
paint metal2
box -3.200um 13.380um 105.980um 15.380um
paint metal2
box -3.200um 50.920um 105.980um 52.920um
paint metal2
box -3.200um 80.740um 105.980um 82.740um
paint metal2
box -3.200um 131.015um 105.980um 133.015um
paint metal2
box -2.400um -0.050um -1.800um 13.580um
paint metal2
box 104.580um -0.050um 105.180um 13.580um
paint metal2
box -2.400um 15.180um -1.800um 51.120um
paint metal2
box 104.580um 15.180um 105.180um 51.120um
paint metal2
box -2.400um 82.540um -1.800um 131.215um
paint metal2
box 104.580um 82.540um 105.180um 131.215um
paint metal2
box 0.565um -0.160um 46.765um 0.160um
paint metal1
box 0.565um -0.130um 46.765um 0.130um
paint via1
box 49.955um -0.085um 79.775um 0.085um
paint mcon
box 49.895um -0.160um 79.835um 0.160um
paint metal1
box 49.895um -0.130um 79.835um 0.130um
paint via1
box 0.565um 13.370um 32.255um 13.690um
paint metal1
box 0.565um 13.400um 32.255um 13.660um
paint via1
box 33.985um 13.370um 65.675um 13.690um
paint metal1
box 33.985um 13.400um 65.675um 13.660um
paint via1
box 68.865um 13.445um 91.005um 13.615um
paint mcon
box 68.805um 13.370um 91.065um 13.690um
paint metal1
box 68.805um 13.400um 91.065um 13.660um
paint via1
box 0.685um 15.145um 2.485um 15.315um
paint mcon
box 0.625um 15.070um 2.545um 15.390um
paint metal1
box 0.625um 15.100um 2.545um 15.360um
paint via1
box 4.455um 15.145um 6.255um 15.315um
paint mcon
box 4.395um 15.070um 6.315um 15.390um
paint metal1
box 4.395um 15.100um 6.315um 15.360um
paint via1
box 8.225um 15.145um 10.025um 15.315um
paint mcon
box 8.165um 15.070um 10.085um 15.390um
paint metal1
box 8.165um 15.100um 10.085um 15.360um
paint via1
box 11.995um 15.145um 13.795um 15.315um
paint mcon
box 11.935um 15.070um 13.855um 15.390um
paint metal1
box 11.935um 15.100um 13.855um 15.360um
paint via1
box 15.765um 15.145um 17.565um 15.315um
paint mcon
box 15.705um 15.070um 17.625um 15.390um
paint metal1
box 15.705um 15.100um 17.625um 15.360um
paint via1
box 19.535um 15.145um 21.335um 15.315um
paint mcon
box 19.475um 15.070um 21.395um 15.390um
paint metal1
box 19.475um 15.100um 21.395um 15.360um
paint via1
box 24.705um 15.145um 26.515um 15.315um
paint mcon
box 24.645um 15.070um 26.575um 15.390um
paint metal1
box 24.645um 15.100um 26.575um 15.360um
paint via1
box 28.485um 15.145um 30.295um 15.315um
paint mcon
box 28.425um 15.070um 30.355um 15.390um
paint metal1
box 28.425um 15.100um 30.355um 15.360um
paint via1
box 32.265um 15.145um 34.075um 15.315um
paint mcon
box 32.205um 15.070um 34.135um 15.390um
paint metal1
box 32.205um 15.100um 34.135um 15.360um
paint via1
box 36.045um 15.145um 37.855um 15.315um
paint mcon
box 35.985um 15.070um 37.915um 15.390um
paint metal1
box 35.985um 15.100um 37.915um 15.360um
paint via1
box 39.825um 15.145um 41.635um 15.315um
paint mcon
box 39.765um 15.070um 41.695um 15.390um
paint metal1
box 39.765um 15.100um 41.695um 15.360um
paint via1
box 43.605um 15.145um 45.415um 15.315um
paint mcon
box 43.545um 15.070um 45.475um 15.390um
paint metal1
box 43.545um 15.100um 45.475um 15.360um
paint via1
box 47.385um 15.145um 49.195um 15.315um
paint mcon
box 47.325um 15.070um 49.255um 15.390um
paint metal1
box 47.325um 15.100um 49.255um 15.360um
paint via1
box 51.165um 15.145um 52.975um 15.315um
paint mcon
box 51.105um 15.070um 53.035um 15.390um
paint metal1
box 51.105um 15.100um 53.035um 15.360um
paint via1
box 54.945um 15.145um 56.755um 15.315um
paint mcon
box 54.885um 15.070um 56.815um 15.390um
paint metal1
box 54.885um 15.100um 56.815um 15.360um
paint via1
box 58.725um 15.145um 60.535um 15.315um
paint mcon
box 58.665um 15.070um 60.595um 15.390um
paint metal1
box 58.665um 15.100um 60.595um 15.360um
paint via1
box 62.505um 15.145um 64.315um 15.315um
paint mcon
box 62.445um 15.070um 64.375um 15.390um
paint metal1
box 62.445um 15.100um 64.375um 15.360um
paint via1
box 66.285um 15.145um 68.095um 15.315um
paint mcon
box 66.225um 15.070um 68.155um 15.390um
paint metal1
box 66.225um 15.100um 68.155um 15.360um
paint via1
box 0.685um 50.985um 2.485um 51.155um
paint mcon
box 0.625um 50.910um 2.545um 51.230um
paint metal1
box 0.625um 50.940um 2.545um 51.200um
paint via1
box 4.455um 50.985um 6.255um 51.155um
paint mcon
box 4.395um 50.910um 6.315um 51.230um
paint metal1
box 4.395um 50.940um 6.315um 51.200um
paint via1
box 8.225um 50.985um 10.025um 51.155um
paint mcon
box 8.165um 50.910um 10.085um 51.230um
paint metal1
box 8.165um 50.940um 10.085um 51.200um
paint via1
box 11.995um 50.985um 13.795um 51.155um
paint mcon
box 11.935um 50.910um 13.855um 51.230um
paint metal1
box 11.935um 50.940um 13.855um 51.200um
paint via1
box 15.765um 50.985um 17.565um 51.155um
paint mcon
box 15.705um 50.910um 17.625um 51.230um
paint metal1
box 15.705um 50.940um 17.625um 51.200um
paint via1
box 19.535um 50.985um 21.335um 51.155um
paint mcon
box 19.475um 50.910um 21.395um 51.230um
paint metal1
box 19.475um 50.940um 21.395um 51.200um
paint via1
box 24.645um 50.985um 50.645um 51.155um
paint mcon
box 24.585um 50.910um 50.705um 51.230um
paint metal1
box 24.585um 50.940um 50.705um 51.200um
paint via1
box 53.895um 50.985um 86.575um 51.155um
paint mcon
box 53.835um 50.910um 86.635um 51.230um
paint metal1
box 53.835um 50.940um 86.635um 51.200um
paint via1
box 0.625um 52.685um 5.025um 52.855um
paint mcon
box 0.565um 52.610um 5.085um 52.930um
paint metal1
box 0.565um 52.640um 5.085um 52.900um
paint via1
box 8.275um 52.685um 12.675um 52.855um
paint mcon
box 8.215um 52.610um 12.735um 52.930um
paint metal1
box 8.215um 52.640um 12.735um 52.900um
paint via1
box 15.925um 52.685um 41.925um 52.855um
paint mcon
box 15.865um 52.610um 41.985um 52.930um
paint metal1
box 15.865um 52.640um 41.985um 52.900um
paint via1
box 45.175um 52.685um 57.815um 52.855um
paint mcon
box 45.115um 52.610um 57.875um 52.930um
paint metal1
box 45.115um 52.640um 57.875um 52.900um
paint via1
box 59.665um 52.685um 65.625um 52.855um
paint mcon
box 59.605um 52.610um 65.685um 52.930um
paint metal1
box 59.605um 52.640um 65.685um 52.900um
paint via1
box 67.475um 52.685um 69.185um 52.855um
paint mcon
box 67.415um 52.610um 69.245um 52.930um
paint metal1
box 67.415um 52.640um 69.245um 52.900um
paint via1
box 71.035um 52.685um 72.745um 52.855um
paint mcon
box 70.975um 52.610um 72.805um 52.930um
paint metal1
box 70.975um 52.640um 72.805um 52.900um
paint via1
box 75.995um 52.685um 92.705um 52.855um
paint mcon
box 75.935um 52.610um 92.765um 52.930um
paint metal1
box 75.935um 52.640um 92.765um 52.900um
paint via1
box 0.625um 80.805um 37.785um 80.975um
paint mcon
box 0.565um 80.730um 37.845um 81.050um
paint metal1
box 0.565um 80.760um 37.845um 81.020um
paint via1
box 41.035um 80.805um 61.745um 80.975um
paint mcon
box 40.975um 80.730um 61.805um 81.050um
paint metal1
box 40.975um 80.760um 61.805um 81.020um
paint via1
box 64.995um 80.805um 102.155um 80.975um
paint mcon
box 64.935um 80.730um 102.215um 81.050um
paint metal1
box 64.935um 80.760um 102.215um 81.020um
paint via1
box 0.625um 82.505um 56.725um 82.675um
paint mcon
box 0.565um 82.430um 56.785um 82.750um
paint metal1
box 0.565um 82.460um 56.785um 82.720um
paint via1
box 0.625um 131.080um 29.205um 131.250um
paint mcon
box 0.565um 131.005um 29.265um 131.325um
paint metal1
box 0.565um 131.035um 29.265um 131.295um
paint via1
box 32.455um 131.080um 45.655um 131.250um
paint mcon
box 32.395um 131.005um 45.715um 131.325um
paint metal1
box 32.395um 131.035um 45.715um 131.295um
paint via1
box 48.905um 131.080um 52.615um 131.250um
paint mcon
box 48.845um 131.005um 52.675um 131.325um
paint metal1
box 48.845um 131.035um 52.675um 131.295um
paint via1
box 54.465um 131.080um 63.215um 131.250um
paint mcon
box 54.405um 131.005um 63.275um 131.325um
paint metal1
box 54.405um 131.035um 63.275um 131.295um
paint via1

# tracks
box 1.610um 6.405um 36.900um 6.805um
paint metal3
box 31.900um 4.305um 70.825um 4.705um
paint metal3
box 36.950um 3.605um 77.890um 4.005um
paint metal3
box 38.600um 5.005um 75.915um 5.405um
paint metal3
box 1.610um 7.105um 15.650um 7.505um
paint metal3
box 30.550um 7.105um 31.210um 7.505um
paint metal3
box 35.030um 7.105um 35.800um 7.505um
paint metal3
box 42.500um 5.705um 64.630um 6.105um
paint metal3
box 39.900um 6.405um 69.375um 6.805um
paint metal3
box 39.250um 7.105um 85.950um 7.505um
paint metal3
box 80.205um 6.405um 82.450um 6.805um
paint metal3
box 4.465um 32.855um 16.375um 33.255um
paint metal3
box 5.645um 32.155um 45.195um 32.555um
paint metal3
box 5.055um 30.055um 16.965um 30.455um
paint metal3
box -0.150um 33.555um 16.325um 33.955um
paint metal3
box 5.055um 30.755um 16.965um 31.155um
paint metal3
box 24.715um 28.655um 66.895um 29.055um
paint metal3
box 15.050um 27.955um 34.065um 28.355um
paint metal3
box 25.310um 29.355um 33.470um 29.755um
paint metal3
box 36.055um 29.355um 55.555um 29.755um
paint metal3
box 37.245um 32.855um 45.405um 33.255um
paint metal3
box 36.650um 27.955um 56.150um 28.355um
paint metal3
box 30.550um 30.755um 56.745um 31.155um
paint metal3
box 35.200um 30.055um 68.085um 30.455um
paint metal3
box 59.330um 27.955um 67.490um 28.355um
paint metal3
box 27.325um 33.555um 83.895um 33.955um
paint metal3
box 53.805um 32.855um 81.125um 33.255um
paint metal3
box 36.300um 31.455um 86.665um 31.855um
paint metal3
box 0.535um 67.775um 9.800um 68.175um
paint metal3
box 1.955um 62.875um 32.500um 63.275um
paint metal3
box 1.245um 60.775um 84.650um 61.175um
paint metal3
box 3.095um 67.075um 4.050um 67.475um
paint metal3
box 4.515um 61.475um 39.200um 61.875um
paint metal3
box 8.185um 65.675um 39.850um 66.075um
paint metal3
box 9.605um 62.175um 40.500um 62.575um
paint metal3
box 10.745um 60.075um 37.550um 60.475um
paint metal3
box 12.165um 64.975um 82.450um 65.375um
paint metal3
box 15.050um 63.575um 16.435um 63.975um
paint metal3
box 0.535um 59.375um 72.190um 59.775um
paint metal3
box 22.515um 63.575um 43.100um 63.975um
paint metal3
box 29.195um 64.275um 31.150um 64.675um
paint metal3
box 35.200um 62.875um 36.475um 63.275um
paint metal3
box 51.750um 65.675um 60.175um 66.075um
paint metal3
box 4.700um 67.075um 98.080um 67.475um
paint metal3
box 40.945um 60.075um 71.545um 60.475um
paint metal3
box -1.000um 66.375um 51.690um 66.775um
paint metal3
box 53.150um 67.775um 93.915um 68.175um
paint metal3
box 52.500um 66.375um 84.445um 66.775um
paint metal3
box 0.535um 109.575um 39.015um 109.975um
paint metal3
box 4.700um 108.875um 59.140um 109.275um
paint metal3
box -0.150um 110.275um 48.485um 110.675um
paint metal3
box 0.535um 115.175um 90.385um 115.575um
paint metal3
box 1.430um 113.775um 52.350um 114.175um
paint metal3
box 3.450um 114.475um 73.335um 114.875um
paint metal3
box 32.315um 110.975um 42.195um 111.375um
paint metal3
box 33.595um 112.375um 53.750um 112.775um
paint metal3
box 34.635um 113.075um 44.515um 113.475um
paint metal3
box 35.915um 111.675um 53.100um 112.075um
paint metal3
box 54.350um 109.575um 54.975um 109.975um
paint metal3
box 81.130um 111.675um 98.780um 112.075um
paint metal3

# xrb
box 1.750um 0.610um 2.070um 0.870um
paint metal1
box 1.780um 0.610um 2.040um 0.870um
paint via1
box 1.770um 0.540um 2.050um 6.805um
paint metal2
box 1.770um 6.465um 2.050um 6.745um
paint via2
box 45.260um 0.610um 45.580um 0.870um
paint metal1
box 45.290um 0.610um 45.550um 0.870um
paint via1
box 45.280um -0.050um 45.560um 0.940um
paint metal2

# xm9_1
box 50.035um 1.475um 50.295um 1.795um
paint metal1
box 50.035um 1.505um 50.295um 1.765um
paint via1
box 50.025um 1.435um 50.305um 4.705um
paint metal2
box 50.025um 4.365um 50.305um 4.645um
paint via2
box 53.985um 0.735um 54.245um 1.055um
paint metal1
box 53.985um 0.765um 54.245um 1.025um
paint via1
box 53.975um -0.050um 54.255um 1.095um
paint metal2
box 51.980um 2.200um 52.300um 2.460um
paint metal1
box 52.010um 2.200um 52.270um 2.460um
paint via1
box 52.000um 2.130um 52.280um 4.005um
paint metal2
box 52.000um 3.665um 52.280um 3.945um
paint via2

# xm10_1
box 55.125um 1.475um 55.385um 1.795um
paint metal1
box 55.125um 1.505um 55.385um 1.765um
paint via1
box 55.115um 1.435um 55.395um 5.405um
paint metal2
box 55.115um 5.065um 55.395um 5.345um
paint via2
box 59.075um 0.735um 59.335um 1.055um
paint metal1
box 59.075um 0.765um 59.335um 1.025um
paint via1
box 59.065um -0.050um 59.345um 1.095um
paint metal2
box 57.070um 2.200um 57.390um 2.460um
paint metal1
box 57.100um 2.200um 57.360um 2.460um
paint via1
box 57.090um 2.130um 57.370um 4.005um
paint metal2
box 57.090um 3.665um 57.370um 3.945um
paint via2

# xm10_2
box 60.215um 1.475um 60.475um 1.795um
paint metal1
box 60.215um 1.505um 60.475um 1.765um
paint via1
box 60.205um 1.435um 60.485um 5.405um
paint metal2
box 60.205um 5.065um 60.485um 5.345um
paint via2
box 64.165um 0.735um 64.425um 1.055um
paint metal1
box 64.165um 0.765um 64.425um 1.025um
paint via1
box 64.155um -0.050um 64.435um 1.095um
paint metal2
box 62.160um 2.200um 62.480um 2.460um
paint metal1
box 62.190um 2.200um 62.450um 2.460um
paint via1
box 62.180um 2.130um 62.460um 4.005um
paint metal2
box 62.180um 3.665um 62.460um 3.945um
paint via2

# xm9_2
box 65.305um 1.475um 65.565um 1.795um
paint metal1
box 65.305um 1.505um 65.565um 1.765um
paint via1
box 65.295um 1.435um 65.575um 4.705um
paint metal2
box 65.295um 4.365um 65.575um 4.645um
paint via2
box 69.255um 0.735um 69.515um 1.055um
paint metal1
box 69.255um 0.765um 69.515um 1.025um
paint via1
box 69.245um -0.050um 69.525um 1.095um
paint metal2
box 67.250um 2.200um 67.570um 2.460um
paint metal1
box 67.280um 2.200um 67.540um 2.460um
paint via1
box 67.270um 2.130um 67.550um 4.005um
paint metal2
box 67.270um 3.665um 67.550um 3.945um
paint via2

# xm9_3
box 70.395um 1.475um 70.655um 1.795um
paint metal1
box 70.395um 1.505um 70.655um 1.765um
paint via1
box 70.385um 1.435um 70.665um 4.705um
paint metal2
box 70.385um 4.365um 70.665um 4.645um
paint via2
box 74.345um 0.735um 74.605um 1.055um
paint metal1
box 74.345um 0.765um 74.605um 1.025um
paint via1
box 74.335um -0.050um 74.615um 1.095um
paint metal2
box 72.340um 2.200um 72.660um 2.460um
paint metal1
box 72.370um 2.200um 72.630um 2.460um
paint via1
box 72.360um 2.130um 72.640um 4.005um
paint metal2
box 72.360um 3.665um 72.640um 3.945um
paint via2

# xm10_3
box 75.485um 1.475um 75.745um 1.795um
paint metal1
box 75.485um 1.505um 75.745um 1.765um
paint via1
box 75.475um 1.435um 75.755um 5.405um
paint metal2
box 75.475um 5.065um 75.755um 5.345um
paint via2
box 79.435um 0.735um 79.695um 1.055um
paint metal1
box 79.435um 0.765um 79.695um 1.025um
paint via1
box 79.425um -0.050um 79.705um 1.095um
paint metal2
box 77.430um 2.200um 77.750um 2.460um
paint metal1
box 77.460um 2.200um 77.720um 2.460um
paint via1
box 77.450um 2.130um 77.730um 4.005um
paint metal2
box 77.450um 3.665um 77.730um 3.945um
paint via2

# xrda
box 1.750um 12.660um 2.070um 12.920um
paint metal1
box 1.780um 12.660um 2.040um 12.920um
paint via1
box 1.770um 12.560um 2.050um 13.020um
paint metal2
box 1.770um 12.650um 2.050um 12.930um
paint via2
box 1.740um 12.430um 2.080um 13.150um
paint metal3
box 1.750um 12.630um 2.070um 12.950um
paint via3
box 1.740um 7.105um 2.080um 12.990um
paint metal4
box 1.750um 7.145um 2.070um 7.465um
paint via3
box 30.750um 12.660um 31.070um 12.920um
paint metal1
box 30.780um 12.660um 31.040um 12.920um
paint via1
box 30.770um 12.560um 31.050um 13.020um
paint metal2
box 30.770um 12.650um 31.050um 12.930um
paint via2
box 30.740um 12.430um 31.080um 13.150um
paint metal3
box 30.750um 12.630um 31.070um 12.950um
paint via3
box 30.740um 7.105um 31.080um 12.990um
paint metal4
box 30.750um 7.145um 31.070um 7.465um
paint via3

# xrdb
box 35.170um 12.660um 35.490um 12.920um
paint metal1
box 35.200um 12.660um 35.460um 12.920um
paint via1
box 35.190um 12.560um 35.470um 13.020um
paint metal2
box 35.190um 12.650um 35.470um 12.930um
paint via2
box 35.160um 12.430um 35.500um 13.150um
paint metal3
box 35.170um 12.630um 35.490um 12.950um
paint via3
box 35.160um 7.105um 35.500um 12.990um
paint metal4
box 35.170um 7.145um 35.490um 7.465um
paint via3
box 64.170um 12.660um 64.490um 12.920um
paint metal1
box 64.200um 12.660um 64.460um 12.920um
paint via1
box 64.190um 12.560um 64.470um 13.020um
paint metal2
box 64.190um 12.650um 64.470um 12.930um
paint via2
box 64.160um 12.430um 64.500um 13.150um
paint metal3
box 64.170um 12.630um 64.490um 12.950um
paint via3
box 64.160um 5.705um 64.500um 12.990um
paint metal4
box 64.170um 5.745um 64.490um 6.065um
paint via3

# xsa
box 68.945um 9.315um 69.205um 9.635um
paint metal1
box 68.945um 9.345um 69.205um 9.605um
paint via1
box 68.935um 9.245um 69.215um 9.705um
paint metal2
box 68.935um 9.335um 69.215um 9.615um
paint via2
box 68.905um 9.115um 69.245um 9.835um
paint metal3
box 68.915um 9.315um 69.235um 9.635um
paint via3
box 68.905um 6.405um 69.245um 9.675um
paint metal4
box 68.915um 6.445um 69.235um 6.765um
paint via3
box 79.235um 12.475um 79.495um 12.795um
paint metal1
box 79.235um 12.505um 79.495um 12.765um
paint via1
box 79.225um 12.435um 79.505um 13.580um
paint metal2
box 74.060um 8.650um 74.380um 8.910um
paint metal1
box 74.090um 8.650um 74.350um 8.910um
paint via1
box 74.080um 8.550um 74.360um 9.010um
paint metal2
box 74.080um 8.640um 74.360um 8.920um
paint via2
box 74.050um 8.420um 74.390um 9.140um
paint metal3
box 74.060um 8.620um 74.380um 8.940um
paint via3
box 74.050um 7.105um 74.390um 8.980um
paint metal4
box 74.060um 7.145um 74.380um 7.465um
paint via3

# xsb
box 80.375um 9.315um 80.635um 9.635um
paint metal1
box 80.375um 9.345um 80.635um 9.605um
paint via1
box 80.365um 9.245um 80.645um 9.705um
paint metal2
box 80.365um 9.335um 80.645um 9.615um
paint via2
box 80.335um 9.115um 80.675um 9.835um
paint metal3
box 80.345um 9.315um 80.665um 9.635um
paint via3
box 80.335um 6.405um 80.675um 9.675um
paint metal4
box 80.345um 6.445um 80.665um 6.765um
paint via3
box 90.665um 12.475um 90.925um 12.795um
paint metal1
box 90.665um 12.505um 90.925um 12.765um
paint via1
box 90.655um 12.435um 90.935um 13.580um
paint metal2
box 85.490um 8.650um 85.810um 8.910um
paint metal1
box 85.520um 8.650um 85.780um 8.910um
paint via1
box 85.510um 8.550um 85.790um 9.010um
paint metal2
box 85.510um 8.640um 85.790um 8.920um
paint via2
box 85.480um 8.420um 85.820um 9.140um
paint metal3
box 85.490um 8.620um 85.810um 8.940um
paint via3
box 85.480um 7.105um 85.820um 8.980um
paint metal4
box 85.490um 7.145um 85.810um 7.465um
paint via3

# xdummy_1
box 0.865um 16.145um 1.125um 16.465um
paint metal1
box 0.865um 16.175um 1.125um 16.435um
paint via1
box 0.855um 15.180um 1.135um 16.505um
paint metal2
box 2.045um 16.145um 2.305um 16.465um
paint metal1
box 2.045um 16.175um 2.305um 16.435um
paint via1
box 2.035um 15.180um 2.315um 16.505um
paint metal2
box 1.425um 26.310um 1.745um 26.570um
paint metal1
box 1.455um 26.310um 1.715um 26.570um
paint via1
box 1.445um 15.180um 1.725um 26.640um
paint metal2

# xm1_1
box 4.635um 25.585um 4.895um 25.905um
paint metal1
box 4.635um 25.615um 4.895um 25.875um
paint via1
box 4.625um 25.545um 4.905um 33.255um
paint metal2
box 4.625um 32.915um 4.905um 33.195um
paint via2
box 5.815um 25.585um 6.075um 25.905um
paint metal1
box 5.815um 25.615um 6.075um 25.875um
paint via1
box 5.805um 25.545um 6.085um 32.555um
paint metal2
box 5.805um 32.215um 6.085um 32.495um
paint via2
box 5.195um 26.310um 5.515um 26.570um
paint metal1
box 5.225um 26.310um 5.485um 26.570um
paint via1
box 5.215um 26.240um 5.495um 30.455um
paint metal2
box 5.215um 30.115um 5.495um 30.395um
paint via2

# xm2_1
box 8.405um 25.585um 8.665um 25.905um
paint metal1
box 8.405um 25.615um 8.665um 25.875um
paint via1
box 8.395um 25.545um 8.675um 33.955um
paint metal2
box 8.395um 33.615um 8.675um 33.895um
paint via2
box 9.585um 25.585um 9.845um 25.905um
paint metal1
box 9.585um 25.615um 9.845um 25.875um
paint via1
box 9.575um 25.545um 9.855um 32.555um
paint metal2
box 9.575um 32.215um 9.855um 32.495um
paint via2
box 8.965um 26.310um 9.285um 26.570um
paint metal1
box 8.995um 26.310um 9.255um 26.570um
paint via1
box 8.985um 26.240um 9.265um 31.155um
paint metal2
box 8.985um 30.815um 9.265um 31.095um
paint via2

# xm2_2
box 12.175um 25.585um 12.435um 25.905um
paint metal1
box 12.175um 25.615um 12.435um 25.875um
paint via1
box 12.165um 25.545um 12.445um 33.955um
paint metal2
box 12.165um 33.615um 12.445um 33.895um
paint via2
box 13.355um 25.585um 13.615um 25.905um
paint metal1
box 13.355um 25.615um 13.615um 25.875um
paint via1
box 13.345um 25.545um 13.625um 32.555um
paint metal2
box 13.345um 32.215um 13.625um 32.495um
paint via2
box 12.735um 26.310um 13.055um 26.570um
paint metal1
box 12.765um 26.310um 13.025um 26.570um
paint via1
box 12.755um 26.240um 13.035um 31.155um
paint metal2
box 12.755um 30.815um 13.035um 31.095um
paint via2

# xm1_2
box 15.945um 25.585um 16.205um 25.905um
paint metal1
box 15.945um 25.615um 16.205um 25.875um
paint via1
box 15.935um 25.545um 16.215um 33.255um
paint metal2
box 15.935um 32.915um 16.215um 33.195um
paint via2
box 17.125um 25.585um 17.385um 25.905um
paint metal1
box 17.125um 25.615um 17.385um 25.875um
paint via1
box 17.115um 25.545um 17.395um 32.555um
paint metal2
box 17.115um 32.215um 17.395um 32.495um
paint via2
box 16.505um 26.310um 16.825um 26.570um
paint metal1
box 16.535um 26.310um 16.795um 26.570um
paint via1
box 16.525um 26.240um 16.805um 30.455um
paint metal2
box 16.525um 30.115um 16.805um 30.395um
paint via2

# xdummy_2
box 19.715um 16.145um 19.975um 16.465um
paint metal1
box 19.715um 16.175um 19.975um 16.435um
paint via1
box 19.705um 15.180um 19.985um 16.505um
paint metal2
box 20.895um 16.145um 21.155um 16.465um
paint metal1
box 20.895um 16.175um 21.155um 16.435um
paint via1
box 20.885um 15.180um 21.165um 16.505um
paint metal2
box 20.275um 26.310um 20.595um 26.570um
paint metal1
box 20.305um 26.310um 20.565um 26.570um
paint via1
box 20.295um 15.180um 20.575um 26.640um
paint metal2

# xca1_1
box 24.885um 22.055um 25.145um 22.375um
paint metal1
box 24.885um 22.085um 25.145um 22.345um
paint via1
box 24.875um 22.015um 25.155um 29.055um
paint metal2
box 24.875um 28.715um 25.155um 28.995um
paint via2
box 26.075um 22.055um 26.335um 22.375um
paint metal1
box 26.075um 22.085um 26.335um 22.345um
paint via1
box 26.065um 22.015um 26.345um 28.355um
paint metal2
box 26.065um 28.015um 26.345um 28.295um
paint via2
box 25.450um 22.780um 25.770um 23.040um
paint metal1
box 25.480um 22.780um 25.740um 23.040um
paint via1
box 25.470um 22.710um 25.750um 29.755um
paint metal2
box 25.470um 29.415um 25.750um 29.695um
paint via2

# xca1_2
box 28.665um 22.055um 28.925um 22.375um
paint metal1
box 28.665um 22.085um 28.925um 22.345um
paint via1
box 28.655um 22.015um 28.935um 29.055um
paint metal2
box 28.655um 28.715um 28.935um 28.995um
paint via2
box 29.855um 22.055um 30.115um 22.375um
paint metal1
box 29.855um 22.085um 30.115um 22.345um
paint via1
box 29.845um 22.015um 30.125um 28.355um
paint metal2
box 29.845um 28.015um 30.125um 28.295um
paint via2
box 29.230um 22.780um 29.550um 23.040um
paint metal1
box 29.260um 22.780um 29.520um 23.040um
paint via1
box 29.250um 22.710um 29.530um 29.755um
paint metal2
box 29.250um 29.415um 29.530um 29.695um
paint via2

# xca1_3
box 32.445um 22.055um 32.705um 22.375um
paint metal1
box 32.445um 22.085um 32.705um 22.345um
paint via1
box 32.435um 22.015um 32.715um 29.055um
paint metal2
box 32.435um 28.715um 32.715um 28.995um
paint via2
box 33.635um 22.055um 33.895um 22.375um
paint metal1
box 33.635um 22.085um 33.895um 22.345um
paint via1
box 33.625um 22.015um 33.905um 28.355um
paint metal2
box 33.625um 28.015um 33.905um 28.295um
paint via2
box 33.010um 22.780um 33.330um 23.040um
paint metal1
box 33.040um 22.780um 33.300um 23.040um
paint via1
box 33.030um 22.710um 33.310um 29.755um
paint metal2
box 33.030um 29.415um 33.310um 29.695um
paint via2

# xcb2_1
box 36.225um 22.055um 36.485um 22.375um
paint metal1
box 36.225um 22.085um 36.485um 22.345um
paint via1
box 36.215um 22.015um 36.495um 29.755um
paint metal2
box 36.215um 29.415um 36.495um 29.695um
paint via2
box 37.415um 22.055um 37.675um 22.375um
paint metal1
box 37.415um 22.085um 37.675um 22.345um
paint via1
box 37.405um 22.015um 37.685um 33.255um
paint metal2
box 37.405um 32.915um 37.685um 33.195um
paint via2
box 36.790um 22.780um 37.110um 23.040um
paint metal1
box 36.820um 22.780um 37.080um 23.040um
paint via1
box 36.810um 22.710um 37.090um 28.355um
paint metal2
box 36.810um 28.015um 37.090um 28.295um
paint via2

# xcb2_2
box 40.005um 22.055um 40.265um 22.375um
paint metal1
box 40.005um 22.085um 40.265um 22.345um
paint via1
box 39.995um 22.015um 40.275um 29.755um
paint metal2
box 39.995um 29.415um 40.275um 29.695um
paint via2
box 41.195um 22.055um 41.455um 22.375um
paint metal1
box 41.195um 22.085um 41.455um 22.345um
paint via1
box 41.185um 22.015um 41.465um 33.255um
paint metal2
box 41.185um 32.915um 41.465um 33.195um
paint via2
box 40.570um 22.780um 40.890um 23.040um
paint metal1
box 40.600um 22.780um 40.860um 23.040um
paint via1
box 40.590um 22.710um 40.870um 28.355um
paint metal2
box 40.590um 28.015um 40.870um 28.295um
paint via2

# xcb2_3
box 43.785um 22.055um 44.045um 22.375um
paint metal1
box 43.785um 22.085um 44.045um 22.345um
paint via1
box 43.775um 22.015um 44.055um 29.755um
paint metal2
box 43.775um 29.415um 44.055um 29.695um
paint via2
box 44.975um 22.055um 45.235um 22.375um
paint metal1
box 44.975um 22.085um 45.235um 22.345um
paint via1
box 44.965um 22.015um 45.245um 33.255um
paint metal2
box 44.965um 32.915um 45.245um 33.195um
paint via2
box 44.350um 22.780um 44.670um 23.040um
paint metal1
box 44.380um 22.780um 44.640um 23.040um
paint via1
box 44.370um 22.710um 44.650um 28.355um
paint metal2
box 44.370um 28.015um 44.650um 28.295um
paint via2

# xca2_1
box 47.565um 22.055um 47.825um 22.375um
paint metal1
box 47.565um 22.085um 47.825um 22.345um
paint via1
box 47.555um 22.015um 47.835um 29.755um
paint metal2
box 47.555um 29.415um 47.835um 29.695um
paint via2
box 48.755um 22.055um 49.015um 22.375um
paint metal1
box 48.755um 22.085um 49.015um 22.345um
paint via1
box 48.745um 22.015um 49.025um 31.155um
paint metal2
box 48.745um 30.815um 49.025um 31.095um
paint via2
box 48.130um 22.780um 48.450um 23.040um
paint metal1
box 48.160um 22.780um 48.420um 23.040um
paint via1
box 48.150um 22.710um 48.430um 28.355um
paint metal2
box 48.150um 28.015um 48.430um 28.295um
paint via2

# xca2_2
box 51.345um 22.055um 51.605um 22.375um
paint metal1
box 51.345um 22.085um 51.605um 22.345um
paint via1
box 51.335um 22.015um 51.615um 29.755um
paint metal2
box 51.335um 29.415um 51.615um 29.695um
paint via2
box 52.535um 22.055um 52.795um 22.375um
paint metal1
box 52.535um 22.085um 52.795um 22.345um
paint via1
box 52.525um 22.015um 52.805um 31.155um
paint metal2
box 52.525um 30.815um 52.805um 31.095um
paint via2
box 51.910um 22.780um 52.230um 23.040um
paint metal1
box 51.940um 22.780um 52.200um 23.040um
paint via1
box 51.930um 22.710um 52.210um 28.355um
paint metal2
box 51.930um 28.015um 52.210um 28.295um
paint via2

# xca2_3
box 55.125um 22.055um 55.385um 22.375um
paint metal1
box 55.125um 22.085um 55.385um 22.345um
paint via1
box 55.115um 22.015um 55.395um 29.755um
paint metal2
box 55.115um 29.415um 55.395um 29.695um
paint via2
box 56.315um 22.055um 56.575um 22.375um
paint metal1
box 56.315um 22.085um 56.575um 22.345um
paint via1
box 56.305um 22.015um 56.585um 31.155um
paint metal2
box 56.305um 30.815um 56.585um 31.095um
paint via2
box 55.690um 22.780um 56.010um 23.040um
paint metal1
box 55.720um 22.780um 55.980um 23.040um
paint via1
box 55.710um 22.710um 55.990um 28.355um
paint metal2
box 55.710um 28.015um 55.990um 28.295um
paint via2

# xcb1_1
box 58.905um 22.055um 59.165um 22.375um
paint metal1
box 58.905um 22.085um 59.165um 22.345um
paint via1
box 58.895um 22.015um 59.175um 29.055um
paint metal2
box 58.895um 28.715um 59.175um 28.995um
paint via2
box 60.095um 22.055um 60.355um 22.375um
paint metal1
box 60.095um 22.085um 60.355um 22.345um
paint via1
box 60.085um 22.015um 60.365um 30.455um
paint metal2
box 60.085um 30.115um 60.365um 30.395um
paint via2
box 59.470um 22.780um 59.790um 23.040um
paint metal1
box 59.500um 22.780um 59.760um 23.040um
paint via1
box 59.490um 22.710um 59.770um 28.355um
paint metal2
box 59.490um 28.015um 59.770um 28.295um
paint via2

# xcb1_2
box 62.685um 22.055um 62.945um 22.375um
paint metal1
box 62.685um 22.085um 62.945um 22.345um
paint via1
box 62.675um 22.015um 62.955um 29.055um
paint metal2
box 62.675um 28.715um 62.955um 28.995um
paint via2
box 63.875um 22.055um 64.135um 22.375um
paint metal1
box 63.875um 22.085um 64.135um 22.345um
paint via1
box 63.865um 22.015um 64.145um 30.455um
paint metal2
box 63.865um 30.115um 64.145um 30.395um
paint via2
box 63.250um 22.780um 63.570um 23.040um
paint metal1
box 63.280um 22.780um 63.540um 23.040um
paint via1
box 63.270um 22.710um 63.550um 28.355um
paint metal2
box 63.270um 28.015um 63.550um 28.295um
paint via2

# xcb1_3
box 66.465um 22.055um 66.725um 22.375um
paint metal1
box 66.465um 22.085um 66.725um 22.345um
paint via1
box 66.455um 22.015um 66.735um 29.055um
paint metal2
box 66.455um 28.715um 66.735um 28.995um
paint via2
box 67.655um 22.055um 67.915um 22.375um
paint metal1
box 67.655um 22.085um 67.915um 22.345um
paint via1
box 67.645um 22.015um 67.925um 30.455um
paint metal2
box 67.645um 30.115um 67.925um 30.395um
paint via2
box 67.030um 22.780um 67.350um 23.040um
paint metal1
box 67.060um 22.780um 67.320um 23.040um
paint via1
box 67.050um 22.710um 67.330um 28.355um
paint metal2
box 67.050um 28.015um 67.330um 28.295um
paint via2

# xdummy_3
box 0.865um 49.835um 1.125um 50.155um
paint metal1
box 0.865um 49.865um 1.125um 50.125um
paint via1
box 0.855um 49.795um 1.135um 51.120um
paint metal2
box 2.045um 49.835um 2.305um 50.155um
paint metal1
box 2.045um 49.865um 2.305um 50.125um
paint via1
box 2.035um 49.795um 2.315um 51.120um
paint metal2
box 1.425um 39.730um 1.745um 39.990um
paint metal1
box 1.455um 39.730um 1.715um 39.990um
paint via1
box 1.445um 39.660um 1.725um 51.120um
paint metal2

# xm2_3
box 4.635um 45.115um 4.895um 45.435um
paint metal1
box 4.635um 45.145um 4.895um 45.405um
paint via1
box 4.575um 45.045um 4.905um 45.505um
paint metal2
box 4.575um 45.135um 4.855um 45.415um
paint via2
box 4.545um 44.915um 4.885um 45.635um
paint metal3
box 4.555um 45.115um 4.875um 45.435um
paint via3
box 4.545um 33.555um 4.885um 45.475um
paint metal4
box 4.555um 33.595um 4.875um 33.915um
paint via3
box 5.815um 45.115um 6.075um 45.435um
paint metal1
box 5.815um 45.145um 6.075um 45.405um
paint via1
box 5.805um 45.045um 6.135um 45.505um
paint metal2
box 5.855um 45.135um 6.135um 45.415um
paint via2
box 5.825um 44.915um 6.165um 45.635um
paint metal3
box 5.835um 45.115um 6.155um 45.435um
paint via3
box 5.825um 32.155um 6.165um 45.475um
paint metal4
box 5.835um 32.195um 6.155um 32.515um
paint via3
box 5.195um 39.730um 5.515um 39.990um
paint metal1
box 5.225um 39.730um 5.485um 39.990um
paint via1
box 5.215um 39.630um 5.495um 40.090um
paint metal2
box 5.215um 39.720um 5.495um 40.000um
paint via2
box 5.185um 39.500um 5.525um 40.220um
paint metal3
box 5.195um 39.700um 5.515um 40.020um
paint via3
box 5.185um 30.755um 5.525um 40.060um
paint metal4
box 5.195um 30.795um 5.515um 31.115um
paint via3

# xm1_3
box 8.405um 45.115um 8.665um 45.435um
paint metal1
box 8.405um 45.145um 8.665um 45.405um
paint via1
box 8.345um 45.045um 8.675um 45.505um
paint metal2
box 8.345um 45.135um 8.625um 45.415um
paint via2
box 8.315um 44.915um 8.655um 45.635um
paint metal3
box 8.325um 45.115um 8.645um 45.435um
paint via3
box 8.315um 32.855um 8.655um 45.475um
paint metal4
box 8.325um 32.895um 8.645um 33.215um
paint via3
box 9.585um 45.115um 9.845um 45.435um
paint metal1
box 9.585um 45.145um 9.845um 45.405um
paint via1
box 9.575um 45.045um 9.905um 45.505um
paint metal2
box 9.625um 45.135um 9.905um 45.415um
paint via2
box 9.595um 44.915um 9.935um 45.635um
paint metal3
box 9.605um 45.115um 9.925um 45.435um
paint via3
box 9.595um 32.155um 9.935um 45.475um
paint metal4
box 9.605um 32.195um 9.925um 32.515um
paint via3
box 8.965um 39.730um 9.285um 39.990um
paint metal1
box 8.995um 39.730um 9.255um 39.990um
paint via1
box 8.985um 39.630um 9.265um 40.090um
paint metal2
box 8.985um 39.720um 9.265um 40.000um
paint via2
box 8.955um 39.500um 9.295um 40.220um
paint metal3
box 8.965um 39.700um 9.285um 40.020um
paint via3
box 8.955um 30.055um 9.295um 40.060um
paint metal4
box 8.965um 30.095um 9.285um 30.415um
paint via3

# xm1_4
box 12.175um 45.115um 12.435um 45.435um
paint metal1
box 12.175um 45.145um 12.435um 45.405um
paint via1
box 12.115um 45.045um 12.445um 45.505um
paint metal2
box 12.115um 45.135um 12.395um 45.415um
paint via2
box 12.085um 44.915um 12.425um 45.635um
paint metal3
box 12.095um 45.115um 12.415um 45.435um
paint via3
box 12.085um 32.855um 12.425um 45.475um
paint metal4
box 12.095um 32.895um 12.415um 33.215um
paint via3
box 13.355um 45.115um 13.615um 45.435um
paint metal1
box 13.355um 45.145um 13.615um 45.405um
paint via1
box 13.345um 45.045um 13.675um 45.505um
paint metal2
box 13.395um 45.135um 13.675um 45.415um
paint via2
box 13.365um 44.915um 13.705um 45.635um
paint metal3
box 13.375um 45.115um 13.695um 45.435um
paint via3
box 13.365um 32.155um 13.705um 45.475um
paint metal4
box 13.375um 32.195um 13.695um 32.515um
paint via3
box 12.735um 39.730um 13.055um 39.990um
paint metal1
box 12.765um 39.730um 13.025um 39.990um
paint via1
box 12.755um 39.630um 13.035um 40.090um
paint metal2
box 12.755um 39.720um 13.035um 40.000um
paint via2
box 12.725um 39.500um 13.065um 40.220um
paint metal3
box 12.735um 39.700um 13.055um 40.020um
paint via3
box 12.725um 30.055um 13.065um 40.060um
paint metal4
box 12.735um 30.095um 13.055um 30.415um
paint via3

# xm2_4
box 15.945um 45.115um 16.205um 45.435um
paint metal1
box 15.945um 45.145um 16.205um 45.405um
paint via1
box 15.885um 45.045um 16.215um 45.505um
paint metal2
box 15.885um 45.135um 16.165um 45.415um
paint via2
box 15.855um 44.915um 16.195um 45.635um
paint metal3
box 15.865um 45.115um 16.185um 45.435um
paint via3
box 15.855um 33.555um 16.195um 45.475um
paint metal4
box 15.865um 33.595um 16.185um 33.915um
paint via3
box 17.125um 45.115um 17.385um 45.435um
paint metal1
box 17.125um 45.145um 17.385um 45.405um
paint via1
box 17.115um 45.045um 17.445um 45.505um
paint metal2
box 17.165um 45.135um 17.445um 45.415um
paint via2
box 17.135um 44.915um 17.475um 45.635um
paint metal3
box 17.145um 45.115um 17.465um 45.435um
paint via3
box 17.135um 32.155um 17.475um 45.475um
paint metal4
box 17.145um 32.195um 17.465um 32.515um
paint via3
box 16.505um 39.730um 16.825um 39.990um
paint metal1
box 16.535um 39.730um 16.795um 39.990um
paint via1
box 16.525um 39.630um 16.805um 40.090um
paint metal2
box 16.525um 39.720um 16.805um 40.000um
paint via2
box 16.495um 39.500um 16.835um 40.220um
paint metal3
box 16.505um 39.700um 16.825um 40.020um
paint via3
box 16.495um 30.755um 16.835um 40.060um
paint metal4
box 16.505um 30.795um 16.825um 31.115um
paint via3

# xdummy_4
box 19.715um 49.835um 19.975um 50.155um
paint metal1
box 19.715um 49.865um 19.975um 50.125um
paint via1
box 19.705um 49.795um 19.985um 51.120um
paint metal2
box 20.895um 49.835um 21.155um 50.155um
paint metal1
box 20.895um 49.865um 21.155um 50.125um
paint via1
box 20.885um 49.795um 21.165um 51.120um
paint metal2
box 20.275um 39.730um 20.595um 39.990um
paint metal1
box 20.305um 39.730um 20.565um 39.990um
paint via1
box 20.295um 39.660um 20.575um 51.120um
paint metal2

# xmt_1
box 24.725um 35.765um 24.985um 36.085um
paint metal1
box 24.725um 35.795um 24.985um 36.055um
paint via1
box 24.715um 35.695um 24.995um 36.155um
paint metal2
box 24.715um 35.785um 24.995um 36.065um
paint via2
box 24.685um 35.565um 25.025um 36.285um
paint metal3
box 24.695um 35.765um 25.015um 36.085um
paint via3
box 24.685um 32.155um 25.025um 36.125um
paint metal4
box 24.695um 32.195um 25.015um 32.515um
paint via3
box 30.265um 50.015um 30.525um 50.335um
paint metal1
box 30.265um 50.045um 30.525um 50.305um
paint via1
box 30.255um 49.975um 30.535um 51.120um
paint metal2
box 27.465um 35.100um 27.785um 35.360um
paint metal1
box 27.495um 35.100um 27.755um 35.360um
paint via1
box 27.485um 35.000um 27.765um 35.460um
paint metal2
box 27.485um 35.090um 27.765um 35.370um
paint via2
box 27.455um 34.870um 27.795um 35.590um
paint metal3
box 27.465um 35.070um 27.785um 35.390um
paint via3
box 27.455um 33.555um 27.795um 35.430um
paint metal4
box 27.465um 33.595um 27.785um 33.915um
paint via3

# xmt_2
box 31.405um 35.765um 31.665um 36.085um
paint metal1
box 31.405um 35.795um 31.665um 36.055um
paint via1
box 31.395um 35.695um 31.675um 36.155um
paint metal2
box 31.395um 35.785um 31.675um 36.065um
paint via2
box 31.365um 35.565um 31.705um 36.285um
paint metal3
box 31.375um 35.765um 31.695um 36.085um
paint via3
box 31.365um 32.155um 31.705um 36.125um
paint metal4
box 31.375um 32.195um 31.695um 32.515um
paint via3
box 36.945um 50.015um 37.205um 50.335um
paint metal1
box 36.945um 50.045um 37.205um 50.305um
paint via1
box 36.935um 49.975um 37.215um 51.120um
paint metal2
box 34.145um 35.100um 34.465um 35.360um
paint metal1
box 34.175um 35.100um 34.435um 35.360um
paint via1
box 34.165um 35.000um 34.445um 35.460um
paint metal2
box 34.165um 35.090um 34.445um 35.370um
paint via2
box 34.135um 34.870um 34.475um 35.590um
paint metal3
box 34.145um 35.070um 34.465um 35.390um
paint via3
box 34.135um 33.555um 34.475um 35.430um
paint metal4
box 34.145um 33.595um 34.465um 33.915um
paint via3

# xmt_3
box 38.085um 35.765um 38.345um 36.085um
paint metal1
box 38.085um 35.795um 38.345um 36.055um
paint via1
box 38.075um 35.695um 38.355um 36.155um
paint metal2
box 38.075um 35.785um 38.355um 36.065um
paint via2
box 38.045um 35.565um 38.385um 36.285um
paint metal3
box 38.055um 35.765um 38.375um 36.085um
paint via3
box 38.045um 32.155um 38.385um 36.125um
paint metal4
box 38.055um 32.195um 38.375um 32.515um
paint via3
box 43.625um 50.015um 43.885um 50.335um
paint metal1
box 43.625um 50.045um 43.885um 50.305um
paint via1
box 43.615um 49.975um 43.895um 51.120um
paint metal2
box 40.825um 35.100um 41.145um 35.360um
paint metal1
box 40.855um 35.100um 41.115um 35.360um
paint via1
box 40.845um 35.000um 41.125um 35.460um
paint metal2
box 40.845um 35.090um 41.125um 35.370um
paint via2
box 40.815um 34.870um 41.155um 35.590um
paint metal3
box 40.825um 35.070um 41.145um 35.390um
paint via3
box 40.815um 33.555um 41.155um 35.430um
paint metal4
box 40.825um 33.595um 41.145um 33.915um
paint via3

# xmt_4
box 44.765um 35.765um 45.025um 36.085um
paint metal1
box 44.765um 35.795um 45.025um 36.055um
paint via1
box 44.755um 35.695um 45.035um 36.155um
paint metal2
box 44.755um 35.785um 45.035um 36.065um
paint via2
box 44.725um 35.565um 45.065um 36.285um
paint metal3
box 44.735um 35.765um 45.055um 36.085um
paint via3
box 44.725um 32.155um 45.065um 36.125um
paint metal4
box 44.735um 32.195um 45.055um 32.515um
paint via3
box 50.305um 50.015um 50.565um 50.335um
paint metal1
box 50.305um 50.045um 50.565um 50.305um
paint via1
box 50.295um 49.975um 50.575um 51.120um
paint metal2
box 47.505um 35.100um 47.825um 35.360um
paint metal1
box 47.535um 35.100um 47.795um 35.360um
paint via1
box 47.525um 35.000um 47.805um 35.460um
paint metal2
box 47.525um 35.090um 47.805um 35.370um
paint via2
box 47.495um 34.870um 47.835um 35.590um
paint metal3
box 47.505um 35.070um 47.825um 35.390um
paint via3
box 47.495um 33.555um 47.835um 35.430um
paint metal4
box 47.505um 33.595um 47.825um 33.915um
paint via3

# xmb2_1
box 53.975um 37.795um 54.235um 38.115um
paint metal1
box 53.975um 37.825um 54.235um 38.085um
paint via1
box 53.965um 37.725um 54.245um 38.185um
paint metal2
box 53.965um 37.815um 54.245um 38.095um
paint via2
box 53.935um 37.595um 54.275um 38.315um
paint metal3
box 53.945um 37.795um 54.265um 38.115um
paint via3
box 53.935um 32.855um 54.275um 38.155um
paint metal4
box 53.945um 32.895um 54.265um 33.215um
paint via3
box 59.515um 37.795um 59.775um 38.115um
paint metal1
box 59.515um 37.825um 59.775um 38.085um
paint via1
box 59.505um 37.725um 59.785um 38.185um
paint metal2
box 59.505um 37.815um 59.785um 38.095um
paint via2
box 59.475um 37.595um 59.815um 38.315um
paint metal3
box 59.485um 37.795um 59.805um 38.115um
paint via3
box 59.475um 31.455um 59.815um 38.155um
paint metal4
box 59.485um 31.495um 59.805um 31.815um
paint via3
box 56.715um 37.130um 57.035um 37.390um
paint metal1
box 56.745um 37.130um 57.005um 37.390um
paint via1
box 56.735um 37.030um 57.015um 37.490um
paint metal2
box 56.735um 37.120um 57.015um 37.400um
paint via2
box 56.705um 36.900um 57.045um 37.620um
paint metal3
box 56.715um 37.100um 57.035um 37.420um
paint via3
box 56.705um 33.555um 57.045um 37.460um
paint metal4
box 56.715um 33.595um 57.035um 33.915um
paint via3

# xmb2_2
box 60.655um 37.795um 60.915um 38.115um
paint metal1
box 60.655um 37.825um 60.915um 38.085um
paint via1
box 60.645um 37.725um 60.925um 38.185um
paint metal2
box 60.645um 37.815um 60.925um 38.095um
paint via2
box 60.615um 37.595um 60.955um 38.315um
paint metal3
box 60.625um 37.795um 60.945um 38.115um
paint via3
box 60.615um 32.855um 60.955um 38.155um
paint metal4
box 60.625um 32.895um 60.945um 33.215um
paint via3
box 66.195um 37.795um 66.455um 38.115um
paint metal1
box 66.195um 37.825um 66.455um 38.085um
paint via1
box 66.185um 37.725um 66.465um 38.185um
paint metal2
box 66.185um 37.815um 66.465um 38.095um
paint via2
box 66.155um 37.595um 66.495um 38.315um
paint metal3
box 66.165um 37.795um 66.485um 38.115um
paint via3
box 66.155um 31.455um 66.495um 38.155um
paint metal4
box 66.165um 31.495um 66.485um 31.815um
paint via3
box 63.395um 37.130um 63.715um 37.390um
paint metal1
box 63.425um 37.130um 63.685um 37.390um
paint via1
box 63.415um 37.030um 63.695um 37.490um
paint metal2
box 63.415um 37.120um 63.695um 37.400um
paint via2
box 63.385um 36.900um 63.725um 37.620um
paint metal3
box 63.395um 37.100um 63.715um 37.420um
paint via3
box 63.385um 33.555um 63.725um 37.460um
paint metal4
box 63.395um 33.595um 63.715um 33.915um
paint via3

# xmb2_3
box 67.335um 37.795um 67.595um 38.115um
paint metal1
box 67.335um 37.825um 67.595um 38.085um
paint via1
box 67.325um 37.725um 67.605um 38.185um
paint metal2
box 67.325um 37.815um 67.605um 38.095um
paint via2
box 67.295um 37.595um 67.635um 38.315um
paint metal3
box 67.305um 37.795um 67.625um 38.115um
paint via3
box 67.295um 32.855um 67.635um 38.155um
paint metal4
box 67.305um 32.895um 67.625um 33.215um
paint via3
box 72.875um 37.795um 73.135um 38.115um
paint metal1
box 72.875um 37.825um 73.135um 38.085um
paint via1
box 72.865um 37.725um 73.145um 38.185um
paint metal2
box 72.865um 37.815um 73.145um 38.095um
paint via2
box 72.835um 37.595um 73.175um 38.315um
paint metal3
box 72.845um 37.795um 73.165um 38.115um
paint via3
box 72.835um 31.455um 73.175um 38.155um
paint metal4
box 72.845um 31.495um 73.165um 31.815um
paint via3
box 70.075um 37.130um 70.395um 37.390um
paint metal1
box 70.105um 37.130um 70.365um 37.390um
paint via1
box 70.095um 37.030um 70.375um 37.490um
paint metal2
box 70.095um 37.120um 70.375um 37.400um
paint via2
box 70.065um 36.900um 70.405um 37.620um
paint metal3
box 70.075um 37.100um 70.395um 37.420um
paint via3
box 70.065um 33.555um 70.405um 37.460um
paint metal4
box 70.075um 33.595um 70.395um 33.915um
paint via3

# xmb2_4
box 74.015um 37.795um 74.275um 38.115um
paint metal1
box 74.015um 37.825um 74.275um 38.085um
paint via1
box 74.005um 37.725um 74.285um 38.185um
paint metal2
box 74.005um 37.815um 74.285um 38.095um
paint via2
box 73.975um 37.595um 74.315um 38.315um
paint metal3
box 73.985um 37.795um 74.305um 38.115um
paint via3
box 73.975um 32.855um 74.315um 38.155um
paint metal4
box 73.985um 32.895um 74.305um 33.215um
paint via3
box 79.555um 37.795um 79.815um 38.115um
paint metal1
box 79.555um 37.825um 79.815um 38.085um
paint via1
box 79.545um 37.725um 79.825um 38.185um
paint metal2
box 79.545um 37.815um 79.825um 38.095um
paint via2
box 79.515um 37.595um 79.855um 38.315um
paint metal3
box 79.525um 37.795um 79.845um 38.115um
paint via3
box 79.515um 31.455um 79.855um 38.155um
paint metal4
box 79.525um 31.495um 79.845um 31.815um
paint via3
box 76.755um 37.130um 77.075um 37.390um
paint metal1
box 76.785um 37.130um 77.045um 37.390um
paint via1
box 76.775um 37.030um 77.055um 37.490um
paint metal2
box 76.775um 37.120um 77.055um 37.400um
paint via2
box 76.745um 36.900um 77.085um 37.620um
paint metal3
box 76.755um 37.100um 77.075um 37.420um
paint via3
box 76.745um 33.555um 77.085um 37.460um
paint metal4
box 76.755um 33.595um 77.075um 33.915um
paint via3

# xmb2_5
box 80.695um 37.795um 80.955um 38.115um
paint metal1
box 80.695um 37.825um 80.955um 38.085um
paint via1
box 80.685um 37.725um 80.965um 38.185um
paint metal2
box 80.685um 37.815um 80.965um 38.095um
paint via2
box 80.655um 37.595um 80.995um 38.315um
paint metal3
box 80.665um 37.795um 80.985um 38.115um
paint via3
box 80.655um 32.855um 80.995um 38.155um
paint metal4
box 80.665um 32.895um 80.985um 33.215um
paint via3
box 86.235um 37.795um 86.495um 38.115um
paint metal1
box 86.235um 37.825um 86.495um 38.085um
paint via1
box 86.225um 37.725um 86.505um 38.185um
paint metal2
box 86.225um 37.815um 86.505um 38.095um
paint via2
box 86.195um 37.595um 86.535um 38.315um
paint metal3
box 86.205um 37.795um 86.525um 38.115um
paint via3
box 86.195um 31.455um 86.535um 38.155um
paint metal4
box 86.205um 31.495um 86.525um 31.815um
paint via3
box 83.435um 37.130um 83.755um 37.390um
paint metal1
box 83.465um 37.130um 83.725um 37.390um
paint via1
box 83.455um 37.030um 83.735um 37.490um
paint metal2
box 83.455um 37.120um 83.735um 37.400um
paint via2
box 83.425um 36.900um 83.765um 37.620um
paint metal3
box 83.435um 37.100um 83.755um 37.420um
paint via3
box 83.425um 33.555um 83.765um 37.460um
paint metal4
box 83.435um 33.595um 83.755um 33.915um
paint via3

# xm7
box 0.705um 54.375um 0.965um 54.695um
paint metal1
box 0.705um 54.405um 0.965um 54.665um
paint via1
box 0.695um 54.335um 0.975um 68.175um
paint metal2
box 0.695um 67.835um 0.975um 68.115um
paint via2
box 2.125um 54.375um 2.385um 54.695um
paint metal1
box 2.125um 54.405um 2.385um 54.665um
paint via1
box 2.115um 54.335um 2.395um 63.275um
paint metal2
box 2.115um 62.935um 2.395um 63.215um
paint via2
box 1.385um 55.100um 1.705um 55.360um
paint metal1
box 1.415um 55.100um 1.675um 55.360um
paint via1
box 1.405um 55.030um 1.685um 61.175um
paint metal2
box 1.405um 60.835um 1.685um 61.115um
paint via2

# xm8
box 3.265um 54.375um 3.525um 54.695um
paint metal1
box 3.265um 54.405um 3.525um 54.665um
paint via1
box 3.255um 54.335um 3.535um 67.475um
paint metal2
box 3.255um 67.135um 3.535um 67.415um
paint via2
box 4.685um 54.375um 4.945um 54.695um
paint metal1
box 4.685um 54.405um 4.945um 54.665um
paint via1
box 4.675um 54.335um 4.955um 61.875um
paint metal2
box 4.675um 61.535um 4.955um 61.815um
paint via2
box 3.945um 55.100um 4.265um 55.360um
paint metal1
box 3.975um 55.100um 4.235um 55.360um
paint via1
box 3.965um 55.030um 4.245um 61.175um
paint metal2
box 3.965um 60.835um 4.245um 61.115um
paint via2

# xna
box 8.355um 54.215um 8.615um 54.535um
paint metal1
box 8.355um 54.245um 8.615um 54.505um
paint via1
box 8.345um 54.175um 8.625um 66.075um
paint metal2
box 8.345um 65.735um 8.625um 66.015um
paint via2
box 9.775um 54.215um 10.035um 54.535um
paint metal1
box 9.775um 54.245um 10.035um 54.505um
paint via1
box 9.765um 54.175um 10.045um 62.575um
paint metal2
box 9.765um 62.235um 10.045um 62.515um
paint via2
box 9.035um 54.940um 9.355um 55.200um
paint metal1
box 9.065um 54.940um 9.325um 55.200um
paint via1
box 9.055um 54.870um 9.335um 61.175um
paint metal2
box 9.055um 60.835um 9.335um 61.115um
paint via2

# xnb
box 10.915um 54.215um 11.175um 54.535um
paint metal1
box 10.915um 54.245um 11.175um 54.505um
paint via1
box 10.905um 54.175um 11.185um 60.475um
paint metal2
box 10.905um 60.135um 11.185um 60.415um
paint via2
box 12.335um 54.215um 12.595um 54.535um
paint metal1
box 12.335um 54.245um 12.595um 54.505um
paint via1
box 12.325um 54.175um 12.605um 65.375um
paint metal2
box 12.325um 65.035um 12.605um 65.315um
paint via2
box 11.595um 54.940um 11.915um 55.200um
paint metal1
box 11.625um 54.940um 11.885um 55.200um
paint via1
box 11.615um 54.870um 11.895um 61.175um
paint metal2
box 11.615um 60.835um 11.895um 61.115um
paint via2

# xta1
box 16.005um 57.245um 16.265um 57.565um
paint metal1
box 16.005um 57.275um 16.265um 57.535um
paint via1
box 15.995um 57.205um 16.275um 63.975um
paint metal2
box 15.995um 63.635um 16.275um 63.915um
paint via2
box 21.545um 53.505um 21.805um 53.825um
paint metal1
box 21.545um 53.535um 21.805um 53.795um
paint via1
box 21.535um 52.720um 21.815um 53.865um
paint metal2
box 18.745um 57.970um 19.065um 58.230um
paint metal1
box 18.775um 57.970um 19.035um 58.230um
paint via1
box 18.765um 57.900um 19.045um 59.775um
paint metal2
box 18.765um 59.435um 19.045um 59.715um
paint via2

# xtb2
box 22.685um 57.245um 22.945um 57.565um
paint metal1
box 22.685um 57.275um 22.945um 57.535um
paint via1
box 22.675um 57.205um 22.955um 63.975um
paint metal2
box 22.675um 63.635um 22.955um 63.915um
paint via2
box 28.225um 53.505um 28.485um 53.825um
paint metal1
box 28.225um 53.535um 28.485um 53.795um
paint via1
box 28.215um 52.720um 28.495um 53.865um
paint metal2
box 25.425um 57.970um 25.745um 58.230um
paint metal1
box 25.455um 57.970um 25.715um 58.230um
paint via1
box 25.445um 57.900um 25.725um 59.775um
paint metal2
box 25.445um 59.435um 25.725um 59.715um
paint via2

# xta2
box 29.365um 57.245um 29.625um 57.565um
paint metal1
box 29.365um 57.275um 29.625um 57.535um
paint via1
box 29.355um 57.205um 29.635um 64.675um
paint metal2
box 29.355um 64.335um 29.635um 64.615um
paint via2
box 34.905um 53.505um 35.165um 53.825um
paint metal1
box 34.905um 53.535um 35.165um 53.795um
paint via1
box 34.895um 52.720um 35.175um 53.865um
paint metal2
box 32.105um 57.970um 32.425um 58.230um
paint metal1
box 32.135um 57.970um 32.395um 58.230um
paint via1
box 32.125um 57.900um 32.405um 59.775um
paint metal2
box 32.125um 59.435um 32.405um 59.715um
paint via2

# xtb1
box 36.045um 57.245um 36.305um 57.565um
paint metal1
box 36.045um 57.275um 36.305um 57.535um
paint via1
box 36.035um 57.205um 36.315um 63.275um
paint metal2
box 36.035um 62.935um 36.315um 63.215um
paint via2
box 41.585um 53.505um 41.845um 53.825um
paint metal1
box 41.585um 53.535um 41.845um 53.795um
paint via1
box 41.575um 52.720um 41.855um 53.865um
paint metal2
box 38.785um 57.970um 39.105um 58.230um
paint metal1
box 38.815um 57.970um 39.075um 58.230um
paint via1
box 38.805um 57.900um 39.085um 59.775um
paint metal2
box 38.805um 59.435um 39.085um 59.715um
paint via2

# xmb1_1
box 45.255um 56.745um 45.515um 57.065um
paint metal1
box 45.255um 56.775um 45.515um 57.035um
paint via1
box 45.245um 56.705um 45.525um 59.775um
paint metal2
box 45.245um 59.435um 45.525um 59.715um
paint via2
box 50.795um 53.505um 51.055um 53.825um
paint metal1
box 50.795um 53.535um 51.055um 53.795um
paint via1
box 50.785um 52.720um 51.065um 53.865um
paint metal2
box 47.995um 57.470um 48.315um 57.730um
paint metal1
box 48.025um 57.470um 48.285um 57.730um
paint via1
box 48.015um 57.400um 48.295um 59.775um
paint metal2
box 48.015um 59.435um 48.295um 59.715um
paint via2

# xmb1_2
box 51.935um 56.745um 52.195um 57.065um
paint metal1
box 51.935um 56.775um 52.195um 57.035um
paint via1
box 51.925um 56.705um 52.205um 59.775um
paint metal2
box 51.925um 59.435um 52.205um 59.715um
paint via2
box 57.475um 53.505um 57.735um 53.825um
paint metal1
box 57.475um 53.535um 57.735um 53.795um
paint via1
box 57.465um 52.720um 57.745um 53.865um
paint metal2
box 54.675um 57.470um 54.995um 57.730um
paint metal1
box 54.705um 57.470um 54.965um 57.730um
paint via1
box 54.695um 57.400um 54.975um 59.775um
paint metal2
box 54.695um 59.435um 54.975um 59.715um
paint via2

# xmnp
box 59.745um 55.145um 60.005um 55.465um
paint metal1
box 59.745um 55.175um 60.005um 55.435um
paint via1
box 59.735um 55.105um 60.015um 66.075um
paint metal2
box 59.735um 65.735um 60.015um 66.015um
paint via2
box 65.285um 53.505um 65.545um 53.825um
paint metal1
box 65.285um 53.535um 65.545um 53.795um
paint via1
box 65.275um 52.720um 65.555um 53.865um
paint metal2
box 62.485um 55.870um 62.805um 56.130um
paint metal1
box 62.515um 55.870um 62.775um 56.130um
paint via1
box 62.505um 55.800um 62.785um 59.775um
paint metal2
box 62.505um 59.435um 62.785um 59.715um
paint via2

# xms1
box 67.555um 53.295um 67.815um 53.615um
paint metal1
box 67.555um 53.325um 67.815um 53.585um
paint via1
box 67.545um 53.255um 67.825um 67.475um
paint metal2
box 67.545um 67.135um 67.825um 67.415um
paint via2
box 68.845um 53.295um 69.105um 53.615um
paint metal1
box 68.845um 53.325um 69.105um 53.585um
paint via1
box 68.835um 52.720um 69.115um 53.655um
paint metal2
box 68.170um 53.810um 68.490um 54.070um
paint metal1
box 68.200um 53.810um 68.460um 54.070um
paint via1
box 68.190um 53.740um 68.470um 60.475um
paint metal2
box 68.190um 60.135um 68.470um 60.415um
paint via2

# xms3
box 71.115um 54.665um 71.375um 54.985um
paint metal1
box 71.115um 54.695um 71.375um 54.955um
paint via1
box 71.105um 54.625um 71.385um 60.475um
paint metal2
box 71.105um 60.135um 71.385um 60.415um
paint via2
box 72.405um 53.505um 72.665um 53.825um
paint metal1
box 72.405um 53.535um 72.665um 53.795um
paint via1
box 72.395um 52.720um 72.675um 53.865um
paint metal2
box 71.730um 55.390um 72.050um 55.650um
paint metal1
box 71.760um 55.390um 72.020um 55.650um
paint via1
box 71.750um 55.320um 72.030um 59.775um
paint metal2
box 71.750um 59.435um 72.030um 59.715um
paint via2

# xmnc
box 76.075um 53.365um 76.335um 53.685um
paint metal1
box 76.075um 53.395um 76.335um 53.655um
paint via1
box 76.065um 53.325um 76.345um 61.175um
paint metal2
box 76.065um 60.835um 76.345um 61.115um
paint via2
box 92.365um 53.365um 92.625um 53.685um
paint metal1
box 92.365um 53.395um 92.625um 53.655um
paint via1
box 92.355um 52.720um 92.635um 53.725um
paint metal2
box 84.190um 53.950um 84.510um 54.210um
paint metal1
box 84.220um 53.950um 84.480um 54.210um
paint via1
box 84.210um 53.880um 84.490um 61.175um
paint metal2
box 84.210um 60.835um 84.490um 61.115um
paint via2

# xmp1_1
box 0.705um 74.235um 0.965um 74.555um
paint metal1
box 0.705um 74.265um 0.965um 74.525um
paint via1
box 0.695um 74.165um 0.975um 74.625um
paint metal2
box 0.695um 74.255um 0.975um 74.535um
paint via2
box 0.665um 74.035um 1.005um 74.755um
paint metal3
box 0.675um 74.235um 0.995um 74.555um
paint via3
box 0.665um 59.375um 1.005um 74.595um
paint metal4
box 0.675um 59.415um 0.995um 59.735um
paint via3
box 9.035um 79.835um 9.295um 80.155um
paint metal1
box 9.035um 79.865um 9.295um 80.125um
paint via1
box 9.025um 79.795um 9.305um 80.940um
paint metal2
box 4.840um 73.525um 5.160um 73.785um
paint metal1
box 4.870um 73.525um 5.130um 73.785um
paint via1
box 4.860um 73.425um 5.140um 73.885um
paint metal2
box 4.860um 73.515um 5.140um 73.795um
paint via2
box 4.830um 73.295um 5.170um 74.015um
paint metal3
box 4.840um 73.495um 5.160um 73.815um
paint via3
box 4.830um 67.075um 5.170um 73.855um
paint metal4
box 4.840um 67.115um 5.160um 67.435um
paint via3

# xmp2_1
box 10.175um 74.235um 10.435um 74.555um
paint metal1
box 10.175um 74.265um 10.435um 74.525um
paint via1
box 10.165um 74.165um 10.445um 74.625um
paint metal2
box 10.165um 74.255um 10.445um 74.535um
paint via2
box 10.135um 74.035um 10.475um 74.755um
paint metal3
box 10.145um 74.235um 10.465um 74.555um
paint via3
box 10.135um 67.075um 10.475um 74.595um
paint metal4
box 10.145um 67.115um 10.465um 67.435um
paint via3
box 18.505um 79.835um 18.765um 80.155um
paint metal1
box 18.505um 79.865um 18.765um 80.125um
paint via1
box 18.495um 79.795um 18.775um 80.940um
paint metal2
box 14.310um 73.525um 14.630um 73.785um
paint metal1
box 14.340um 73.525um 14.600um 73.785um
paint via1
box 14.330um 73.425um 14.610um 73.885um
paint metal2
box 14.330um 73.515um 14.610um 73.795um
paint via2
box 14.300um 73.295um 14.640um 74.015um
paint metal3
box 14.310um 73.495um 14.630um 73.815um
paint via3
box 14.300um 67.075um 14.640um 73.855um
paint metal4
box 14.310um 67.115um 14.630um 67.435um
paint via3

# xmp2_2
box 19.645um 74.235um 19.905um 74.555um
paint metal1
box 19.645um 74.265um 19.905um 74.525um
paint via1
box 19.635um 74.165um 19.915um 74.625um
paint metal2
box 19.635um 74.255um 19.915um 74.535um
paint via2
box 19.605um 74.035um 19.945um 74.755um
paint metal3
box 19.615um 74.235um 19.935um 74.555um
paint via3
box 19.605um 67.075um 19.945um 74.595um
paint metal4
box 19.615um 67.115um 19.935um 67.435um
paint via3
box 27.975um 79.835um 28.235um 80.155um
paint metal1
box 27.975um 79.865um 28.235um 80.125um
paint via1
box 27.965um 79.795um 28.245um 80.940um
paint metal2
box 23.780um 73.525um 24.100um 73.785um
paint metal1
box 23.810um 73.525um 24.070um 73.785um
paint via1
box 23.800um 73.425um 24.080um 73.885um
paint metal2
box 23.800um 73.515um 24.080um 73.795um
paint via2
box 23.770um 73.295um 24.110um 74.015um
paint metal3
box 23.780um 73.495um 24.100um 73.815um
paint via3
box 23.770um 67.075um 24.110um 73.855um
paint metal4
box 23.780um 67.115um 24.100um 67.435um
paint via3

# xmp1_2
box 29.115um 74.235um 29.375um 74.555um
paint metal1
box 29.115um 74.265um 29.375um 74.525um
paint via1
box 29.105um 74.165um 29.385um 74.625um
paint metal2
box 29.105um 74.255um 29.385um 74.535um
paint via2
box 29.075um 74.035um 29.415um 74.755um
paint metal3
box 29.085um 74.235um 29.405um 74.555um
paint via3
box 29.075um 59.375um 29.415um 74.595um
paint metal4
box 29.085um 59.415um 29.405um 59.735um
paint via3
box 37.445um 79.835um 37.705um 80.155um
paint metal1
box 37.445um 79.865um 37.705um 80.125um
paint via1
box 37.435um 79.795um 37.715um 80.940um
paint metal2
box 33.250um 73.525um 33.570um 73.785um
paint metal1
box 33.280um 73.525um 33.540um 73.785um
paint via1
box 33.270um 73.425um 33.550um 73.885um
paint metal2
box 33.270um 73.515um 33.550um 73.795um
paint via2
box 33.240um 73.295um 33.580um 74.015um
paint metal3
box 33.250um 73.495um 33.570um 73.815um
paint via3
box 33.240um 67.075um 33.580um 73.855um
paint metal4
box 33.250um 67.115um 33.570um 67.435um
paint via3

# xms2
box 41.115um 80.045um 41.375um 80.365um
paint metal1
box 41.115um 80.075um 41.375um 80.335um
paint via1
box 41.105um 79.975um 41.385um 80.435um
paint metal2
box 41.105um 80.065um 41.385um 80.345um
paint via2
box 41.075um 79.845um 41.415um 80.565um
paint metal3
box 41.085um 80.045um 41.405um 80.365um
paint via3
box 41.075um 60.075um 41.415um 80.405um
paint metal4
box 41.085um 60.115um 41.405um 60.435um
paint via3
box 61.405um 80.045um 61.665um 80.365um
paint metal1
box 61.405um 80.075um 61.665um 80.335um
paint via1
box 61.395um 80.005um 61.675um 80.940um
paint metal2
box 51.230um 79.545um 51.550um 79.805um
paint metal1
box 51.260um 79.545um 51.520um 79.805um
paint via1
box 51.250um 79.445um 51.530um 79.905um
paint metal2
box 51.250um 79.535um 51.530um 79.815um
paint via2
box 51.220um 79.315um 51.560um 80.035um
paint metal3
box 51.230um 79.515um 51.550um 79.835um
paint via3
box 51.220um 66.375um 51.560um 79.875um
paint metal4
box 51.230um 66.415um 51.550um 66.735um
paint via3

# xla_1
box 65.075um 70.035um 65.335um 70.355um
paint metal1
box 65.075um 70.065um 65.335um 70.325um
paint via1
box 65.065um 69.965um 65.345um 70.425um
paint metal2
box 65.065um 70.055um 65.345um 70.335um
paint via2
box 65.035um 69.835um 65.375um 70.555um
paint metal3
box 65.045um 70.035um 65.365um 70.355um
paint via3
box 65.035um 67.775um 65.375um 70.395um
paint metal4
box 65.045um 67.815um 65.365um 68.135um
paint via3
box 73.405um 79.835um 73.665um 80.155um
paint metal1
box 73.405um 79.865um 73.665um 80.125um
paint via1
box 73.395um 79.795um 73.675um 80.940um
paint metal2
box 69.210um 69.325um 69.530um 69.585um
paint metal1
box 69.240um 69.325um 69.500um 69.585um
paint via1
box 69.230um 69.225um 69.510um 69.685um
paint metal2
box 69.230um 69.315um 69.510um 69.595um
paint via2
box 69.200um 69.095um 69.540um 69.815um
paint metal3
box 69.210um 69.295um 69.530um 69.615um
paint via3
box 69.200um 67.075um 69.540um 69.655um
paint metal4
box 69.210um 67.115um 69.530um 67.435um
paint via3

# xlb_1
box 74.545um 70.035um 74.805um 70.355um
paint metal1
box 74.545um 70.065um 74.805um 70.325um
paint via1
box 74.535um 69.965um 74.815um 70.425um
paint metal2
box 74.535um 70.055um 74.815um 70.335um
paint via2
box 74.505um 69.835um 74.845um 70.555um
paint metal3
box 74.515um 70.035um 74.835um 70.355um
paint via3
box 74.505um 66.375um 74.845um 70.395um
paint metal4
box 74.515um 66.415um 74.835um 66.735um
paint via3
box 82.875um 79.835um 83.135um 80.155um
paint metal1
box 82.875um 79.865um 83.135um 80.125um
paint via1
box 82.865um 79.795um 83.145um 80.940um
paint metal2
box 78.680um 69.325um 79.000um 69.585um
paint metal1
box 78.710um 69.325um 78.970um 69.585um
paint via1
box 78.700um 69.225um 78.980um 69.685um
paint metal2
box 78.700um 69.315um 78.980um 69.595um
paint via2
box 78.670um 69.095um 79.010um 69.815um
paint metal3
box 78.680um 69.295um 79.000um 69.615um
paint via3
box 78.670um 67.075um 79.010um 69.655um
paint metal4
box 78.680um 67.115um 79.000um 67.435um
paint via3

# xlb_2
box 84.015um 70.035um 84.275um 70.355um
paint metal1
box 84.015um 70.065um 84.275um 70.325um
paint via1
box 84.005um 69.965um 84.285um 70.425um
paint metal2
box 84.005um 70.055um 84.285um 70.335um
paint via2
box 83.975um 69.835um 84.315um 70.555um
paint metal3
box 83.985um 70.035um 84.305um 70.355um
paint via3
box 83.975um 66.375um 84.315um 70.395um
paint metal4
box 83.985um 66.415um 84.305um 66.735um
paint via3
box 92.345um 79.835um 92.605um 80.155um
paint metal1
box 92.345um 79.865um 92.605um 80.125um
paint via1
box 92.335um 79.795um 92.615um 80.940um
paint metal2
box 88.150um 69.325um 88.470um 69.585um
paint metal1
box 88.180um 69.325um 88.440um 69.585um
paint via1
box 88.170um 69.225um 88.450um 69.685um
paint metal2
box 88.170um 69.315um 88.450um 69.595um
paint via2
box 88.140um 69.095um 88.480um 69.815um
paint metal3
box 88.150um 69.295um 88.470um 69.615um
paint via3
box 88.140um 67.075um 88.480um 69.655um
paint metal4
box 88.150um 67.115um 88.470um 67.435um
paint via3

# xla_2
box 93.485um 70.035um 93.745um 70.355um
paint metal1
box 93.485um 70.065um 93.745um 70.325um
paint via1
box 93.475um 69.965um 93.755um 70.425um
paint metal2
box 93.475um 70.055um 93.755um 70.335um
paint via2
box 93.445um 69.835um 93.785um 70.555um
paint metal3
box 93.455um 70.035um 93.775um 70.355um
paint via3
box 93.445um 67.775um 93.785um 70.395um
paint metal4
box 93.455um 67.815um 93.775um 68.135um
paint via3
box 101.815um 79.835um 102.075um 80.155um
paint metal1
box 101.815um 79.865um 102.075um 80.125um
paint via1
box 101.805um 79.795um 102.085um 80.940um
paint metal2
box 97.620um 69.325um 97.940um 69.585um
paint metal1
box 97.650um 69.325um 97.910um 69.585um
paint via1
box 97.640um 69.225um 97.920um 69.685um
paint metal2
box 97.640um 69.315um 97.920um 69.595um
paint via2
box 97.610um 69.095um 97.950um 69.815um
paint metal3
box 97.620um 69.295um 97.940um 69.615um
paint via3
box 97.610um 67.075um 97.950um 69.655um
paint metal4
box 97.620um 67.115um 97.940um 67.435um
paint via3

# xm3_1
box 0.705um 106.695um 0.965um 107.015um
paint metal1
box 0.705um 106.725um 0.965um 106.985um
paint via1
box 0.695um 106.655um 0.975um 109.975um
paint metal2
box 0.695um 109.635um 0.975um 109.915um
paint via2
box 9.035um 83.325um 9.295um 83.645um
paint metal1
box 9.035um 83.355um 9.295um 83.615um
paint via1
box 9.025um 82.540um 9.305um 83.685um
paint metal2
box 4.840um 107.465um 5.160um 107.725um
paint metal1
box 4.870um 107.465um 5.130um 107.725um
paint via1
box 4.860um 107.395um 5.140um 109.275um
paint metal2
box 4.860um 108.935um 5.140um 109.215um
paint via2

# xm4_1
box 10.175um 106.695um 10.435um 107.015um
paint metal1
box 10.175um 106.725um 10.435um 106.985um
paint via1
box 10.165um 106.655um 10.445um 110.675um
paint metal2
box 10.165um 110.335um 10.445um 110.615um
paint via2
box 18.505um 83.325um 18.765um 83.645um
paint metal1
box 18.505um 83.355um 18.765um 83.615um
paint via1
box 18.495um 82.540um 18.775um 83.685um
paint metal2
box 14.310um 107.465um 14.630um 107.725um
paint metal1
box 14.340um 107.465um 14.600um 107.725um
paint via1
box 14.330um 107.395um 14.610um 109.275um
paint metal2
box 14.330um 108.935um 14.610um 109.215um
paint via2

# xm4_2
box 19.645um 106.695um 19.905um 107.015um
paint metal1
box 19.645um 106.725um 19.905um 106.985um
paint via1
box 19.635um 106.655um 19.915um 110.675um
paint metal2
box 19.635um 110.335um 19.915um 110.615um
paint via2
box 27.975um 83.325um 28.235um 83.645um
paint metal1
box 27.975um 83.355um 28.235um 83.615um
paint via1
box 27.965um 82.540um 28.245um 83.685um
paint metal2
box 23.780um 107.465um 24.100um 107.725um
paint metal1
box 23.810um 107.465um 24.070um 107.725um
paint via1
box 23.800um 107.395um 24.080um 109.275um
paint metal2
box 23.800um 108.935um 24.080um 109.215um
paint via2

# xm3_2
box 29.115um 106.695um 29.375um 107.015um
paint metal1
box 29.115um 106.725um 29.375um 106.985um
paint via1
box 29.105um 106.655um 29.385um 109.975um
paint metal2
box 29.105um 109.635um 29.385um 109.915um
paint via2
box 37.445um 83.325um 37.705um 83.645um
paint metal1
box 37.445um 83.355um 37.705um 83.615um
paint via1
box 37.435um 82.540um 37.715um 83.685um
paint metal2
box 33.250um 107.465um 33.570um 107.725um
paint metal1
box 33.280um 107.465um 33.540um 107.725um
paint via1
box 33.270um 107.395um 33.550um 109.275um
paint metal2
box 33.270um 108.935um 33.550um 109.215um
paint via2

# xm3_3
box 38.585um 106.695um 38.845um 107.015um
paint metal1
box 38.585um 106.725um 38.845um 106.985um
paint via1
box 38.575um 106.655um 38.855um 109.975um
paint metal2
box 38.575um 109.635um 38.855um 109.915um
paint via2
box 46.915um 83.325um 47.175um 83.645um
paint metal1
box 46.915um 83.355um 47.175um 83.615um
paint via1
box 46.905um 82.540um 47.185um 83.685um
paint metal2
box 42.720um 107.465um 43.040um 107.725um
paint metal1
box 42.750um 107.465um 43.010um 107.725um
paint via1
box 42.740um 107.395um 43.020um 109.275um
paint metal2
box 42.740um 108.935um 43.020um 109.215um
paint via2

# xm4_3
box 48.055um 106.695um 48.315um 107.015um
paint metal1
box 48.055um 106.725um 48.315um 106.985um
paint via1
box 48.045um 106.655um 48.325um 110.675um
paint metal2
box 48.045um 110.335um 48.325um 110.615um
paint via2
box 56.385um 83.325um 56.645um 83.645um
paint metal1
box 56.385um 83.355um 56.645um 83.615um
paint via1
box 56.375um 82.540um 56.655um 83.685um
paint metal2
box 52.190um 107.465um 52.510um 107.725um
paint metal1
box 52.220um 107.465um 52.480um 107.725um
paint via1
box 52.210um 107.395um 52.490um 109.275um
paint metal2
box 52.210um 108.935um 52.490um 109.215um
paint via2

# xm5_1
box 0.705um 122.560um 0.965um 122.880um
paint metal1
box 0.705um 122.590um 0.965um 122.850um
paint via1
box 0.695um 122.490um 0.975um 122.950um
paint metal2
box 0.695um 122.580um 0.975um 122.860um
paint via2
box 0.665um 122.360um 1.005um 123.080um
paint metal3
box 0.675um 122.560um 0.995um 122.880um
paint via3
box 0.665um 115.175um 1.005um 122.920um
paint metal4
box 0.675um 115.215um 0.995um 115.535um
paint via3
box 2.495um 122.560um 2.755um 122.880um
paint metal1
box 2.495um 122.590um 2.755um 122.850um
paint via1
box 2.485um 122.490um 2.765um 122.950um
paint metal2
box 2.485um 122.580um 2.765um 122.860um
paint via2
box 2.455um 122.360um 2.795um 123.080um
paint metal3
box 2.465um 122.560um 2.785um 122.880um
paint via3
box 2.455um 109.575um 2.795um 122.920um
paint metal4
box 2.465um 109.615um 2.785um 109.935um
paint via3
box 1.570um 121.850um 1.890um 122.110um
paint metal1
box 1.600um 121.850um 1.860um 122.110um
paint via1
box 1.590um 121.750um 1.870um 122.210um
paint metal2
box 1.590um 121.840um 1.870um 122.120um
paint via2
box 1.560um 121.620um 1.900um 122.340um
paint metal3
box 1.570um 121.820um 1.890um 122.140um
paint via3
box 1.560um 113.775um 1.900um 122.180um
paint metal4
box 1.570um 113.815um 1.890um 114.135um
paint via3

# xm6_1
box 3.635um 122.560um 3.895um 122.880um
paint metal1
box 3.635um 122.590um 3.895um 122.850um
paint via1
box 3.625um 122.490um 3.905um 122.950um
paint metal2
box 3.625um 122.580um 3.905um 122.860um
paint via2
box 3.595um 122.360um 3.935um 123.080um
paint metal3
box 3.605um 122.560um 3.925um 122.880um
paint via3
box 3.595um 114.475um 3.935um 122.920um
paint metal4
box 3.605um 114.515um 3.925um 114.835um
paint via3
box 5.425um 122.560um 5.685um 122.880um
paint metal1
box 5.425um 122.590um 5.685um 122.850um
paint via1
box 5.415um 122.490um 5.695um 122.950um
paint metal2
box 5.415um 122.580um 5.695um 122.860um
paint via2
box 5.385um 122.360um 5.725um 123.080um
paint metal3
box 5.395um 122.560um 5.715um 122.880um
paint via3
box 5.385um 110.275um 5.725um 122.920um
paint metal4
box 5.395um 110.315um 5.715um 110.635um
paint via3
box 4.500um 121.850um 4.820um 122.110um
paint metal1
box 4.530um 121.850um 4.790um 122.110um
paint via1
box 4.520um 121.750um 4.800um 122.210um
paint metal2
box 4.520um 121.840um 4.800um 122.120um
paint via2
box 4.490um 121.620um 4.830um 122.340um
paint metal3
box 4.500um 121.820um 4.820um 122.140um
paint via3
box 4.490um 113.775um 4.830um 122.180um
paint metal4
box 4.500um 113.815um 4.820um 114.135um
paint via3

# xm6_2
box 6.565um 122.560um 6.825um 122.880um
paint metal1
box 6.565um 122.590um 6.825um 122.850um
paint via1
box 6.555um 122.490um 6.835um 122.950um
paint metal2
box 6.555um 122.580um 6.835um 122.860um
paint via2
box 6.525um 122.360um 6.865um 123.080um
paint metal3
box 6.535um 122.560um 6.855um 122.880um
paint via3
box 6.525um 114.475um 6.865um 122.920um
paint metal4
box 6.535um 114.515um 6.855um 114.835um
paint via3
box 8.355um 122.560um 8.615um 122.880um
paint metal1
box 8.355um 122.590um 8.615um 122.850um
paint via1
box 8.345um 122.490um 8.625um 122.950um
paint metal2
box 8.345um 122.580um 8.625um 122.860um
paint via2
box 8.315um 122.360um 8.655um 123.080um
paint metal3
box 8.325um 122.560um 8.645um 122.880um
paint via3
box 8.315um 110.275um 8.655um 122.920um
paint metal4
box 8.325um 110.315um 8.645um 110.635um
paint via3
box 7.430um 121.850um 7.750um 122.110um
paint metal1
box 7.460um 121.850um 7.720um 122.110um
paint via1
box 7.450um 121.750um 7.730um 122.210um
paint metal2
box 7.450um 121.840um 7.730um 122.120um
paint via2
box 7.420um 121.620um 7.760um 122.340um
paint metal3
box 7.430um 121.820um 7.750um 122.140um
paint via3
box 7.420um 113.775um 7.760um 122.180um
paint metal4
box 7.430um 113.815um 7.750um 114.135um
paint via3

# xm5_2
box 9.495um 122.560um 9.755um 122.880um
paint metal1
box 9.495um 122.590um 9.755um 122.850um
paint via1
box 9.485um 122.490um 9.765um 122.950um
paint metal2
box 9.485um 122.580um 9.765um 122.860um
paint via2
box 9.455um 122.360um 9.795um 123.080um
paint metal3
box 9.465um 122.560um 9.785um 122.880um
paint via3
box 9.455um 115.175um 9.795um 122.920um
paint metal4
box 9.465um 115.215um 9.785um 115.535um
paint via3
box 11.285um 122.560um 11.545um 122.880um
paint metal1
box 11.285um 122.590um 11.545um 122.850um
paint via1
box 11.275um 122.490um 11.555um 122.950um
paint metal2
box 11.275um 122.580um 11.555um 122.860um
paint via2
box 11.245um 122.360um 11.585um 123.080um
paint metal3
box 11.255um 122.560um 11.575um 122.880um
paint via3
box 11.245um 109.575um 11.585um 122.920um
paint metal4
box 11.255um 109.615um 11.575um 109.935um
paint via3
box 10.360um 121.850um 10.680um 122.110um
paint metal1
box 10.390um 121.850um 10.650um 122.110um
paint via1
box 10.380um 121.750um 10.660um 122.210um
paint metal2
box 10.380um 121.840um 10.660um 122.120um
paint via2
box 10.350um 121.620um 10.690um 122.340um
paint metal3
box 10.360um 121.820um 10.680um 122.140um
paint via3
box 10.350um 113.775um 10.690um 122.180um
paint metal4
box 10.360um 113.815um 10.680um 114.135um
paint via3

# xm5_3
box 12.425um 122.560um 12.685um 122.880um
paint metal1
box 12.425um 122.590um 12.685um 122.850um
paint via1
box 12.415um 122.490um 12.695um 122.950um
paint metal2
box 12.415um 122.580um 12.695um 122.860um
paint via2
box 12.385um 122.360um 12.725um 123.080um
paint metal3
box 12.395um 122.560um 12.715um 122.880um
paint via3
box 12.385um 115.175um 12.725um 122.920um
paint metal4
box 12.395um 115.215um 12.715um 115.535um
paint via3
box 14.215um 122.560um 14.475um 122.880um
paint metal1
box 14.215um 122.590um 14.475um 122.850um
paint via1
box 14.205um 122.490um 14.485um 122.950um
paint metal2
box 14.205um 122.580um 14.485um 122.860um
paint via2
box 14.175um 122.360um 14.515um 123.080um
paint metal3
box 14.185um 122.560um 14.505um 122.880um
paint via3
box 14.175um 109.575um 14.515um 122.920um
paint metal4
box 14.185um 109.615um 14.505um 109.935um
paint via3
box 13.290um 121.850um 13.610um 122.110um
paint metal1
box 13.320um 121.850um 13.580um 122.110um
paint via1
box 13.310um 121.750um 13.590um 122.210um
paint metal2
box 13.310um 121.840um 13.590um 122.120um
paint via2
box 13.280um 121.620um 13.620um 122.340um
paint metal3
box 13.290um 121.820um 13.610um 122.140um
paint via3
box 13.280um 113.775um 13.620um 122.180um
paint metal4
box 13.290um 113.815um 13.610um 114.135um
paint via3

# xm6_3
box 15.355um 122.560um 15.615um 122.880um
paint metal1
box 15.355um 122.590um 15.615um 122.850um
paint via1
box 15.345um 122.490um 15.625um 122.950um
paint metal2
box 15.345um 122.580um 15.625um 122.860um
paint via2
box 15.315um 122.360um 15.655um 123.080um
paint metal3
box 15.325um 122.560um 15.645um 122.880um
paint via3
box 15.315um 114.475um 15.655um 122.920um
paint metal4
box 15.325um 114.515um 15.645um 114.835um
paint via3
box 17.145um 122.560um 17.405um 122.880um
paint metal1
box 17.145um 122.590um 17.405um 122.850um
paint via1
box 17.135um 122.490um 17.415um 122.950um
paint metal2
box 17.135um 122.580um 17.415um 122.860um
paint via2
box 17.105um 122.360um 17.445um 123.080um
paint metal3
box 17.115um 122.560um 17.435um 122.880um
paint via3
box 17.105um 110.275um 17.445um 122.920um
paint metal4
box 17.115um 110.315um 17.435um 110.635um
paint via3
box 16.220um 121.850um 16.540um 122.110um
paint metal1
box 16.250um 121.850um 16.510um 122.110um
paint via1
box 16.240um 121.750um 16.520um 122.210um
paint metal2
box 16.240um 121.840um 16.520um 122.120um
paint via2
box 16.210um 121.620um 16.550um 122.340um
paint metal3
box 16.220um 121.820um 16.540um 122.140um
paint via3
box 16.210um 113.775um 16.550um 122.180um
paint metal4
box 16.220um 113.815um 16.540um 114.135um
paint via3

# xm6_4
box 18.285um 122.560um 18.545um 122.880um
paint metal1
box 18.285um 122.590um 18.545um 122.850um
paint via1
box 18.275um 122.490um 18.555um 122.950um
paint metal2
box 18.275um 122.580um 18.555um 122.860um
paint via2
box 18.245um 122.360um 18.585um 123.080um
paint metal3
box 18.255um 122.560um 18.575um 122.880um
paint via3
box 18.245um 114.475um 18.585um 122.920um
paint metal4
box 18.255um 114.515um 18.575um 114.835um
paint via3
box 20.075um 122.560um 20.335um 122.880um
paint metal1
box 20.075um 122.590um 20.335um 122.850um
paint via1
box 20.065um 122.490um 20.345um 122.950um
paint metal2
box 20.065um 122.580um 20.345um 122.860um
paint via2
box 20.035um 122.360um 20.375um 123.080um
paint metal3
box 20.045um 122.560um 20.365um 122.880um
paint via3
box 20.035um 110.275um 20.375um 122.920um
paint metal4
box 20.045um 110.315um 20.365um 110.635um
paint via3
box 19.150um 121.850um 19.470um 122.110um
paint metal1
box 19.180um 121.850um 19.440um 122.110um
paint via1
box 19.170um 121.750um 19.450um 122.210um
paint metal2
box 19.170um 121.840um 19.450um 122.120um
paint via2
box 19.140um 121.620um 19.480um 122.340um
paint metal3
box 19.150um 121.820um 19.470um 122.140um
paint via3
box 19.140um 113.775um 19.480um 122.180um
paint metal4
box 19.150um 113.815um 19.470um 114.135um
paint via3

# xm5_4
box 21.215um 122.560um 21.475um 122.880um
paint metal1
box 21.215um 122.590um 21.475um 122.850um
paint via1
box 21.205um 122.490um 21.485um 122.950um
paint metal2
box 21.205um 122.580um 21.485um 122.860um
paint via2
box 21.175um 122.360um 21.515um 123.080um
paint metal3
box 21.185um 122.560um 21.505um 122.880um
paint via3
box 21.175um 115.175um 21.515um 122.920um
paint metal4
box 21.185um 115.215um 21.505um 115.535um
paint via3
box 23.005um 122.560um 23.265um 122.880um
paint metal1
box 23.005um 122.590um 23.265um 122.850um
paint via1
box 22.995um 122.490um 23.275um 122.950um
paint metal2
box 22.995um 122.580um 23.275um 122.860um
paint via2
box 22.965um 122.360um 23.305um 123.080um
paint metal3
box 22.975um 122.560um 23.295um 122.880um
paint via3
box 22.965um 109.575um 23.305um 122.920um
paint metal4
box 22.975um 109.615um 23.295um 109.935um
paint via3
box 22.080um 121.850um 22.400um 122.110um
paint metal1
box 22.110um 121.850um 22.370um 122.110um
paint via1
box 22.100um 121.750um 22.380um 122.210um
paint metal2
box 22.100um 121.840um 22.380um 122.120um
paint via2
box 22.070um 121.620um 22.410um 122.340um
paint metal3
box 22.080um 121.820um 22.400um 122.140um
paint via3
box 22.070um 113.775um 22.410um 122.180um
paint metal4
box 22.080um 113.815um 22.400um 114.135um
paint via3

# xm5_5
box 24.145um 122.560um 24.405um 122.880um
paint metal1
box 24.145um 122.590um 24.405um 122.850um
paint via1
box 24.135um 122.490um 24.415um 122.950um
paint metal2
box 24.135um 122.580um 24.415um 122.860um
paint via2
box 24.105um 122.360um 24.445um 123.080um
paint metal3
box 24.115um 122.560um 24.435um 122.880um
paint via3
box 24.105um 115.175um 24.445um 122.920um
paint metal4
box 24.115um 115.215um 24.435um 115.535um
paint via3
box 25.935um 122.560um 26.195um 122.880um
paint metal1
box 25.935um 122.590um 26.195um 122.850um
paint via1
box 25.925um 122.490um 26.205um 122.950um
paint metal2
box 25.925um 122.580um 26.205um 122.860um
paint via2
box 25.895um 122.360um 26.235um 123.080um
paint metal3
box 25.905um 122.560um 26.225um 122.880um
paint via3
box 25.895um 109.575um 26.235um 122.920um
paint metal4
box 25.905um 109.615um 26.225um 109.935um
paint via3
box 25.010um 121.850um 25.330um 122.110um
paint metal1
box 25.040um 121.850um 25.300um 122.110um
paint via1
box 25.030um 121.750um 25.310um 122.210um
paint metal2
box 25.030um 121.840um 25.310um 122.120um
paint via2
box 25.000um 121.620um 25.340um 122.340um
paint metal3
box 25.010um 121.820um 25.330um 122.140um
paint via3
box 25.000um 113.775um 25.340um 122.180um
paint metal4
box 25.010um 113.815um 25.330um 114.135um
paint via3

# xm6_5
box 27.075um 122.560um 27.335um 122.880um
paint metal1
box 27.075um 122.590um 27.335um 122.850um
paint via1
box 27.065um 122.490um 27.345um 122.950um
paint metal2
box 27.065um 122.580um 27.345um 122.860um
paint via2
box 27.035um 122.360um 27.375um 123.080um
paint metal3
box 27.045um 122.560um 27.365um 122.880um
paint via3
box 27.035um 114.475um 27.375um 122.920um
paint metal4
box 27.045um 114.515um 27.365um 114.835um
paint via3
box 28.865um 122.560um 29.125um 122.880um
paint metal1
box 28.865um 122.590um 29.125um 122.850um
paint via1
box 28.855um 122.490um 29.135um 122.950um
paint metal2
box 28.855um 122.580um 29.135um 122.860um
paint via2
box 28.825um 122.360um 29.165um 123.080um
paint metal3
box 28.835um 122.560um 29.155um 122.880um
paint via3
box 28.825um 110.275um 29.165um 122.920um
paint metal4
box 28.835um 110.315um 29.155um 110.635um
paint via3
box 27.940um 121.850um 28.260um 122.110um
paint metal1
box 27.970um 121.850um 28.230um 122.110um
paint via1
box 27.960um 121.750um 28.240um 122.210um
paint metal2
box 27.960um 121.840um 28.240um 122.120um
paint via2
box 27.930um 121.620um 28.270um 122.340um
paint metal3
box 27.940um 121.820um 28.260um 122.140um
paint via3
box 27.930um 113.775um 28.270um 122.180um
paint metal4
box 27.940um 113.815um 28.260um 114.135um
paint via3

# xka_1
box 32.535um 125.580um 32.795um 125.900um
paint metal1
box 32.535um 125.610um 32.795um 125.870um
paint via1
box 32.475um 125.510um 32.805um 125.970um
paint metal2
box 32.475um 125.600um 32.755um 125.880um
paint via2
box 32.445um 125.380um 32.785um 126.100um
paint metal3
box 32.455um 125.580um 32.775um 125.900um
paint via3
box 32.445um 110.975um 32.785um 125.940um
paint metal4
box 32.455um 111.015um 32.775um 111.335um
paint via3
box 33.715um 125.580um 33.975um 125.900um
paint metal1
box 33.715um 125.610um 33.975um 125.870um
paint via1
box 33.705um 125.510um 34.035um 125.970um
paint metal2
box 33.755um 125.600um 34.035um 125.880um
paint via2
box 33.725um 125.380um 34.065um 126.100um
paint metal3
box 33.735um 125.580um 34.055um 125.900um
paint via3
box 33.725um 112.375um 34.065um 125.940um
paint metal4
box 33.735um 112.415um 34.055um 112.735um
paint via3
box 33.095um 120.340um 33.415um 120.600um
paint metal1
box 33.125um 120.340um 33.385um 120.600um
paint via1
box 33.115um 120.240um 33.395um 120.700um
paint metal2
box 33.115um 120.330um 33.395um 120.610um
paint via2
box 33.085um 120.110um 33.425um 120.830um
paint metal3
box 33.095um 120.310um 33.415um 120.630um
paint via3
box 33.085um 113.775um 33.425um 120.670um
paint metal4
box 33.095um 113.815um 33.415um 114.135um
paint via3

# xkb_1
box 34.855um 125.580um 35.115um 125.900um
paint metal1
box 34.855um 125.610um 35.115um 125.870um
paint via1
box 34.795um 125.510um 35.125um 125.970um
paint metal2
box 34.795um 125.600um 35.075um 125.880um
paint via2
box 34.765um 125.380um 35.105um 126.100um
paint metal3
box 34.775um 125.580um 35.095um 125.900um
paint via3
box 34.765um 113.075um 35.105um 125.940um
paint metal4
box 34.775um 113.115um 35.095um 113.435um
paint via3
box 36.035um 125.580um 36.295um 125.900um
paint metal1
box 36.035um 125.610um 36.295um 125.870um
paint via1
box 36.025um 125.510um 36.355um 125.970um
paint metal2
box 36.075um 125.600um 36.355um 125.880um
paint via2
box 36.045um 125.380um 36.385um 126.100um
paint metal3
box 36.055um 125.580um 36.375um 125.900um
paint via3
box 36.045um 111.675um 36.385um 125.940um
paint metal4
box 36.055um 111.715um 36.375um 112.035um
paint via3
box 35.415um 120.340um 35.735um 120.600um
paint metal1
box 35.445um 120.340um 35.705um 120.600um
paint via1
box 35.435um 120.240um 35.715um 120.700um
paint metal2
box 35.435um 120.330um 35.715um 120.610um
paint via2
box 35.405um 120.110um 35.745um 120.830um
paint metal3
box 35.415um 120.310um 35.735um 120.630um
paint via3
box 35.405um 113.775um 35.745um 120.670um
paint metal4
box 35.415um 113.815um 35.735um 114.135um
paint via3

# xkb_2
box 37.175um 125.580um 37.435um 125.900um
paint metal1
box 37.175um 125.610um 37.435um 125.870um
paint via1
box 37.115um 125.510um 37.445um 125.970um
paint metal2
box 37.115um 125.600um 37.395um 125.880um
paint via2
box 37.085um 125.380um 37.425um 126.100um
paint metal3
box 37.095um 125.580um 37.415um 125.900um
paint via3
box 37.085um 113.075um 37.425um 125.940um
paint metal4
box 37.095um 113.115um 37.415um 113.435um
paint via3
box 38.355um 125.580um 38.615um 125.900um
paint metal1
box 38.355um 125.610um 38.615um 125.870um
paint via1
box 38.345um 125.510um 38.675um 125.970um
paint metal2
box 38.395um 125.600um 38.675um 125.880um
paint via2
box 38.365um 125.380um 38.705um 126.100um
paint metal3
box 38.375um 125.580um 38.695um 125.900um
paint via3
box 38.365um 111.675um 38.705um 125.940um
paint metal4
box 38.375um 111.715um 38.695um 112.035um
paint via3
box 37.735um 120.340um 38.055um 120.600um
paint metal1
box 37.765um 120.340um 38.025um 120.600um
paint via1
box 37.755um 120.240um 38.035um 120.700um
paint metal2
box 37.755um 120.330um 38.035um 120.610um
paint via2
box 37.725um 120.110um 38.065um 120.830um
paint metal3
box 37.735um 120.310um 38.055um 120.630um
paint via3
box 37.725um 113.775um 38.065um 120.670um
paint metal4
box 37.735um 113.815um 38.055um 114.135um
paint via3

# xka_2
box 39.495um 125.580um 39.755um 125.900um
paint metal1
box 39.495um 125.610um 39.755um 125.870um
paint via1
box 39.435um 125.510um 39.765um 125.970um
paint metal2
box 39.435um 125.600um 39.715um 125.880um
paint via2
box 39.405um 125.380um 39.745um 126.100um
paint metal3
box 39.415um 125.580um 39.735um 125.900um
paint via3
box 39.405um 110.975um 39.745um 125.940um
paint metal4
box 39.415um 111.015um 39.735um 111.335um
paint via3
box 40.675um 125.580um 40.935um 125.900um
paint metal1
box 40.675um 125.610um 40.935um 125.870um
paint via1
box 40.665um 125.510um 40.995um 125.970um
paint metal2
box 40.715um 125.600um 40.995um 125.880um
paint via2
box 40.685um 125.380um 41.025um 126.100um
paint metal3
box 40.695um 125.580um 41.015um 125.900um
paint via3
box 40.685um 112.375um 41.025um 125.940um
paint metal4
box 40.695um 112.415um 41.015um 112.735um
paint via3
box 40.055um 120.340um 40.375um 120.600um
paint metal1
box 40.085um 120.340um 40.345um 120.600um
paint via1
box 40.075um 120.240um 40.355um 120.700um
paint metal2
box 40.075um 120.330um 40.355um 120.610um
paint via2
box 40.045um 120.110um 40.385um 120.830um
paint metal3
box 40.055um 120.310um 40.375um 120.630um
paint via3
box 40.045um 113.775um 40.385um 120.670um
paint metal4
box 40.055um 113.815um 40.375um 114.135um
paint via3

# xka_3
box 41.815um 125.580um 42.075um 125.900um
paint metal1
box 41.815um 125.610um 42.075um 125.870um
paint via1
box 41.755um 125.510um 42.085um 125.970um
paint metal2
box 41.755um 125.600um 42.035um 125.880um
paint via2
box 41.725um 125.380um 42.065um 126.100um
paint metal3
box 41.735um 125.580um 42.055um 125.900um
paint via3
box 41.725um 110.975um 42.065um 125.940um
paint metal4
box 41.735um 111.015um 42.055um 111.335um
paint via3
box 42.995um 125.580um 43.255um 125.900um
paint metal1
box 42.995um 125.610um 43.255um 125.870um
paint via1
box 42.985um 125.510um 43.315um 125.970um
paint metal2
box 43.035um 125.600um 43.315um 125.880um
paint via2
box 43.005um 125.380um 43.345um 126.100um
paint metal3
box 43.015um 125.580um 43.335um 125.900um
paint via3
box 43.005um 112.375um 43.345um 125.940um
paint metal4
box 43.015um 112.415um 43.335um 112.735um
paint via3
box 42.375um 120.340um 42.695um 120.600um
paint metal1
box 42.405um 120.340um 42.665um 120.600um
paint via1
box 42.395um 120.240um 42.675um 120.700um
paint metal2
box 42.395um 120.330um 42.675um 120.610um
paint via2
box 42.365um 120.110um 42.705um 120.830um
paint metal3
box 42.375um 120.310um 42.695um 120.630um
paint via3
box 42.365um 113.775um 42.705um 120.670um
paint metal4
box 42.375um 113.815um 42.695um 114.135um
paint via3

# xkb_3
box 44.135um 125.580um 44.395um 125.900um
paint metal1
box 44.135um 125.610um 44.395um 125.870um
paint via1
box 44.075um 125.510um 44.405um 125.970um
paint metal2
box 44.075um 125.600um 44.355um 125.880um
paint via2
box 44.045um 125.380um 44.385um 126.100um
paint metal3
box 44.055um 125.580um 44.375um 125.900um
paint via3
box 44.045um 113.075um 44.385um 125.940um
paint metal4
box 44.055um 113.115um 44.375um 113.435um
paint via3
box 45.315um 125.580um 45.575um 125.900um
paint metal1
box 45.315um 125.610um 45.575um 125.870um
paint via1
box 45.305um 125.510um 45.635um 125.970um
paint metal2
box 45.355um 125.600um 45.635um 125.880um
paint via2
box 45.325um 125.380um 45.665um 126.100um
paint metal3
box 45.335um 125.580um 45.655um 125.900um
paint via3
box 45.325um 111.675um 45.665um 125.940um
paint metal4
box 45.335um 111.715um 45.655um 112.035um
paint via3
box 44.695um 120.340um 45.015um 120.600um
paint metal1
box 44.725um 120.340um 44.985um 120.600um
paint via1
box 44.715um 120.240um 44.995um 120.700um
paint metal2
box 44.715um 120.330um 44.995um 120.610um
paint via2
box 44.685um 120.110um 45.025um 120.830um
paint metal3
box 44.695um 120.310um 45.015um 120.630um
paint via3
box 44.685um 113.775um 45.025um 120.670um
paint metal4
box 44.695um 113.815um 45.015um 114.135um
paint via3

# xmpc
box 48.985um 130.290um 49.245um 130.610um
paint metal1
box 48.985um 130.320um 49.245um 130.580um
paint via1
box 48.975um 130.220um 49.255um 130.680um
paint metal2
box 48.975um 130.310um 49.255um 130.590um
paint via2
box 48.945um 130.090um 49.285um 130.810um
paint metal3
box 48.955um 130.290um 49.275um 130.610um
paint via3
box 48.945um 113.775um 49.285um 130.650um
paint metal4
box 48.955um 113.815um 49.275um 114.135um
paint via3
box 52.275um 130.290um 52.535um 130.610um
paint metal1
box 52.275um 130.320um 52.535um 130.580um
paint via1
box 52.265um 130.250um 52.545um 131.215um
paint metal2
box 50.600um 129.760um 50.920um 130.020um
paint metal1
box 50.630um 129.760um 50.890um 130.020um
paint via1
box 50.620um 129.660um 50.900um 130.120um
paint metal2
box 50.620um 129.750um 50.900um 130.030um
paint via2
box 50.590um 129.530um 50.930um 130.250um
paint metal3
box 50.600um 129.730um 50.920um 130.050um
paint via3
box 50.590um 113.775um 50.930um 130.090um
paint metal4
box 50.600um 113.815um 50.920um 114.135um
paint via3

# xmpn
box 54.545um 127.560um 54.805um 127.880um
paint metal1
box 54.545um 127.590um 54.805um 127.850um
paint via1
box 54.535um 127.490um 54.815um 127.950um
paint metal2
box 54.535um 127.580um 54.815um 127.860um
paint via2
box 54.505um 127.360um 54.845um 128.080um
paint metal3
box 54.515um 127.560um 54.835um 127.880um
paint via3
box 54.505um 109.575um 54.845um 127.920um
paint metal4
box 54.515um 109.615um 54.835um 109.935um
paint via3
box 62.875um 130.110um 63.135um 130.430um
paint metal1
box 62.875um 130.140um 63.135um 130.400um
paint via1
box 62.865um 130.070um 63.145um 131.215um
paint metal2
box 58.680um 126.850um 59.000um 127.110um
paint metal1
box 58.710um 126.850um 58.970um 127.110um
paint via1
box 58.700um 126.750um 58.980um 127.210um
paint metal2
box 58.700um 126.840um 58.980um 127.120um
paint via2
box 58.670um 126.620um 59.010um 127.340um
paint metal3
box 58.680um 126.820um 59.000um 127.140um
paint via3
box 58.670um 108.875um 59.010um 127.180um
paint metal4
box 58.680um 108.915um 59.000um 109.235um
paint via3

# xcca
box 72.865um 114.475um 73.205um 124.170um
paint metal4
box 72.875um 114.515um 73.195um 114.835um
paint via3
box 81.260um 111.675um 81.600um 124.170um
paint metal4
box 81.270um 111.715um 81.590um 112.035um
paint via3

# xccb
box 89.915um 115.175um 90.255um 124.170um
paint metal4
box 89.925um 115.215um 90.245um 115.535um
paint via3
box 98.310um 111.675um 98.650um 124.170um
paint metal4
box 98.320um 111.715um 98.640um 112.035um
paint via3

# spines
box -0.020um 33.555um 0.320um 110.675um
paint metal4
box -0.010um 33.595um 0.310um 33.915um
paint via3
box -0.010um 110.315um 0.310um 110.635um
paint via3
box 11.380um 32.855um 11.720um 109.975um
paint metal4
box 11.390um 32.895um 11.710um 33.215um
paint via3
box 11.390um 109.615um 11.710um 109.935um
paint via3
box 37.080um 3.605um 37.420um 113.475um
paint metal4
box 37.090um 3.645um 37.410um 3.965um
paint via3
box 37.090um 60.115um 37.410um 60.435um
paint via3
box 37.090um 113.115um 37.410um 113.435um
paint via3
box 9.330um 67.775um 9.670um 115.575um
paint metal4
box 9.340um 67.815um 9.660um 68.135um
paint via3
box 9.340um 115.215um 9.660um 115.535um
paint via3
box 3.580um 67.075um 3.920um 114.875um
paint metal4
box 3.590um 67.115um 3.910um 67.435um
paint via3
box 3.590um 114.515um 3.910um 114.835um
paint via3
box 55.180um 32.855um 55.520um 109.275um
paint metal4
box 55.190um 32.895um 55.510um 33.215um
paint via3
box 55.190um 67.115um 55.510um 67.435um
paint via3
box 55.190um 108.915um 55.510um 109.235um
paint via3
box 45.830um 33.555um 46.170um 59.775um
paint metal4
box 45.840um 33.595um 46.160um 33.915um
paint via3
box 45.840um 59.415um 46.160um 59.735um
paint via3
box 51.880um 65.675um 52.220um 114.175um
paint metal4
box 51.890um 65.715um 52.210um 66.035um
paint via3
box 51.890um 113.815um 52.210um 114.135um
paint via3
box 53.280um 28.655um 53.620um 112.775um
paint metal4
box 53.290um 28.695um 53.610um 29.015um
paint via3
box 53.290um 67.815um 53.610um 68.135um
paint via3
box 53.290um 112.415um 53.610um 112.735um
paint via3
box 52.630um 29.355um 52.970um 112.075um
paint metal4
box 52.640um 29.395um 52.960um 29.715um
paint via3
box 52.640um 66.415um 52.960um 66.735um
paint via3
box 52.640um 111.715um 52.960um 112.035um
paint via3
box 54.480um 60.775um 54.820um 109.975um
paint metal4
box 54.490um 60.815um 54.810um 61.135um
paint via3
box 54.490um 109.615um 54.810um 109.935um
paint via3
box 36.430um 6.405um 36.770um 31.855um
paint metal4
box 36.440um 6.445um 36.760um 6.765um
paint via3
box 36.440um 31.495um 36.760um 31.815um
paint via3
box 39.380um 7.105um 39.720um 111.375um
paint metal4
box 39.390um 7.145um 39.710um 7.465um
paint via3
box 39.390um 65.715um 39.710um 66.035um
paint via3
box 39.390um 111.015um 39.710um 111.335um
paint via3
box 15.180um 7.105um 15.520um 63.975um
paint metal4
box 15.190um 7.145um 15.510um 7.465um
paint via3
box 15.190um 27.995um 15.510um 28.315um
paint via3
box 15.190um 63.615um 15.510um 63.935um
paint via3
box 30.680um 7.105um 31.020um 64.675um
paint metal4
box 30.690um 7.145um 31.010um 7.465um
paint via3
box 30.690um 30.795um 31.010um 31.115um
paint via3
box 30.690um 64.315um 31.010um 64.635um
paint via3
box 35.330um 7.105um 35.670um 63.275um
paint metal4
box 35.340um 7.145um 35.660um 7.465um
paint via3
box 35.340um 30.095um 35.660um 30.415um
paint via3
box 35.340um 62.915um 35.660um 63.235um
paint via3
box 42.630um 5.705um 42.970um 63.975um
paint metal4
box 42.640um 5.745um 42.960um 6.065um
paint via3
box 42.640um 32.895um 42.960um 33.215um
paint via3
box 42.640um 63.615um 42.960um 63.935um
paint via3
box 81.980um 6.405um 82.320um 112.075um
paint metal4
box 81.990um 6.445um 82.310um 6.765um
paint via3
box 81.990um 65.015um 82.310um 65.335um
paint via3
box 81.990um 111.715um 82.310um 112.035um
paint via3
box 32.030um 4.305um 32.370um 63.275um
paint metal4
box 32.040um 4.345um 32.360um 4.665um
paint via3
box 32.040um 62.915um 32.360um 63.235um
paint via3
box 38.730um 5.005um 39.070um 61.875um
paint metal4
box 38.740um 5.045um 39.060um 5.365um
paint via3
box 38.740um 61.515um 39.060um 61.835um
paint via3
box 40.030um 6.405um 40.370um 62.575um
paint metal4
box 40.040um 6.445um 40.360um 6.765um
paint via3
box 40.040um 62.215um 40.360um 62.535um
paint via3

# taps
box -0.840um 52.720um -0.560um 66.775um
paint metal2
box -0.840um 66.435um -0.560um 66.715um
paint via2

# PORTS
box 5.155um 30.155um 5.355um 30.355um
label VINP c metal3
port make 1
box 5.155um 30.855um 5.355um 31.055um
label VINN c metal3
port make 2
box 3.195um 67.175um 3.395um 67.375um
label VOUTP c metal3
port make 3
box 0.635um 67.875um 0.835um 68.075um
label VOUTN c metal3
port make 4
box 25.410um 29.455um 25.610um 29.655um
label CMSENSEP c metal3
port make 5
box 59.430um 28.055um 59.630um 28.255um
label CMSENSEN c metal3
port make 6
box 36.750um 28.055um 36.950um 28.255um
label VCM c metal3
port make 7
box -2.300um 131.915um -2.100um 132.115um
label VDDA c metal2
port make 8
box -2.300um -0.950um -2.100um -0.750um
label VSSA c metal2
port make 9

# OUTPUT
select top cell
save gmc_cell
writeall force
gds write gmc_cell
puts "keigm layout: done"
quit -noprompt
