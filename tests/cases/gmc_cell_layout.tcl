# GMC_CELL LAYOUT
drc off
snap internal
cd [file dirname [file normalize [info script]]]
foreach path [glob -nocomplain gmc_cell.mag sky130_fd_pr__*.mag] { file delete $path }
load gmc_cell

# DEVICES
# xrb
set parameters [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] {w 0.35 l 43.8 guard 1 viagr 100}]
box 0.265um 0.000um 0.265um 0.000um
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 xrb {*}$parameters
select cell xrb
rotate 90
select clear

# xm9_1
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 1.58 l 3.66 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 51.885um 0.000um 51.885um 0.000um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xm9_1 {*}$parameters

# xm10_1
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 1.58 l 3.66 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 56.975um 0.000um 56.975um 0.000um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xm10_1 {*}$parameters

# xm10_2
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 1.58 l 3.66 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 62.065um 0.000um 62.065um 0.000um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xm10_2 {*}$parameters

# xm9_2
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 1.58 l 3.66 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 67.155um 0.000um 67.155um 0.000um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xm9_2 {*}$parameters

# xm9_3
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 1.58 l 3.66 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 72.245um 0.000um 72.245um 0.000um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xm9_3 {*}$parameters

# xm10_3
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 1.58 l 3.66 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 77.335um 0.000um 77.335um 0.000um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xm10_3 {*}$parameters

# xrda
set parameters [dict merge [sky130::sky130_fd_pr__res_xhigh_po_0p35_defaults] {w 0.35 l 22.5 guard 1 viagl 100}]
box 0.265um 10.050um 0.265um 10.050um
magic::gencell sky130::sky130_fd_pr__res_xhigh_po_0p35 xrda {*}$parameters
select cell xrda
rotate 90
select clear

# xrdb
set parameters [dict merge [sky130::sky130_fd_pr__res_xhigh_po_0p35_defaults] {w 0.35 l 22.5 guard 1 viagl 100}]
box 29.185um 10.050um 29.185um 10.050um
magic::gencell sky130::sky130_fd_pr__res_xhigh_po_0p35 xrdb {*}$parameters
select cell xrdb
rotate 90
select clear

# xsa_1
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 2 l 10 nf 1 m 1 guard 1 topc 0 botc 1 viagb 0 viagt 0}]
box 59.505um 8.270um 59.505um 8.270um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xsa_1 {*}$parameters

# xsb_1
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 2 l 10 nf 1 m 1 guard 1 topc 0 botc 1 viagb 0 viagt 0}]
box 70.935um 8.270um 70.935um 8.270um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xsb_1 {*}$parameters

# xsb_2
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 2 l 10 nf 1 m 1 guard 1 topc 0 botc 1 viagb 0 viagt 0}]
box 82.365um 8.270um 82.365um 8.270um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xsb_2 {*}$parameters

# xsa_2
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 2 l 10 nf 1 m 1 guard 1 topc 0 botc 1 viagb 0 viagt 0}]
box 93.795um 8.270um 93.795um 8.270um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xsa_2 {*}$parameters

# xdummy_1
set parameters [dict merge [sky130::sky130_fd_pr__nfet_03v3_nvt_defaults] {w 10.28 l 0.89 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 0.325um 13.230um 0.325um 13.230um
magic::gencell sky130::sky130_fd_pr__nfet_03v3_nvt xdummy_1 {*}$parameters

# xm1_1
set parameters [dict merge [sky130::sky130_fd_pr__nfet_03v3_nvt_defaults] {w 10.28 l 0.89 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 4.095um 13.230um 4.095um 13.230um
magic::gencell sky130::sky130_fd_pr__nfet_03v3_nvt xm1_1 {*}$parameters

# xm2_1
set parameters [dict merge [sky130::sky130_fd_pr__nfet_03v3_nvt_defaults] {w 10.28 l 0.89 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 7.865um 13.230um 7.865um 13.230um
magic::gencell sky130::sky130_fd_pr__nfet_03v3_nvt xm2_1 {*}$parameters

# xm2_2
set parameters [dict merge [sky130::sky130_fd_pr__nfet_03v3_nvt_defaults] {w 10.28 l 0.89 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 11.635um 13.230um 11.635um 13.230um
magic::gencell sky130::sky130_fd_pr__nfet_03v3_nvt xm2_2 {*}$parameters

# xm1_2
set parameters [dict merge [sky130::sky130_fd_pr__nfet_03v3_nvt_defaults] {w 10.28 l 0.89 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 15.405um 13.230um 15.405um 13.230um
magic::gencell sky130::sky130_fd_pr__nfet_03v3_nvt xm1_2 {*}$parameters

# xdummy_2
set parameters [dict merge [sky130::sky130_fd_pr__nfet_03v3_nvt_defaults] {w 10.28 l 0.89 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 19.175um 13.230um 19.175um 13.230um
magic::gencell sky130::sky130_fd_pr__nfet_03v3_nvt xdummy_2 {*}$parameters

# xca1_1
set parameters [dict merge [sky130::sky130_fd_pr__nfet_03v3_nvt_defaults] {w 6.75 l 0.9 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 24.345um 13.230um 24.345um 13.230um
magic::gencell sky130::sky130_fd_pr__nfet_03v3_nvt xca1_1 {*}$parameters

# xca1_2
set parameters [dict merge [sky130::sky130_fd_pr__nfet_03v3_nvt_defaults] {w 6.75 l 0.9 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 28.125um 13.230um 28.125um 13.230um
magic::gencell sky130::sky130_fd_pr__nfet_03v3_nvt xca1_2 {*}$parameters

# xca1_3
set parameters [dict merge [sky130::sky130_fd_pr__nfet_03v3_nvt_defaults] {w 6.75 l 0.9 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 31.905um 13.230um 31.905um 13.230um
magic::gencell sky130::sky130_fd_pr__nfet_03v3_nvt xca1_3 {*}$parameters

# xcb2_1
set parameters [dict merge [sky130::sky130_fd_pr__nfet_03v3_nvt_defaults] {w 6.75 l 0.9 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 35.685um 13.230um 35.685um 13.230um
magic::gencell sky130::sky130_fd_pr__nfet_03v3_nvt xcb2_1 {*}$parameters

# xcb2_2
set parameters [dict merge [sky130::sky130_fd_pr__nfet_03v3_nvt_defaults] {w 6.75 l 0.9 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 39.465um 13.230um 39.465um 13.230um
magic::gencell sky130::sky130_fd_pr__nfet_03v3_nvt xcb2_2 {*}$parameters

# xcb2_3
set parameters [dict merge [sky130::sky130_fd_pr__nfet_03v3_nvt_defaults] {w 6.75 l 0.9 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 43.245um 13.230um 43.245um 13.230um
magic::gencell sky130::sky130_fd_pr__nfet_03v3_nvt xcb2_3 {*}$parameters

# xca2_1
set parameters [dict merge [sky130::sky130_fd_pr__nfet_03v3_nvt_defaults] {w 6.75 l 0.9 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 47.025um 13.230um 47.025um 13.230um
magic::gencell sky130::sky130_fd_pr__nfet_03v3_nvt xca2_1 {*}$parameters

# xca2_2
set parameters [dict merge [sky130::sky130_fd_pr__nfet_03v3_nvt_defaults] {w 6.75 l 0.9 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 50.805um 13.230um 50.805um 13.230um
magic::gencell sky130::sky130_fd_pr__nfet_03v3_nvt xca2_2 {*}$parameters

# xca2_3
set parameters [dict merge [sky130::sky130_fd_pr__nfet_03v3_nvt_defaults] {w 6.75 l 0.9 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 54.585um 13.230um 54.585um 13.230um
magic::gencell sky130::sky130_fd_pr__nfet_03v3_nvt xca2_3 {*}$parameters

# xcb1_1
set parameters [dict merge [sky130::sky130_fd_pr__nfet_03v3_nvt_defaults] {w 6.75 l 0.9 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 58.365um 13.230um 58.365um 13.230um
magic::gencell sky130::sky130_fd_pr__nfet_03v3_nvt xcb1_1 {*}$parameters

# xcb1_2
set parameters [dict merge [sky130::sky130_fd_pr__nfet_03v3_nvt_defaults] {w 6.75 l 0.9 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 62.145um 13.230um 62.145um 13.230um
magic::gencell sky130::sky130_fd_pr__nfet_03v3_nvt xcb1_2 {*}$parameters

# xcb1_3
set parameters [dict merge [sky130::sky130_fd_pr__nfet_03v3_nvt_defaults] {w 6.75 l 0.9 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 65.925um 13.230um 65.925um 13.230um
magic::gencell sky130::sky130_fd_pr__nfet_03v3_nvt xcb1_3 {*}$parameters

# xdummy_3
set parameters [dict merge [sky130::sky130_fd_pr__nfet_03v3_nvt_defaults] {w 10.28 l 0.89 nf 1 m 1 guard 1 topc 0 botc 1 viagb 0 viagt 0}]
box 0.325um 37.170um 0.325um 37.170um
magic::gencell sky130::sky130_fd_pr__nfet_03v3_nvt xdummy_3 {*}$parameters

# xm2_3
set parameters [dict merge [sky130::sky130_fd_pr__nfet_03v3_nvt_defaults] {w 10.28 l 0.89 nf 1 m 1 guard 1 topc 0 botc 1 viagb 0 viagt 0}]
box 4.095um 37.170um 4.095um 37.170um
magic::gencell sky130::sky130_fd_pr__nfet_03v3_nvt xm2_3 {*}$parameters

# xm1_3
set parameters [dict merge [sky130::sky130_fd_pr__nfet_03v3_nvt_defaults] {w 10.28 l 0.89 nf 1 m 1 guard 1 topc 0 botc 1 viagb 0 viagt 0}]
box 7.865um 37.170um 7.865um 37.170um
magic::gencell sky130::sky130_fd_pr__nfet_03v3_nvt xm1_3 {*}$parameters

# xm1_4
set parameters [dict merge [sky130::sky130_fd_pr__nfet_03v3_nvt_defaults] {w 10.28 l 0.89 nf 1 m 1 guard 1 topc 0 botc 1 viagb 0 viagt 0}]
box 11.635um 37.170um 11.635um 37.170um
magic::gencell sky130::sky130_fd_pr__nfet_03v3_nvt xm1_4 {*}$parameters

# xm2_4
set parameters [dict merge [sky130::sky130_fd_pr__nfet_03v3_nvt_defaults] {w 10.28 l 0.89 nf 1 m 1 guard 1 topc 0 botc 1 viagb 0 viagt 0}]
box 15.405um 37.170um 15.405um 37.170um
magic::gencell sky130::sky130_fd_pr__nfet_03v3_nvt xm2_4 {*}$parameters

# xdummy_4
set parameters [dict merge [sky130::sky130_fd_pr__nfet_03v3_nvt_defaults] {w 10.28 l 0.89 nf 1 m 1 guard 1 topc 0 botc 1 viagb 0 viagt 0}]
box 19.175um 37.170um 19.175um 37.170um
magic::gencell sky130::sky130_fd_pr__nfet_03v3_nvt xdummy_4 {*}$parameters

# xmt_1
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 15.09 l 5.25 nf 1 m 1 guard 1 topc 0 botc 1 viagb 0 viagt 0}]
box 24.285um 32.720um 24.285um 32.720um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xmt_1 {*}$parameters

# xmt_2
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 15.09 l 5.25 nf 1 m 1 guard 1 topc 0 botc 1 viagb 0 viagt 0}]
box 30.965um 32.720um 30.965um 32.720um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xmt_2 {*}$parameters

# xmt_3
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 15.09 l 5.25 nf 1 m 1 guard 1 topc 0 botc 1 viagb 0 viagt 0}]
box 37.645um 32.720um 37.645um 32.720um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xmt_3 {*}$parameters

# xmt_4
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 15.09 l 5.25 nf 1 m 1 guard 1 topc 0 botc 1 viagb 0 viagt 0}]
box 44.325um 32.720um 44.325um 32.720um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xmt_4 {*}$parameters

# xmb2_1
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 13.06 l 5.25 nf 1 m 1 guard 1 topc 0 botc 1 viagb 0 viagt 0}]
box 53.535um 34.750um 53.535um 34.750um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xmb2_1 {*}$parameters

# xmb2_2
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 13.06 l 5.25 nf 1 m 1 guard 1 topc 0 botc 1 viagb 0 viagt 0}]
box 60.215um 34.750um 60.215um 34.750um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xmb2_2 {*}$parameters

# xmb2_3
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 13.06 l 5.25 nf 1 m 1 guard 1 topc 0 botc 1 viagb 0 viagt 0}]
box 66.895um 34.750um 66.895um 34.750um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xmb2_3 {*}$parameters

# xmb2_4
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 13.06 l 5.25 nf 1 m 1 guard 1 topc 0 botc 1 viagb 0 viagt 0}]
box 73.575um 34.750um 73.575um 34.750um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xmb2_4 {*}$parameters

# xmb2_5
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 13.06 l 5.25 nf 1 m 1 guard 1 topc 0 botc 1 viagb 0 viagt 0}]
box 80.255um 34.750um 80.255um 34.750um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xmb2_5 {*}$parameters

# xm7
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 1.71 l 1.13 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 0.265um 50.770um 0.265um 50.770um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xm7 {*}$parameters

# xm8
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 1.71 l 1.13 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 2.825um 50.770um 2.825um 50.770um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xm8 {*}$parameters

# xna
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 1.55 l 1.13 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 7.915um 50.770um 7.915um 50.770um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xna {*}$parameters

# xnb
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 1.55 l 1.13 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 10.475um 50.770um 10.475um 50.770um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xnb {*}$parameters

# xta1
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 4.58 l 5.25 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 15.565um 50.770um 15.565um 50.770um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xta1 {*}$parameters

# xtb2
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 4.58 l 5.25 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 22.245um 50.770um 22.245um 50.770um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xtb2 {*}$parameters

# xta2
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 4.58 l 5.25 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 28.925um 50.770um 28.925um 50.770um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xta2 {*}$parameters

# xtb1
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 4.58 l 5.25 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 35.605um 50.770um 35.605um 50.770um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xtb1 {*}$parameters

# xmb1_1
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 4.08 l 5.25 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 44.815um 50.770um 44.815um 50.770um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xmb1_1 {*}$parameters

# xmb1_2
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 4.08 l 5.25 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 51.495um 50.770um 51.495um 50.770um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xmb1_2 {*}$parameters

# xmnp
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 2.48 l 5.25 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 59.305um 50.770um 59.305um 50.770um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xmnp {*}$parameters

# xms1
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 0.42 l 1 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 67.115um 50.770um 67.115um 50.770um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xms1 {*}$parameters

# xms3
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 2 l 1 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 70.675um 50.770um 70.675um 50.770um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xms3 {*}$parameters

# xmnc
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 0.56 l 16 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 75.635um 50.770um 75.635um 50.770um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xmnc {*}$parameters

# xmp1_1
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 6.44 l 8.04 nf 1 m 1 guard 1 topc 0 botc 1 viagt 0 viagb 0}]
box 0.265um 71.140um 0.265um 71.140um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xmp1_1 {*}$parameters

# xmp2_1
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 6.44 l 8.04 nf 1 m 1 guard 1 topc 0 botc 1 viagt 0 viagb 0}]
box 9.735um 71.140um 9.735um 71.140um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xmp2_1 {*}$parameters

# xmp2_2
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 6.44 l 8.04 nf 1 m 1 guard 1 topc 0 botc 1 viagt 0 viagb 0}]
box 19.205um 71.140um 19.205um 71.140um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xmp2_2 {*}$parameters

# xmp1_2
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 6.44 l 8.04 nf 1 m 1 guard 1 topc 0 botc 1 viagt 0 viagb 0}]
box 28.675um 71.140um 28.675um 71.140um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xmp1_2 {*}$parameters

# xms2
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 0.42 l 20 nf 1 m 1 guard 1 topc 0 botc 1 viagt 0 viagb 0}]
box 40.675um 77.160um 40.675um 77.160um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xms2 {*}$parameters

# xla_1
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 10.64 l 8.04 nf 1 m 1 guard 1 topc 0 botc 1 viagt 0 viagb 0}]
box 64.635um 66.940um 64.635um 66.940um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xla_1 {*}$parameters

# xlb_1
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 10.64 l 8.04 nf 1 m 1 guard 1 topc 0 botc 1 viagt 0 viagb 0}]
box 74.105um 66.940um 74.105um 66.940um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xlb_1 {*}$parameters

# xlb_2
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 10.64 l 8.04 nf 1 m 1 guard 1 topc 0 botc 1 viagt 0 viagb 0}]
box 83.575um 66.940um 83.575um 66.940um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xlb_2 {*}$parameters

# xla_2
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 10.64 l 8.04 nf 1 m 1 guard 1 topc 0 botc 1 viagt 0 viagb 0}]
box 93.045um 66.940um 93.045um 66.940um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xla_2 {*}$parameters

# xm3_1
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 24.21 l 8.04 nf 1 m 1 guard 1 topc 1 botc 0 viagt 0 viagb 0}]
box 0.265um 80.590um 0.265um 80.590um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xm3_1 {*}$parameters

# xm4_1
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 24.21 l 8.04 nf 1 m 1 guard 1 topc 1 botc 0 viagt 0 viagb 0}]
box 9.735um 80.590um 9.735um 80.590um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xm4_1 {*}$parameters

# xm4_2
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 24.21 l 8.04 nf 1 m 1 guard 1 topc 1 botc 0 viagt 0 viagb 0}]
box 19.205um 80.590um 19.205um 80.590um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xm4_2 {*}$parameters

# xm3_2
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 24.21 l 8.04 nf 1 m 1 guard 1 topc 1 botc 0 viagt 0 viagb 0}]
box 28.675um 80.590um 28.675um 80.590um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xm3_2 {*}$parameters

# xm3_3
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 24.21 l 8.04 nf 1 m 1 guard 1 topc 1 botc 0 viagt 0 viagb 0}]
box 38.145um 80.590um 38.145um 80.590um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xm3_3 {*}$parameters

# xm4_3
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 24.21 l 8.04 nf 1 m 1 guard 1 topc 1 botc 0 viagt 0 viagb 0}]
box 47.615um 80.590um 47.615um 80.590um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xm4_3 {*}$parameters

# xm5_1
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 8.39 l 1.5 nf 1 m 1 guard 1 topc 0 botc 1 viagt 0 viagb 0}]
box 0.265um 118.725um 0.265um 118.725um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xm5_1 {*}$parameters

# xm6_1
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 8.39 l 1.5 nf 1 m 1 guard 1 topc 0 botc 1 viagt 0 viagb 0}]
box 3.195um 118.725um 3.195um 118.725um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xm6_1 {*}$parameters

# xm6_2
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 8.39 l 1.5 nf 1 m 1 guard 1 topc 0 botc 1 viagt 0 viagb 0}]
box 6.125um 118.725um 6.125um 118.725um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xm6_2 {*}$parameters

# xm5_2
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 8.39 l 1.5 nf 1 m 1 guard 1 topc 0 botc 1 viagt 0 viagb 0}]
box 9.055um 118.725um 9.055um 118.725um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xm5_2 {*}$parameters

# xm5_3
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 8.39 l 1.5 nf 1 m 1 guard 1 topc 0 botc 1 viagt 0 viagb 0}]
box 11.985um 118.725um 11.985um 118.725um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xm5_3 {*}$parameters

# xm6_3
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 8.39 l 1.5 nf 1 m 1 guard 1 topc 0 botc 1 viagt 0 viagb 0}]
box 14.915um 118.725um 14.915um 118.725um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xm6_3 {*}$parameters

# xm6_4
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 8.39 l 1.5 nf 1 m 1 guard 1 topc 0 botc 1 viagt 0 viagb 0}]
box 17.845um 118.725um 17.845um 118.725um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xm6_4 {*}$parameters

# xm5_4
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 8.39 l 1.5 nf 1 m 1 guard 1 topc 0 botc 1 viagt 0 viagb 0}]
box 20.775um 118.725um 20.775um 118.725um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xm5_4 {*}$parameters

# xm5_5
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 8.39 l 1.5 nf 1 m 1 guard 1 topc 0 botc 1 viagt 0 viagb 0}]
box 23.705um 118.725um 23.705um 118.725um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xm5_5 {*}$parameters

# xm6_5
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 8.39 l 1.5 nf 1 m 1 guard 1 topc 0 botc 1 viagt 0 viagb 0}]
box 26.635um 118.725um 26.635um 118.725um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xm6_5 {*}$parameters

# xka_1
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 9.9 l 0.89 nf 1 m 1 guard 1 topc 0 botc 1 viagt 0 viagb 0}]
box 32.095um 117.215um 32.095um 117.215um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xka_1 {*}$parameters

# xkb_1
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 9.9 l 0.89 nf 1 m 1 guard 1 topc 0 botc 1 viagt 0 viagb 0}]
box 34.415um 117.215um 34.415um 117.215um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xkb_1 {*}$parameters

# xkb_2
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 9.9 l 0.89 nf 1 m 1 guard 1 topc 0 botc 1 viagt 0 viagb 0}]
box 36.735um 117.215um 36.735um 117.215um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xkb_2 {*}$parameters

# xka_2
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 9.9 l 0.89 nf 1 m 1 guard 1 topc 0 botc 1 viagt 0 viagb 0}]
box 39.055um 117.215um 39.055um 117.215um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xka_2 {*}$parameters

# xka_3
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 9.9 l 0.89 nf 1 m 1 guard 1 topc 0 botc 1 viagt 0 viagb 0}]
box 41.375um 117.215um 41.375um 117.215um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xka_3 {*}$parameters

# xkb_3
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 9.9 l 0.89 nf 1 m 1 guard 1 topc 0 botc 1 viagt 0 viagb 0}]
box 43.695um 117.215um 43.695um 117.215um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xkb_3 {*}$parameters

# xmpc
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 0.48 l 3 nf 1 m 1 guard 1 topc 0 botc 1 viagt 0 viagb 0}]
box 48.545um 126.635um 48.545um 126.635um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xmpc {*}$parameters

# xmpn
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 3.39 l 8.04 nf 1 m 1 guard 1 topc 0 botc 1 viagt 0 viagb 0}]
box 54.105um 123.725um 54.105um 123.725um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xmpn {*}$parameters

# xcca
set parameters [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 13.25 l 13.25}]
box 65.840um 114.775um 65.840um 114.775um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcca {*}$parameters

# xccb
set parameters [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 13.25 l 13.25}]
box 82.150um 114.775um 82.150um 114.775um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xccb {*}$parameters

# WELLS AND RINGS
box -2.030um -2.295um 107.520um 58.905um
sky130::deep_nwell_draw
box -2.815um -3.080um 108.305um 129.075um
sky130::subconn_guard_draw

# ROUTING
select clear
# wells
box -2.430um 57.875um 107.920um 128.690um
paint nwell

# rings
box -2.175um -2.440um 107.665um -2.210um
paint metal1
box -1.760um -2.410um 107.250um -2.240um
paint mcon
box -2.175um 58.820um 107.665um 59.050um
paint metal1
box -1.760um 58.850um 107.250um 59.020um
paint mcon
box -2.175um -2.440um -1.945um 59.050um
paint metal1
box -2.145um -2.025um -1.975um 58.635um
paint mcon
box 107.435um -2.440um 107.665um 59.050um
paint metal1
box 107.465um -2.025um 107.635um 58.635um
paint mcon
box -2.930um -3.195um 108.420um -2.965um
paint metal1
box -2.515um -3.165um 108.005um -2.995um
paint mcon
box -2.930um 128.960um 108.420um 129.190um
paint metal1
box -2.515um 128.990um 108.005um 129.160um
paint mcon
box -2.930um -3.195um -2.700um 129.190um
paint metal1
box -2.900um -2.780um -2.730um 128.775um
paint mcon
box 108.190um -3.195um 108.420um 129.190um
paint metal1
box 108.220um -2.780um 108.390um 128.775um
paint mcon
box -2.975um -1.800um -2.655um 0.100um
paint metal1
box -2.945um -1.750um -2.685um 0.050um
paint via1
box 108.145um -1.800um 108.465um 0.100um
paint metal1
box 108.175um -1.750um 108.435um 0.050um
paint via1
box -2.975um 11.430um -2.655um 13.330um
paint metal1
box -2.945um 11.480um -2.685um 13.280um
paint via1
box 108.145um 11.430um 108.465um 13.330um
paint metal1
box 108.175um 11.480um 108.435um 13.280um
paint via1
box -2.975um 48.970um -2.655um 50.870um
paint metal1
box -2.945um 49.020um -2.685um 50.820um
paint via1
box 108.145um 48.970um 108.465um 50.870um
paint metal1
box 108.175um 49.020um 108.435um 50.820um
paint via1
box -2.220um 58.775um -1.900um 59.095um
paint metal1
box -2.190um 58.805um -1.930um 59.065um
paint via1
box -2.340um 58.705um -1.780um 78.940um
paint metal2
box 107.390um 58.775um 107.710um 59.095um
paint metal1
box 107.420um 58.805um 107.680um 59.065um
paint via1
box 107.270um 58.705um 107.830um 78.940um
paint metal2

# rails
box -3.200um -1.850um 108.690um 0.150um
paint metal2
box -3.200um 11.380um 108.690um 13.380um
paint metal2
box -3.200um 48.920um 108.690um 50.920um
paint metal2
box -3.200um 78.740um 108.690um 80.740um
paint metal2
box -3.200um 128.275um 108.690um 130.275um
paint metal2
box -2.400um -0.050um -1.800um 11.580um
paint metal2
box 107.290um -0.050um 107.890um 11.580um
paint metal2
box -2.400um 13.180um -1.800um 49.120um
paint metal2
box 107.290um 13.180um 107.890um 49.120um
paint metal2
box -2.400um 80.540um -1.800um 128.475um
paint metal2
box 107.290um 80.540um 107.890um 128.475um
paint metal2
box 0.565um -0.160um 49.055um 0.160um
paint metal1
box 0.565um -0.130um 49.055um 0.130um
paint via1
box 52.245um -0.085um 82.065um 0.085um
paint mcon
box 52.185um -0.160um 82.125um 0.160um
paint metal1
box 52.185um -0.130um 82.125um 0.130um
paint via1
box 0.565um 11.370um 27.755um 11.690um
paint metal1
box 0.565um 11.400um 27.755um 11.660um
paint via1
box 29.485um 11.370um 56.675um 11.690um
paint metal1
box 29.485um 11.400um 56.675um 11.660um
paint via1
box 59.865um 11.445um 104.865um 11.615um
paint mcon
box 59.805um 11.370um 104.925um 11.690um
paint metal1
box 59.805um 11.400um 104.925um 11.660um
paint via1
box 0.685um 13.145um 2.485um 13.315um
paint mcon
box 0.625um 13.070um 2.545um 13.390um
paint metal1
box 0.625um 13.100um 2.545um 13.360um
paint via1
box 4.455um 13.145um 6.255um 13.315um
paint mcon
box 4.395um 13.070um 6.315um 13.390um
paint metal1
box 4.395um 13.100um 6.315um 13.360um
paint via1
box 8.225um 13.145um 10.025um 13.315um
paint mcon
box 8.165um 13.070um 10.085um 13.390um
paint metal1
box 8.165um 13.100um 10.085um 13.360um
paint via1
box 11.995um 13.145um 13.795um 13.315um
paint mcon
box 11.935um 13.070um 13.855um 13.390um
paint metal1
box 11.935um 13.100um 13.855um 13.360um
paint via1
box 15.765um 13.145um 17.565um 13.315um
paint mcon
box 15.705um 13.070um 17.625um 13.390um
paint metal1
box 15.705um 13.100um 17.625um 13.360um
paint via1
box 19.535um 13.145um 21.335um 13.315um
paint mcon
box 19.475um 13.070um 21.395um 13.390um
paint metal1
box 19.475um 13.100um 21.395um 13.360um
paint via1
box 24.705um 13.145um 26.515um 13.315um
paint mcon
box 24.645um 13.070um 26.575um 13.390um
paint metal1
box 24.645um 13.100um 26.575um 13.360um
paint via1
box 28.485um 13.145um 30.295um 13.315um
paint mcon
box 28.425um 13.070um 30.355um 13.390um
paint metal1
box 28.425um 13.100um 30.355um 13.360um
paint via1
box 32.265um 13.145um 34.075um 13.315um
paint mcon
box 32.205um 13.070um 34.135um 13.390um
paint metal1
box 32.205um 13.100um 34.135um 13.360um
paint via1
box 36.045um 13.145um 37.855um 13.315um
paint mcon
box 35.985um 13.070um 37.915um 13.390um
paint metal1
box 35.985um 13.100um 37.915um 13.360um
paint via1
box 39.825um 13.145um 41.635um 13.315um
paint mcon
box 39.765um 13.070um 41.695um 13.390um
paint metal1
box 39.765um 13.100um 41.695um 13.360um
paint via1
box 43.605um 13.145um 45.415um 13.315um
paint mcon
box 43.545um 13.070um 45.475um 13.390um
paint metal1
box 43.545um 13.100um 45.475um 13.360um
paint via1
box 47.385um 13.145um 49.195um 13.315um
paint mcon
box 47.325um 13.070um 49.255um 13.390um
paint metal1
box 47.325um 13.100um 49.255um 13.360um
paint via1
box 51.165um 13.145um 52.975um 13.315um
paint mcon
box 51.105um 13.070um 53.035um 13.390um
paint metal1
box 51.105um 13.100um 53.035um 13.360um
paint via1
box 54.945um 13.145um 56.755um 13.315um
paint mcon
box 54.885um 13.070um 56.815um 13.390um
paint metal1
box 54.885um 13.100um 56.815um 13.360um
paint via1
box 58.725um 13.145um 60.535um 13.315um
paint mcon
box 58.665um 13.070um 60.595um 13.390um
paint metal1
box 58.665um 13.100um 60.595um 13.360um
paint via1
box 62.505um 13.145um 64.315um 13.315um
paint mcon
box 62.445um 13.070um 64.375um 13.390um
paint metal1
box 62.445um 13.100um 64.375um 13.360um
paint via1
box 66.285um 13.145um 68.095um 13.315um
paint mcon
box 66.225um 13.070um 68.155um 13.390um
paint metal1
box 66.225um 13.100um 68.155um 13.360um
paint via1
box 0.685um 48.985um 2.485um 49.155um
paint mcon
box 0.625um 48.910um 2.545um 49.230um
paint metal1
box 0.625um 48.940um 2.545um 49.200um
paint via1
box 4.455um 48.985um 6.255um 49.155um
paint mcon
box 4.395um 48.910um 6.315um 49.230um
paint metal1
box 4.395um 48.940um 6.315um 49.200um
paint via1
box 8.225um 48.985um 10.025um 49.155um
paint mcon
box 8.165um 48.910um 10.085um 49.230um
paint metal1
box 8.165um 48.940um 10.085um 49.200um
paint via1
box 11.995um 48.985um 13.795um 49.155um
paint mcon
box 11.935um 48.910um 13.855um 49.230um
paint metal1
box 11.935um 48.940um 13.855um 49.200um
paint via1
box 15.765um 48.985um 17.565um 49.155um
paint mcon
box 15.705um 48.910um 17.625um 49.230um
paint metal1
box 15.705um 48.940um 17.625um 49.200um
paint via1
box 19.535um 48.985um 21.335um 49.155um
paint mcon
box 19.475um 48.910um 21.395um 49.230um
paint metal1
box 19.475um 48.940um 21.395um 49.200um
paint via1
box 24.645um 48.985um 50.645um 49.155um
paint mcon
box 24.585um 48.910um 50.705um 49.230um
paint metal1
box 24.585um 48.940um 50.705um 49.200um
paint via1
box 53.895um 48.985um 86.575um 49.155um
paint mcon
box 53.835um 48.910um 86.635um 49.230um
paint metal1
box 53.835um 48.940um 86.635um 49.200um
paint via1
box 0.625um 50.685um 5.025um 50.855um
paint mcon
box 0.565um 50.610um 5.085um 50.930um
paint metal1
box 0.565um 50.640um 5.085um 50.900um
paint via1
box 8.275um 50.685um 12.675um 50.855um
paint mcon
box 8.215um 50.610um 12.735um 50.930um
paint metal1
box 8.215um 50.640um 12.735um 50.900um
paint via1
box 15.925um 50.685um 41.925um 50.855um
paint mcon
box 15.865um 50.610um 41.985um 50.930um
paint metal1
box 15.865um 50.640um 41.985um 50.900um
paint via1
box 45.175um 50.685um 57.815um 50.855um
paint mcon
box 45.115um 50.610um 57.875um 50.930um
paint metal1
box 45.115um 50.640um 57.875um 50.900um
paint via1
box 59.665um 50.685um 65.625um 50.855um
paint mcon
box 59.605um 50.610um 65.685um 50.930um
paint metal1
box 59.605um 50.640um 65.685um 50.900um
paint via1
box 67.475um 50.685um 69.185um 50.855um
paint mcon
box 67.415um 50.610um 69.245um 50.930um
paint metal1
box 67.415um 50.640um 69.245um 50.900um
paint via1
box 71.035um 50.685um 72.745um 50.855um
paint mcon
box 70.975um 50.610um 72.805um 50.930um
paint metal1
box 70.975um 50.640um 72.805um 50.900um
paint via1
box 75.995um 50.685um 92.705um 50.855um
paint mcon
box 75.935um 50.610um 92.765um 50.930um
paint metal1
box 75.935um 50.640um 92.765um 50.900um
paint via1
box 0.625um 78.805um 37.785um 78.975um
paint mcon
box 0.565um 78.730um 37.845um 79.050um
paint metal1
box 0.565um 78.760um 37.845um 79.020um
paint via1
box 41.035um 78.805um 61.745um 78.975um
paint mcon
box 40.975um 78.730um 61.805um 79.050um
paint metal1
box 40.975um 78.760um 61.805um 79.020um
paint via1
box 64.995um 78.805um 102.155um 78.975um
paint mcon
box 64.935um 78.730um 102.215um 79.050um
paint metal1
box 64.935um 78.760um 102.215um 79.020um
paint via1
box 0.625um 80.505um 56.725um 80.675um
paint mcon
box 0.565um 80.430um 56.785um 80.750um
paint metal1
box 0.565um 80.460um 56.785um 80.720um
paint via1
box 0.625um 128.340um 29.205um 128.510um
paint mcon
box 0.565um 128.265um 29.265um 128.585um
paint metal1
box 0.565um 128.295um 29.265um 128.555um
paint via1
box 32.455um 128.340um 45.655um 128.510um
paint mcon
box 32.395um 128.265um 45.715um 128.585um
paint metal1
box 32.395um 128.295um 45.715um 128.555um
paint via1
box 48.905um 128.340um 52.615um 128.510um
paint mcon
box 48.845um 128.265um 52.675um 128.585um
paint metal1
box 48.845um 128.295um 52.675um 128.555um
paint via1
box 54.465um 128.340um 63.215um 128.510um
paint mcon
box 54.405um 128.265um 63.275um 128.585um
paint metal1
box 54.405um 128.295um 63.275um 128.555um
paint via1

# tracks
box 1.610um 5.705um 36.900um 6.105um
paint metal3
box 32.150um 5.005um 73.115um 5.405um
paint metal3
box 36.950um 3.605um 80.180um 4.005um
paint metal3
box 35.000um 4.305um 78.205um 4.705um
paint metal3
box 1.610um 7.105um 15.650um 7.505um
paint metal3
box 26.110um 6.405um 30.200um 6.805um
paint metal3
box 30.530um 7.105um 36.250um 7.505um
paint metal3
box 39.900um 5.705um 55.630um 6.105um
paint metal3
box 43.250um 6.405um 94.665um 6.805um
paint metal3
box 39.250um 7.105um 99.810um 7.505um
paint metal3
box 71.205um 5.705um 83.235um 6.105um
paint metal3
box 4.465um 30.855um 16.375um 31.255um
paint metal3
box 5.645um 30.155um 45.195um 30.555um
paint metal3
box 5.055um 28.055um 16.965um 28.455um
paint metal3
box -0.150um 31.555um 16.325um 31.955um
paint metal3
box 5.055um 28.755um 16.965um 29.155um
paint metal3
box 24.715um 26.655um 66.895um 27.055um
paint metal3
box 15.050um 25.955um 34.065um 26.355um
paint metal3
box 25.310um 27.355um 33.470um 27.755um
paint metal3
box 36.055um 27.355um 55.555um 27.755um
paint metal3
box 37.245um 30.855um 45.405um 31.255um
paint metal3
box 36.650um 25.955um 56.150um 26.355um
paint metal3
box 29.600um 28.755um 56.745um 29.155um
paint metal3
box 35.650um 28.055um 68.085um 28.455um
paint metal3
box 59.330um 25.955um 67.490um 26.355um
paint metal3
box 27.325um 31.555um 83.895um 31.955um
paint metal3
box 53.805um 30.855um 81.125um 31.255um
paint metal3
box 36.300um 29.455um 86.665um 29.855um
paint metal3
box 0.535um 65.775um 9.800um 66.175um
paint metal3
box 1.955um 60.875um 32.750um 61.275um
paint metal3
box 1.245um 58.775um 84.650um 59.175um
paint metal3
box 3.095um 65.075um 4.050um 65.475um
paint metal3
box 4.515um 60.175um 35.600um 60.575um
paint metal3
box 8.185um 63.675um 39.850um 64.075um
paint metal3
box 9.605um 59.475um 43.850um 59.875um
paint metal3
box 10.745um 58.075um 37.550um 58.475um
paint metal3
box 12.165um 62.975um 81.800um 63.375um
paint metal3
box 15.050um 61.575um 16.435um 61.975um
paint metal3
box 0.535um 57.375um 72.190um 57.775um
paint metal3
box 22.515um 61.575um 40.500um 61.975um
paint metal3
box 29.195um 62.275um 30.200um 62.675um
paint metal3
box 35.650um 60.875um 36.475um 61.275um
paint metal3
box 51.750um 63.675um 60.175um 64.075um
paint metal3
box 4.700um 65.075um 98.080um 65.475um
paint metal3
box 40.945um 58.075um 71.545um 58.475um
paint metal3
box -1.000um 64.375um 51.690um 64.775um
paint metal3
box 53.150um 65.775um 93.915um 66.175um
paint metal3
box 52.500um 64.375um 84.445um 64.775um
paint metal3
box 0.535um 107.575um 39.015um 107.975um
paint metal3
box 4.700um 106.875um 59.140um 107.275um
paint metal3
box -0.150um 108.275um 48.485um 108.675um
paint metal3
box 0.535um 113.175um 89.275um 113.575um
paint metal3
box 1.430um 111.775um 52.350um 112.175um
paint metal3
box 3.450um 112.475um 72.965um 112.875um
paint metal3
box 32.315um 108.975um 42.195um 109.375um
paint metal3
box 33.595um 110.375um 53.750um 110.775um
paint metal3
box 34.635um 111.075um 44.515um 111.475um
paint metal3
box 35.915um 109.675um 53.100um 110.075um
paint metal3
box 54.350um 107.575um 54.975um 107.975um
paint metal3
box 80.390um 109.675um 97.300um 110.075um
paint metal3

# xrb
box 1.750um 0.610um 2.070um 0.870um
paint metal1
box 1.780um 0.610um 2.040um 0.870um
paint via1
box 1.770um 0.540um 2.050um 6.105um
paint metal2
box 1.770um 5.765um 2.050um 6.045um
paint via2
box 47.550um 0.610um 47.870um 0.870um
paint metal1
box 47.580um 0.610um 47.840um 0.870um
paint via1
box 47.570um -0.050um 47.850um 0.940um
paint metal2

# xm9_1
box 52.325um 1.475um 52.585um 1.795um
paint metal1
box 52.325um 1.505um 52.585um 1.765um
paint via1
box 52.315um 1.435um 52.595um 5.405um
paint metal2
box 52.315um 5.065um 52.595um 5.345um
paint via2
box 56.275um 0.735um 56.535um 1.055um
paint metal1
box 56.275um 0.765um 56.535um 1.025um
paint via1
box 56.265um -0.050um 56.545um 1.095um
paint metal2
box 54.270um 2.200um 54.590um 2.460um
paint metal1
box 54.300um 2.200um 54.560um 2.460um
paint via1
box 54.290um 2.130um 54.570um 4.005um
paint metal2
box 54.290um 3.665um 54.570um 3.945um
paint via2

# xm10_1
box 57.415um 1.475um 57.675um 1.795um
paint metal1
box 57.415um 1.505um 57.675um 1.765um
paint via1
box 57.405um 1.435um 57.685um 4.705um
paint metal2
box 57.405um 4.365um 57.685um 4.645um
paint via2
box 61.365um 0.735um 61.625um 1.055um
paint metal1
box 61.365um 0.765um 61.625um 1.025um
paint via1
box 61.355um -0.050um 61.635um 1.095um
paint metal2
box 59.360um 2.200um 59.680um 2.460um
paint metal1
box 59.390um 2.200um 59.650um 2.460um
paint via1
box 59.380um 2.130um 59.660um 4.005um
paint metal2
box 59.380um 3.665um 59.660um 3.945um
paint via2

# xm10_2
box 62.505um 1.475um 62.765um 1.795um
paint metal1
box 62.505um 1.505um 62.765um 1.765um
paint via1
box 62.495um 1.435um 62.775um 4.705um
paint metal2
box 62.495um 4.365um 62.775um 4.645um
paint via2
box 66.455um 0.735um 66.715um 1.055um
paint metal1
box 66.455um 0.765um 66.715um 1.025um
paint via1
box 66.445um -0.050um 66.725um 1.095um
paint metal2
box 64.450um 2.200um 64.770um 2.460um
paint metal1
box 64.480um 2.200um 64.740um 2.460um
paint via1
box 64.470um 2.130um 64.750um 4.005um
paint metal2
box 64.470um 3.665um 64.750um 3.945um
paint via2

# xm9_2
box 67.595um 1.475um 67.855um 1.795um
paint metal1
box 67.595um 1.505um 67.855um 1.765um
paint via1
box 67.585um 1.435um 67.865um 5.405um
paint metal2
box 67.585um 5.065um 67.865um 5.345um
paint via2
box 71.545um 0.735um 71.805um 1.055um
paint metal1
box 71.545um 0.765um 71.805um 1.025um
paint via1
box 71.535um -0.050um 71.815um 1.095um
paint metal2
box 69.540um 2.200um 69.860um 2.460um
paint metal1
box 69.570um 2.200um 69.830um 2.460um
paint via1
box 69.560um 2.130um 69.840um 4.005um
paint metal2
box 69.560um 3.665um 69.840um 3.945um
paint via2

# xm9_3
box 72.685um 1.475um 72.945um 1.795um
paint metal1
box 72.685um 1.505um 72.945um 1.765um
paint via1
box 72.675um 1.435um 72.955um 5.405um
paint metal2
box 72.675um 5.065um 72.955um 5.345um
paint via2
box 76.635um 0.735um 76.895um 1.055um
paint metal1
box 76.635um 0.765um 76.895um 1.025um
paint via1
box 76.625um -0.050um 76.905um 1.095um
paint metal2
box 74.630um 2.200um 74.950um 2.460um
paint metal1
box 74.660um 2.200um 74.920um 2.460um
paint via1
box 74.650um 2.130um 74.930um 4.005um
paint metal2
box 74.650um 3.665um 74.930um 3.945um
paint via2

# xm10_3
box 77.775um 1.475um 78.035um 1.795um
paint metal1
box 77.775um 1.505um 78.035um 1.765um
paint via1
box 77.765um 1.435um 78.045um 4.705um
paint metal2
box 77.765um 4.365um 78.045um 4.645um
paint via2
box 81.725um 0.735um 81.985um 1.055um
paint metal1
box 81.725um 0.765um 81.985um 1.025um
paint via1
box 81.715um -0.050um 81.995um 1.095um
paint metal2
box 79.720um 2.200um 80.040um 2.460um
paint metal1
box 79.750um 2.200um 80.010um 2.460um
paint via1
box 79.740um 2.130um 80.020um 4.005um
paint metal2
box 79.740um 3.665um 80.020um 3.945um
paint via2

# xrda
box 1.750um 10.660um 2.070um 10.920um
paint metal1
box 1.780um 10.660um 2.040um 10.920um
paint via1
box 1.770um 10.560um 2.050um 11.020um
paint metal2
box 1.770um 10.650um 2.050um 10.930um
paint via2
box 1.740um 10.430um 2.080um 11.150um
paint metal3
box 1.750um 10.630um 2.070um 10.950um
paint via3
box 1.740um 7.105um 2.080um 10.990um
paint metal4
box 1.750um 7.145um 2.070um 7.465um
paint via3
box 26.250um 10.660um 26.570um 10.920um
paint metal1
box 26.280um 10.660um 26.540um 10.920um
paint via1
box 26.270um 10.560um 26.550um 11.020um
paint metal2
box 26.270um 10.650um 26.550um 10.930um
paint via2
box 26.240um 10.430um 26.580um 11.150um
paint metal3
box 26.250um 10.630um 26.570um 10.950um
paint via3
box 26.240um 6.405um 26.580um 10.990um
paint metal4
box 26.250um 6.445um 26.570um 6.765um
paint via3

# xrdb
box 30.670um 10.660um 30.990um 10.920um
paint metal1
box 30.700um 10.660um 30.960um 10.920um
paint via1
box 30.690um 10.560um 30.970um 11.020um
paint metal2
box 30.690um 10.650um 30.970um 10.930um
paint via2
box 30.660um 10.430um 31.000um 11.150um
paint metal3
box 30.670um 10.630um 30.990um 10.950um
paint via3
box 30.660um 7.105um 31.000um 10.990um
paint metal4
box 30.670um 7.145um 30.990um 7.465um
paint via3
box 55.170um 10.660um 55.490um 10.920um
paint metal1
box 55.200um 10.660um 55.460um 10.920um
paint via1
box 55.190um 10.560um 55.470um 11.020um
paint metal2
box 55.190um 10.650um 55.470um 10.930um
paint via2
box 55.160um 10.430um 55.500um 11.150um
paint metal3
box 55.170um 10.630um 55.490um 10.950um
paint via3
box 55.160um 5.705um 55.500um 10.990um
paint metal4
box 55.170um 5.745um 55.490um 6.065um
paint via3

# xsa_1
box 59.945um 9.315um 60.205um 9.635um
paint metal1
box 59.945um 9.345um 60.205um 9.605um
paint via1
box 59.935um 9.245um 60.215um 9.705um
paint metal2
box 59.935um 9.335um 60.215um 9.615um
paint via2
box 59.905um 9.115um 60.245um 9.835um
paint metal3
box 59.915um 9.315um 60.235um 9.635um
paint via3
box 59.905um 6.405um 60.245um 9.675um
paint metal4
box 59.915um 6.445um 60.235um 6.765um
paint via3
box 70.235um 10.475um 70.495um 10.795um
paint metal1
box 70.235um 10.505um 70.495um 10.765um
paint via1
box 70.225um 10.435um 70.505um 11.580um
paint metal2
box 65.060um 8.650um 65.380um 8.910um
paint metal1
box 65.090um 8.650um 65.350um 8.910um
paint via1
box 65.080um 8.550um 65.360um 9.010um
paint metal2
box 65.080um 8.640um 65.360um 8.920um
paint via2
box 65.050um 8.420um 65.390um 9.140um
paint metal3
box 65.060um 8.620um 65.380um 8.940um
paint via3
box 65.050um 7.105um 65.390um 8.980um
paint metal4
box 65.060um 7.145um 65.380um 7.465um
paint via3

# xsb_1
box 71.375um 9.315um 71.635um 9.635um
paint metal1
box 71.375um 9.345um 71.635um 9.605um
paint via1
box 71.365um 9.245um 71.645um 9.705um
paint metal2
box 71.365um 9.335um 71.645um 9.615um
paint via2
box 71.335um 9.115um 71.675um 9.835um
paint metal3
box 71.345um 9.315um 71.665um 9.635um
paint via3
box 71.335um 5.705um 71.675um 9.675um
paint metal4
box 71.345um 5.745um 71.665um 6.065um
paint via3
box 81.665um 10.475um 81.925um 10.795um
paint metal1
box 81.665um 10.505um 81.925um 10.765um
paint via1
box 81.655um 10.435um 81.935um 11.580um
paint metal2
box 76.490um 8.650um 76.810um 8.910um
paint metal1
box 76.520um 8.650um 76.780um 8.910um
paint via1
box 76.510um 8.550um 76.790um 9.010um
paint metal2
box 76.510um 8.640um 76.790um 8.920um
paint via2
box 76.480um 8.420um 76.820um 9.140um
paint metal3
box 76.490um 8.620um 76.810um 8.940um
paint via3
box 76.480um 7.105um 76.820um 8.980um
paint metal4
box 76.490um 7.145um 76.810um 7.465um
paint via3

# xsb_2
box 82.805um 9.315um 83.065um 9.635um
paint metal1
box 82.805um 9.345um 83.065um 9.605um
paint via1
box 82.795um 9.245um 83.075um 9.705um
paint metal2
box 82.795um 9.335um 83.075um 9.615um
paint via2
box 82.765um 9.115um 83.105um 9.835um
paint metal3
box 82.775um 9.315um 83.095um 9.635um
paint via3
box 82.765um 5.705um 83.105um 9.675um
paint metal4
box 82.775um 5.745um 83.095um 6.065um
paint via3
box 93.095um 10.475um 93.355um 10.795um
paint metal1
box 93.095um 10.505um 93.355um 10.765um
paint via1
box 93.085um 10.435um 93.365um 11.580um
paint metal2
box 87.920um 8.650um 88.240um 8.910um
paint metal1
box 87.950um 8.650um 88.210um 8.910um
paint via1
box 87.940um 8.550um 88.220um 9.010um
paint metal2
box 87.940um 8.640um 88.220um 8.920um
paint via2
box 87.910um 8.420um 88.250um 9.140um
paint metal3
box 87.920um 8.620um 88.240um 8.940um
paint via3
box 87.910um 7.105um 88.250um 8.980um
paint metal4
box 87.920um 7.145um 88.240um 7.465um
paint via3

# xsa_2
box 94.235um 9.315um 94.495um 9.635um
paint metal1
box 94.235um 9.345um 94.495um 9.605um
paint via1
box 94.225um 9.245um 94.505um 9.705um
paint metal2
box 94.225um 9.335um 94.505um 9.615um
paint via2
box 94.195um 9.115um 94.535um 9.835um
paint metal3
box 94.205um 9.315um 94.525um 9.635um
paint via3
box 94.195um 6.405um 94.535um 9.675um
paint metal4
box 94.205um 6.445um 94.525um 6.765um
paint via3
box 104.525um 10.475um 104.785um 10.795um
paint metal1
box 104.525um 10.505um 104.785um 10.765um
paint via1
box 104.515um 10.435um 104.795um 11.580um
paint metal2
box 99.350um 8.650um 99.670um 8.910um
paint metal1
box 99.380um 8.650um 99.640um 8.910um
paint via1
box 99.370um 8.550um 99.650um 9.010um
paint metal2
box 99.370um 8.640um 99.650um 8.920um
paint via2
box 99.340um 8.420um 99.680um 9.140um
paint metal3
box 99.350um 8.620um 99.670um 8.940um
paint via3
box 99.340um 7.105um 99.680um 8.980um
paint metal4
box 99.350um 7.145um 99.670um 7.465um
paint via3

# xdummy_1
box 0.865um 14.145um 1.125um 14.465um
paint metal1
box 0.865um 14.175um 1.125um 14.435um
paint via1
box 0.855um 13.180um 1.135um 14.505um
paint metal2
box 2.045um 14.145um 2.305um 14.465um
paint metal1
box 2.045um 14.175um 2.305um 14.435um
paint via1
box 2.035um 13.180um 2.315um 14.505um
paint metal2
box 1.425um 24.310um 1.745um 24.570um
paint metal1
box 1.455um 24.310um 1.715um 24.570um
paint via1
box 1.445um 13.180um 1.725um 24.640um
paint metal2

# xm1_1
box 4.635um 23.585um 4.895um 23.905um
paint metal1
box 4.635um 23.615um 4.895um 23.875um
paint via1
box 4.625um 23.545um 4.905um 31.255um
paint metal2
box 4.625um 30.915um 4.905um 31.195um
paint via2
box 5.815um 23.585um 6.075um 23.905um
paint metal1
box 5.815um 23.615um 6.075um 23.875um
paint via1
box 5.805um 23.545um 6.085um 30.555um
paint metal2
box 5.805um 30.215um 6.085um 30.495um
paint via2
box 5.195um 24.310um 5.515um 24.570um
paint metal1
box 5.225um 24.310um 5.485um 24.570um
paint via1
box 5.215um 24.240um 5.495um 28.455um
paint metal2
box 5.215um 28.115um 5.495um 28.395um
paint via2

# xm2_1
box 8.405um 23.585um 8.665um 23.905um
paint metal1
box 8.405um 23.615um 8.665um 23.875um
paint via1
box 8.395um 23.545um 8.675um 31.955um
paint metal2
box 8.395um 31.615um 8.675um 31.895um
paint via2
box 9.585um 23.585um 9.845um 23.905um
paint metal1
box 9.585um 23.615um 9.845um 23.875um
paint via1
box 9.575um 23.545um 9.855um 30.555um
paint metal2
box 9.575um 30.215um 9.855um 30.495um
paint via2
box 8.965um 24.310um 9.285um 24.570um
paint metal1
box 8.995um 24.310um 9.255um 24.570um
paint via1
box 8.985um 24.240um 9.265um 29.155um
paint metal2
box 8.985um 28.815um 9.265um 29.095um
paint via2

# xm2_2
box 12.175um 23.585um 12.435um 23.905um
paint metal1
box 12.175um 23.615um 12.435um 23.875um
paint via1
box 12.165um 23.545um 12.445um 31.955um
paint metal2
box 12.165um 31.615um 12.445um 31.895um
paint via2
box 13.355um 23.585um 13.615um 23.905um
paint metal1
box 13.355um 23.615um 13.615um 23.875um
paint via1
box 13.345um 23.545um 13.625um 30.555um
paint metal2
box 13.345um 30.215um 13.625um 30.495um
paint via2
box 12.735um 24.310um 13.055um 24.570um
paint metal1
box 12.765um 24.310um 13.025um 24.570um
paint via1
box 12.755um 24.240um 13.035um 29.155um
paint metal2
box 12.755um 28.815um 13.035um 29.095um
paint via2

# xm1_2
box 15.945um 23.585um 16.205um 23.905um
paint metal1
box 15.945um 23.615um 16.205um 23.875um
paint via1
box 15.935um 23.545um 16.215um 31.255um
paint metal2
box 15.935um 30.915um 16.215um 31.195um
paint via2
box 17.125um 23.585um 17.385um 23.905um
paint metal1
box 17.125um 23.615um 17.385um 23.875um
paint via1
box 17.115um 23.545um 17.395um 30.555um
paint metal2
box 17.115um 30.215um 17.395um 30.495um
paint via2
box 16.505um 24.310um 16.825um 24.570um
paint metal1
box 16.535um 24.310um 16.795um 24.570um
paint via1
box 16.525um 24.240um 16.805um 28.455um
paint metal2
box 16.525um 28.115um 16.805um 28.395um
paint via2

# xdummy_2
box 19.715um 14.145um 19.975um 14.465um
paint metal1
box 19.715um 14.175um 19.975um 14.435um
paint via1
box 19.705um 13.180um 19.985um 14.505um
paint metal2
box 20.895um 14.145um 21.155um 14.465um
paint metal1
box 20.895um 14.175um 21.155um 14.435um
paint via1
box 20.885um 13.180um 21.165um 14.505um
paint metal2
box 20.275um 24.310um 20.595um 24.570um
paint metal1
box 20.305um 24.310um 20.565um 24.570um
paint via1
box 20.295um 13.180um 20.575um 24.640um
paint metal2

# xca1_1
box 24.885um 20.055um 25.145um 20.375um
paint metal1
box 24.885um 20.085um 25.145um 20.345um
paint via1
box 24.875um 20.015um 25.155um 27.055um
paint metal2
box 24.875um 26.715um 25.155um 26.995um
paint via2
box 26.075um 20.055um 26.335um 20.375um
paint metal1
box 26.075um 20.085um 26.335um 20.345um
paint via1
box 26.065um 20.015um 26.345um 26.355um
paint metal2
box 26.065um 26.015um 26.345um 26.295um
paint via2
box 25.450um 20.780um 25.770um 21.040um
paint metal1
box 25.480um 20.780um 25.740um 21.040um
paint via1
box 25.470um 20.710um 25.750um 27.755um
paint metal2
box 25.470um 27.415um 25.750um 27.695um
paint via2

# xca1_2
box 28.665um 20.055um 28.925um 20.375um
paint metal1
box 28.665um 20.085um 28.925um 20.345um
paint via1
box 28.655um 20.015um 28.935um 27.055um
paint metal2
box 28.655um 26.715um 28.935um 26.995um
paint via2
box 29.855um 20.055um 30.115um 20.375um
paint metal1
box 29.855um 20.085um 30.115um 20.345um
paint via1
box 29.845um 20.015um 30.125um 26.355um
paint metal2
box 29.845um 26.015um 30.125um 26.295um
paint via2
box 29.230um 20.780um 29.550um 21.040um
paint metal1
box 29.260um 20.780um 29.520um 21.040um
paint via1
box 29.250um 20.710um 29.530um 27.755um
paint metal2
box 29.250um 27.415um 29.530um 27.695um
paint via2

# xca1_3
box 32.445um 20.055um 32.705um 20.375um
paint metal1
box 32.445um 20.085um 32.705um 20.345um
paint via1
box 32.435um 20.015um 32.715um 27.055um
paint metal2
box 32.435um 26.715um 32.715um 26.995um
paint via2
box 33.635um 20.055um 33.895um 20.375um
paint metal1
box 33.635um 20.085um 33.895um 20.345um
paint via1
box 33.625um 20.015um 33.905um 26.355um
paint metal2
box 33.625um 26.015um 33.905um 26.295um
paint via2
box 33.010um 20.780um 33.330um 21.040um
paint metal1
box 33.040um 20.780um 33.300um 21.040um
paint via1
box 33.030um 20.710um 33.310um 27.755um
paint metal2
box 33.030um 27.415um 33.310um 27.695um
paint via2

# xcb2_1
box 36.225um 20.055um 36.485um 20.375um
paint metal1
box 36.225um 20.085um 36.485um 20.345um
paint via1
box 36.215um 20.015um 36.495um 27.755um
paint metal2
box 36.215um 27.415um 36.495um 27.695um
paint via2
box 37.415um 20.055um 37.675um 20.375um
paint metal1
box 37.415um 20.085um 37.675um 20.345um
paint via1
box 37.405um 20.015um 37.685um 31.255um
paint metal2
box 37.405um 30.915um 37.685um 31.195um
paint via2
box 36.790um 20.780um 37.110um 21.040um
paint metal1
box 36.820um 20.780um 37.080um 21.040um
paint via1
box 36.810um 20.710um 37.090um 26.355um
paint metal2
box 36.810um 26.015um 37.090um 26.295um
paint via2

# xcb2_2
box 40.005um 20.055um 40.265um 20.375um
paint metal1
box 40.005um 20.085um 40.265um 20.345um
paint via1
box 39.995um 20.015um 40.275um 27.755um
paint metal2
box 39.995um 27.415um 40.275um 27.695um
paint via2
box 41.195um 20.055um 41.455um 20.375um
paint metal1
box 41.195um 20.085um 41.455um 20.345um
paint via1
box 41.185um 20.015um 41.465um 31.255um
paint metal2
box 41.185um 30.915um 41.465um 31.195um
paint via2
box 40.570um 20.780um 40.890um 21.040um
paint metal1
box 40.600um 20.780um 40.860um 21.040um
paint via1
box 40.590um 20.710um 40.870um 26.355um
paint metal2
box 40.590um 26.015um 40.870um 26.295um
paint via2

# xcb2_3
box 43.785um 20.055um 44.045um 20.375um
paint metal1
box 43.785um 20.085um 44.045um 20.345um
paint via1
box 43.775um 20.015um 44.055um 27.755um
paint metal2
box 43.775um 27.415um 44.055um 27.695um
paint via2
box 44.975um 20.055um 45.235um 20.375um
paint metal1
box 44.975um 20.085um 45.235um 20.345um
paint via1
box 44.965um 20.015um 45.245um 31.255um
paint metal2
box 44.965um 30.915um 45.245um 31.195um
paint via2
box 44.350um 20.780um 44.670um 21.040um
paint metal1
box 44.380um 20.780um 44.640um 21.040um
paint via1
box 44.370um 20.710um 44.650um 26.355um
paint metal2
box 44.370um 26.015um 44.650um 26.295um
paint via2

# xca2_1
box 47.565um 20.055um 47.825um 20.375um
paint metal1
box 47.565um 20.085um 47.825um 20.345um
paint via1
box 47.555um 20.015um 47.835um 27.755um
paint metal2
box 47.555um 27.415um 47.835um 27.695um
paint via2
box 48.755um 20.055um 49.015um 20.375um
paint metal1
box 48.755um 20.085um 49.015um 20.345um
paint via1
box 48.745um 20.015um 49.025um 29.155um
paint metal2
box 48.745um 28.815um 49.025um 29.095um
paint via2
box 48.130um 20.780um 48.450um 21.040um
paint metal1
box 48.160um 20.780um 48.420um 21.040um
paint via1
box 48.150um 20.710um 48.430um 26.355um
paint metal2
box 48.150um 26.015um 48.430um 26.295um
paint via2

# xca2_2
box 51.345um 20.055um 51.605um 20.375um
paint metal1
box 51.345um 20.085um 51.605um 20.345um
paint via1
box 51.335um 20.015um 51.615um 27.755um
paint metal2
box 51.335um 27.415um 51.615um 27.695um
paint via2
box 52.535um 20.055um 52.795um 20.375um
paint metal1
box 52.535um 20.085um 52.795um 20.345um
paint via1
box 52.525um 20.015um 52.805um 29.155um
paint metal2
box 52.525um 28.815um 52.805um 29.095um
paint via2
box 51.910um 20.780um 52.230um 21.040um
paint metal1
box 51.940um 20.780um 52.200um 21.040um
paint via1
box 51.930um 20.710um 52.210um 26.355um
paint metal2
box 51.930um 26.015um 52.210um 26.295um
paint via2

# xca2_3
box 55.125um 20.055um 55.385um 20.375um
paint metal1
box 55.125um 20.085um 55.385um 20.345um
paint via1
box 55.115um 20.015um 55.395um 27.755um
paint metal2
box 55.115um 27.415um 55.395um 27.695um
paint via2
box 56.315um 20.055um 56.575um 20.375um
paint metal1
box 56.315um 20.085um 56.575um 20.345um
paint via1
box 56.305um 20.015um 56.585um 29.155um
paint metal2
box 56.305um 28.815um 56.585um 29.095um
paint via2
box 55.690um 20.780um 56.010um 21.040um
paint metal1
box 55.720um 20.780um 55.980um 21.040um
paint via1
box 55.710um 20.710um 55.990um 26.355um
paint metal2
box 55.710um 26.015um 55.990um 26.295um
paint via2

# xcb1_1
box 58.905um 20.055um 59.165um 20.375um
paint metal1
box 58.905um 20.085um 59.165um 20.345um
paint via1
box 58.895um 20.015um 59.175um 27.055um
paint metal2
box 58.895um 26.715um 59.175um 26.995um
paint via2
box 60.095um 20.055um 60.355um 20.375um
paint metal1
box 60.095um 20.085um 60.355um 20.345um
paint via1
box 60.085um 20.015um 60.365um 28.455um
paint metal2
box 60.085um 28.115um 60.365um 28.395um
paint via2
box 59.470um 20.780um 59.790um 21.040um
paint metal1
box 59.500um 20.780um 59.760um 21.040um
paint via1
box 59.490um 20.710um 59.770um 26.355um
paint metal2
box 59.490um 26.015um 59.770um 26.295um
paint via2

# xcb1_2
box 62.685um 20.055um 62.945um 20.375um
paint metal1
box 62.685um 20.085um 62.945um 20.345um
paint via1
box 62.675um 20.015um 62.955um 27.055um
paint metal2
box 62.675um 26.715um 62.955um 26.995um
paint via2
box 63.875um 20.055um 64.135um 20.375um
paint metal1
box 63.875um 20.085um 64.135um 20.345um
paint via1
box 63.865um 20.015um 64.145um 28.455um
paint metal2
box 63.865um 28.115um 64.145um 28.395um
paint via2
box 63.250um 20.780um 63.570um 21.040um
paint metal1
box 63.280um 20.780um 63.540um 21.040um
paint via1
box 63.270um 20.710um 63.550um 26.355um
paint metal2
box 63.270um 26.015um 63.550um 26.295um
paint via2

# xcb1_3
box 66.465um 20.055um 66.725um 20.375um
paint metal1
box 66.465um 20.085um 66.725um 20.345um
paint via1
box 66.455um 20.015um 66.735um 27.055um
paint metal2
box 66.455um 26.715um 66.735um 26.995um
paint via2
box 67.655um 20.055um 67.915um 20.375um
paint metal1
box 67.655um 20.085um 67.915um 20.345um
paint via1
box 67.645um 20.015um 67.925um 28.455um
paint metal2
box 67.645um 28.115um 67.925um 28.395um
paint via2
box 67.030um 20.780um 67.350um 21.040um
paint metal1
box 67.060um 20.780um 67.320um 21.040um
paint via1
box 67.050um 20.710um 67.330um 26.355um
paint metal2
box 67.050um 26.015um 67.330um 26.295um
paint via2

# xdummy_3
box 0.865um 47.835um 1.125um 48.155um
paint metal1
box 0.865um 47.865um 1.125um 48.125um
paint via1
box 0.855um 47.795um 1.135um 49.120um
paint metal2
box 2.045um 47.835um 2.305um 48.155um
paint metal1
box 2.045um 47.865um 2.305um 48.125um
paint via1
box 2.035um 47.795um 2.315um 49.120um
paint metal2
box 1.425um 37.730um 1.745um 37.990um
paint metal1
box 1.455um 37.730um 1.715um 37.990um
paint via1
box 1.445um 37.660um 1.725um 49.120um
paint metal2

# xm2_3
box 4.635um 43.115um 4.895um 43.435um
paint metal1
box 4.635um 43.145um 4.895um 43.405um
paint via1
box 4.575um 43.045um 4.905um 43.505um
paint metal2
box 4.575um 43.135um 4.855um 43.415um
paint via2
box 4.545um 42.915um 4.885um 43.635um
paint metal3
box 4.555um 43.115um 4.875um 43.435um
paint via3
box 4.545um 31.555um 4.885um 43.475um
paint metal4
box 4.555um 31.595um 4.875um 31.915um
paint via3
box 5.815um 43.115um 6.075um 43.435um
paint metal1
box 5.815um 43.145um 6.075um 43.405um
paint via1
box 5.805um 43.045um 6.135um 43.505um
paint metal2
box 5.855um 43.135um 6.135um 43.415um
paint via2
box 5.825um 42.915um 6.165um 43.635um
paint metal3
box 5.835um 43.115um 6.155um 43.435um
paint via3
box 5.825um 30.155um 6.165um 43.475um
paint metal4
box 5.835um 30.195um 6.155um 30.515um
paint via3
box 5.195um 37.730um 5.515um 37.990um
paint metal1
box 5.225um 37.730um 5.485um 37.990um
paint via1
box 5.215um 37.630um 5.495um 38.090um
paint metal2
box 5.215um 37.720um 5.495um 38.000um
paint via2
box 5.185um 37.500um 5.525um 38.220um
paint metal3
box 5.195um 37.700um 5.515um 38.020um
paint via3
box 5.185um 28.755um 5.525um 38.060um
paint metal4
box 5.195um 28.795um 5.515um 29.115um
paint via3

# xm1_3
box 8.405um 43.115um 8.665um 43.435um
paint metal1
box 8.405um 43.145um 8.665um 43.405um
paint via1
box 8.345um 43.045um 8.675um 43.505um
paint metal2
box 8.345um 43.135um 8.625um 43.415um
paint via2
box 8.315um 42.915um 8.655um 43.635um
paint metal3
box 8.325um 43.115um 8.645um 43.435um
paint via3
box 8.315um 30.855um 8.655um 43.475um
paint metal4
box 8.325um 30.895um 8.645um 31.215um
paint via3
box 9.585um 43.115um 9.845um 43.435um
paint metal1
box 9.585um 43.145um 9.845um 43.405um
paint via1
box 9.575um 43.045um 9.905um 43.505um
paint metal2
box 9.625um 43.135um 9.905um 43.415um
paint via2
box 9.595um 42.915um 9.935um 43.635um
paint metal3
box 9.605um 43.115um 9.925um 43.435um
paint via3
box 9.595um 30.155um 9.935um 43.475um
paint metal4
box 9.605um 30.195um 9.925um 30.515um
paint via3
box 8.965um 37.730um 9.285um 37.990um
paint metal1
box 8.995um 37.730um 9.255um 37.990um
paint via1
box 8.985um 37.630um 9.265um 38.090um
paint metal2
box 8.985um 37.720um 9.265um 38.000um
paint via2
box 8.955um 37.500um 9.295um 38.220um
paint metal3
box 8.965um 37.700um 9.285um 38.020um
paint via3
box 8.955um 28.055um 9.295um 38.060um
paint metal4
box 8.965um 28.095um 9.285um 28.415um
paint via3

# xm1_4
box 12.175um 43.115um 12.435um 43.435um
paint metal1
box 12.175um 43.145um 12.435um 43.405um
paint via1
box 12.115um 43.045um 12.445um 43.505um
paint metal2
box 12.115um 43.135um 12.395um 43.415um
paint via2
box 12.085um 42.915um 12.425um 43.635um
paint metal3
box 12.095um 43.115um 12.415um 43.435um
paint via3
box 12.085um 30.855um 12.425um 43.475um
paint metal4
box 12.095um 30.895um 12.415um 31.215um
paint via3
box 13.355um 43.115um 13.615um 43.435um
paint metal1
box 13.355um 43.145um 13.615um 43.405um
paint via1
box 13.345um 43.045um 13.675um 43.505um
paint metal2
box 13.395um 43.135um 13.675um 43.415um
paint via2
box 13.365um 42.915um 13.705um 43.635um
paint metal3
box 13.375um 43.115um 13.695um 43.435um
paint via3
box 13.365um 30.155um 13.705um 43.475um
paint metal4
box 13.375um 30.195um 13.695um 30.515um
paint via3
box 12.735um 37.730um 13.055um 37.990um
paint metal1
box 12.765um 37.730um 13.025um 37.990um
paint via1
box 12.755um 37.630um 13.035um 38.090um
paint metal2
box 12.755um 37.720um 13.035um 38.000um
paint via2
box 12.725um 37.500um 13.065um 38.220um
paint metal3
box 12.735um 37.700um 13.055um 38.020um
paint via3
box 12.725um 28.055um 13.065um 38.060um
paint metal4
box 12.735um 28.095um 13.055um 28.415um
paint via3

# xm2_4
box 15.945um 43.115um 16.205um 43.435um
paint metal1
box 15.945um 43.145um 16.205um 43.405um
paint via1
box 15.885um 43.045um 16.215um 43.505um
paint metal2
box 15.885um 43.135um 16.165um 43.415um
paint via2
box 15.855um 42.915um 16.195um 43.635um
paint metal3
box 15.865um 43.115um 16.185um 43.435um
paint via3
box 15.855um 31.555um 16.195um 43.475um
paint metal4
box 15.865um 31.595um 16.185um 31.915um
paint via3
box 17.125um 43.115um 17.385um 43.435um
paint metal1
box 17.125um 43.145um 17.385um 43.405um
paint via1
box 17.115um 43.045um 17.445um 43.505um
paint metal2
box 17.165um 43.135um 17.445um 43.415um
paint via2
box 17.135um 42.915um 17.475um 43.635um
paint metal3
box 17.145um 43.115um 17.465um 43.435um
paint via3
box 17.135um 30.155um 17.475um 43.475um
paint metal4
box 17.145um 30.195um 17.465um 30.515um
paint via3
box 16.505um 37.730um 16.825um 37.990um
paint metal1
box 16.535um 37.730um 16.795um 37.990um
paint via1
box 16.525um 37.630um 16.805um 38.090um
paint metal2
box 16.525um 37.720um 16.805um 38.000um
paint via2
box 16.495um 37.500um 16.835um 38.220um
paint metal3
box 16.505um 37.700um 16.825um 38.020um
paint via3
box 16.495um 28.755um 16.835um 38.060um
paint metal4
box 16.505um 28.795um 16.825um 29.115um
paint via3

# xdummy_4
box 19.715um 47.835um 19.975um 48.155um
paint metal1
box 19.715um 47.865um 19.975um 48.125um
paint via1
box 19.705um 47.795um 19.985um 49.120um
paint metal2
box 20.895um 47.835um 21.155um 48.155um
paint metal1
box 20.895um 47.865um 21.155um 48.125um
paint via1
box 20.885um 47.795um 21.165um 49.120um
paint metal2
box 20.275um 37.730um 20.595um 37.990um
paint metal1
box 20.305um 37.730um 20.565um 37.990um
paint via1
box 20.295um 37.660um 20.575um 49.120um
paint metal2

# xmt_1
box 24.725um 33.765um 24.985um 34.085um
paint metal1
box 24.725um 33.795um 24.985um 34.055um
paint via1
box 24.715um 33.695um 24.995um 34.155um
paint metal2
box 24.715um 33.785um 24.995um 34.065um
paint via2
box 24.685um 33.565um 25.025um 34.285um
paint metal3
box 24.695um 33.765um 25.015um 34.085um
paint via3
box 24.685um 30.155um 25.025um 34.125um
paint metal4
box 24.695um 30.195um 25.015um 30.515um
paint via3
box 30.265um 48.015um 30.525um 48.335um
paint metal1
box 30.265um 48.045um 30.525um 48.305um
paint via1
box 30.255um 47.975um 30.535um 49.120um
paint metal2
box 27.465um 33.100um 27.785um 33.360um
paint metal1
box 27.495um 33.100um 27.755um 33.360um
paint via1
box 27.485um 33.000um 27.765um 33.460um
paint metal2
box 27.485um 33.090um 27.765um 33.370um
paint via2
box 27.455um 32.870um 27.795um 33.590um
paint metal3
box 27.465um 33.070um 27.785um 33.390um
paint via3
box 27.455um 31.555um 27.795um 33.430um
paint metal4
box 27.465um 31.595um 27.785um 31.915um
paint via3

# xmt_2
box 31.405um 33.765um 31.665um 34.085um
paint metal1
box 31.405um 33.795um 31.665um 34.055um
paint via1
box 31.395um 33.695um 31.675um 34.155um
paint metal2
box 31.395um 33.785um 31.675um 34.065um
paint via2
box 31.365um 33.565um 31.705um 34.285um
paint metal3
box 31.375um 33.765um 31.695um 34.085um
paint via3
box 31.365um 30.155um 31.705um 34.125um
paint metal4
box 31.375um 30.195um 31.695um 30.515um
paint via3
box 36.945um 48.015um 37.205um 48.335um
paint metal1
box 36.945um 48.045um 37.205um 48.305um
paint via1
box 36.935um 47.975um 37.215um 49.120um
paint metal2
box 34.145um 33.100um 34.465um 33.360um
paint metal1
box 34.175um 33.100um 34.435um 33.360um
paint via1
box 34.165um 33.000um 34.445um 33.460um
paint metal2
box 34.165um 33.090um 34.445um 33.370um
paint via2
box 34.135um 32.870um 34.475um 33.590um
paint metal3
box 34.145um 33.070um 34.465um 33.390um
paint via3
box 34.135um 31.555um 34.475um 33.430um
paint metal4
box 34.145um 31.595um 34.465um 31.915um
paint via3

# xmt_3
box 38.085um 33.765um 38.345um 34.085um
paint metal1
box 38.085um 33.795um 38.345um 34.055um
paint via1
box 38.075um 33.695um 38.355um 34.155um
paint metal2
box 38.075um 33.785um 38.355um 34.065um
paint via2
box 38.045um 33.565um 38.385um 34.285um
paint metal3
box 38.055um 33.765um 38.375um 34.085um
paint via3
box 38.045um 30.155um 38.385um 34.125um
paint metal4
box 38.055um 30.195um 38.375um 30.515um
paint via3
box 43.625um 48.015um 43.885um 48.335um
paint metal1
box 43.625um 48.045um 43.885um 48.305um
paint via1
box 43.615um 47.975um 43.895um 49.120um
paint metal2
box 40.825um 33.100um 41.145um 33.360um
paint metal1
box 40.855um 33.100um 41.115um 33.360um
paint via1
box 40.845um 33.000um 41.125um 33.460um
paint metal2
box 40.845um 33.090um 41.125um 33.370um
paint via2
box 40.815um 32.870um 41.155um 33.590um
paint metal3
box 40.825um 33.070um 41.145um 33.390um
paint via3
box 40.815um 31.555um 41.155um 33.430um
paint metal4
box 40.825um 31.595um 41.145um 31.915um
paint via3

# xmt_4
box 44.765um 33.765um 45.025um 34.085um
paint metal1
box 44.765um 33.795um 45.025um 34.055um
paint via1
box 44.755um 33.695um 45.035um 34.155um
paint metal2
box 44.755um 33.785um 45.035um 34.065um
paint via2
box 44.725um 33.565um 45.065um 34.285um
paint metal3
box 44.735um 33.765um 45.055um 34.085um
paint via3
box 44.725um 30.155um 45.065um 34.125um
paint metal4
box 44.735um 30.195um 45.055um 30.515um
paint via3
box 50.305um 48.015um 50.565um 48.335um
paint metal1
box 50.305um 48.045um 50.565um 48.305um
paint via1
box 50.295um 47.975um 50.575um 49.120um
paint metal2
box 47.505um 33.100um 47.825um 33.360um
paint metal1
box 47.535um 33.100um 47.795um 33.360um
paint via1
box 47.525um 33.000um 47.805um 33.460um
paint metal2
box 47.525um 33.090um 47.805um 33.370um
paint via2
box 47.495um 32.870um 47.835um 33.590um
paint metal3
box 47.505um 33.070um 47.825um 33.390um
paint via3
box 47.495um 31.555um 47.835um 33.430um
paint metal4
box 47.505um 31.595um 47.825um 31.915um
paint via3

# xmb2_1
box 53.975um 35.795um 54.235um 36.115um
paint metal1
box 53.975um 35.825um 54.235um 36.085um
paint via1
box 53.965um 35.725um 54.245um 36.185um
paint metal2
box 53.965um 35.815um 54.245um 36.095um
paint via2
box 53.935um 35.595um 54.275um 36.315um
paint metal3
box 53.945um 35.795um 54.265um 36.115um
paint via3
box 53.935um 30.855um 54.275um 36.155um
paint metal4
box 53.945um 30.895um 54.265um 31.215um
paint via3
box 59.515um 35.795um 59.775um 36.115um
paint metal1
box 59.515um 35.825um 59.775um 36.085um
paint via1
box 59.505um 35.725um 59.785um 36.185um
paint metal2
box 59.505um 35.815um 59.785um 36.095um
paint via2
box 59.475um 35.595um 59.815um 36.315um
paint metal3
box 59.485um 35.795um 59.805um 36.115um
paint via3
box 59.475um 29.455um 59.815um 36.155um
paint metal4
box 59.485um 29.495um 59.805um 29.815um
paint via3
box 56.715um 35.130um 57.035um 35.390um
paint metal1
box 56.745um 35.130um 57.005um 35.390um
paint via1
box 56.735um 35.030um 57.015um 35.490um
paint metal2
box 56.735um 35.120um 57.015um 35.400um
paint via2
box 56.705um 34.900um 57.045um 35.620um
paint metal3
box 56.715um 35.100um 57.035um 35.420um
paint via3
box 56.705um 31.555um 57.045um 35.460um
paint metal4
box 56.715um 31.595um 57.035um 31.915um
paint via3

# xmb2_2
box 60.655um 35.795um 60.915um 36.115um
paint metal1
box 60.655um 35.825um 60.915um 36.085um
paint via1
box 60.645um 35.725um 60.925um 36.185um
paint metal2
box 60.645um 35.815um 60.925um 36.095um
paint via2
box 60.615um 35.595um 60.955um 36.315um
paint metal3
box 60.625um 35.795um 60.945um 36.115um
paint via3
box 60.615um 30.855um 60.955um 36.155um
paint metal4
box 60.625um 30.895um 60.945um 31.215um
paint via3
box 66.195um 35.795um 66.455um 36.115um
paint metal1
box 66.195um 35.825um 66.455um 36.085um
paint via1
box 66.185um 35.725um 66.465um 36.185um
paint metal2
box 66.185um 35.815um 66.465um 36.095um
paint via2
box 66.155um 35.595um 66.495um 36.315um
paint metal3
box 66.165um 35.795um 66.485um 36.115um
paint via3
box 66.155um 29.455um 66.495um 36.155um
paint metal4
box 66.165um 29.495um 66.485um 29.815um
paint via3
box 63.395um 35.130um 63.715um 35.390um
paint metal1
box 63.425um 35.130um 63.685um 35.390um
paint via1
box 63.415um 35.030um 63.695um 35.490um
paint metal2
box 63.415um 35.120um 63.695um 35.400um
paint via2
box 63.385um 34.900um 63.725um 35.620um
paint metal3
box 63.395um 35.100um 63.715um 35.420um
paint via3
box 63.385um 31.555um 63.725um 35.460um
paint metal4
box 63.395um 31.595um 63.715um 31.915um
paint via3

# xmb2_3
box 67.335um 35.795um 67.595um 36.115um
paint metal1
box 67.335um 35.825um 67.595um 36.085um
paint via1
box 67.325um 35.725um 67.605um 36.185um
paint metal2
box 67.325um 35.815um 67.605um 36.095um
paint via2
box 67.295um 35.595um 67.635um 36.315um
paint metal3
box 67.305um 35.795um 67.625um 36.115um
paint via3
box 67.295um 30.855um 67.635um 36.155um
paint metal4
box 67.305um 30.895um 67.625um 31.215um
paint via3
box 72.875um 35.795um 73.135um 36.115um
paint metal1
box 72.875um 35.825um 73.135um 36.085um
paint via1
box 72.865um 35.725um 73.145um 36.185um
paint metal2
box 72.865um 35.815um 73.145um 36.095um
paint via2
box 72.835um 35.595um 73.175um 36.315um
paint metal3
box 72.845um 35.795um 73.165um 36.115um
paint via3
box 72.835um 29.455um 73.175um 36.155um
paint metal4
box 72.845um 29.495um 73.165um 29.815um
paint via3
box 70.075um 35.130um 70.395um 35.390um
paint metal1
box 70.105um 35.130um 70.365um 35.390um
paint via1
box 70.095um 35.030um 70.375um 35.490um
paint metal2
box 70.095um 35.120um 70.375um 35.400um
paint via2
box 70.065um 34.900um 70.405um 35.620um
paint metal3
box 70.075um 35.100um 70.395um 35.420um
paint via3
box 70.065um 31.555um 70.405um 35.460um
paint metal4
box 70.075um 31.595um 70.395um 31.915um
paint via3

# xmb2_4
box 74.015um 35.795um 74.275um 36.115um
paint metal1
box 74.015um 35.825um 74.275um 36.085um
paint via1
box 74.005um 35.725um 74.285um 36.185um
paint metal2
box 74.005um 35.815um 74.285um 36.095um
paint via2
box 73.975um 35.595um 74.315um 36.315um
paint metal3
box 73.985um 35.795um 74.305um 36.115um
paint via3
box 73.975um 30.855um 74.315um 36.155um
paint metal4
box 73.985um 30.895um 74.305um 31.215um
paint via3
box 79.555um 35.795um 79.815um 36.115um
paint metal1
box 79.555um 35.825um 79.815um 36.085um
paint via1
box 79.545um 35.725um 79.825um 36.185um
paint metal2
box 79.545um 35.815um 79.825um 36.095um
paint via2
box 79.515um 35.595um 79.855um 36.315um
paint metal3
box 79.525um 35.795um 79.845um 36.115um
paint via3
box 79.515um 29.455um 79.855um 36.155um
paint metal4
box 79.525um 29.495um 79.845um 29.815um
paint via3
box 76.755um 35.130um 77.075um 35.390um
paint metal1
box 76.785um 35.130um 77.045um 35.390um
paint via1
box 76.775um 35.030um 77.055um 35.490um
paint metal2
box 76.775um 35.120um 77.055um 35.400um
paint via2
box 76.745um 34.900um 77.085um 35.620um
paint metal3
box 76.755um 35.100um 77.075um 35.420um
paint via3
box 76.745um 31.555um 77.085um 35.460um
paint metal4
box 76.755um 31.595um 77.075um 31.915um
paint via3

# xmb2_5
box 80.695um 35.795um 80.955um 36.115um
paint metal1
box 80.695um 35.825um 80.955um 36.085um
paint via1
box 80.685um 35.725um 80.965um 36.185um
paint metal2
box 80.685um 35.815um 80.965um 36.095um
paint via2
box 80.655um 35.595um 80.995um 36.315um
paint metal3
box 80.665um 35.795um 80.985um 36.115um
paint via3
box 80.655um 30.855um 80.995um 36.155um
paint metal4
box 80.665um 30.895um 80.985um 31.215um
paint via3
box 86.235um 35.795um 86.495um 36.115um
paint metal1
box 86.235um 35.825um 86.495um 36.085um
paint via1
box 86.225um 35.725um 86.505um 36.185um
paint metal2
box 86.225um 35.815um 86.505um 36.095um
paint via2
box 86.195um 35.595um 86.535um 36.315um
paint metal3
box 86.205um 35.795um 86.525um 36.115um
paint via3
box 86.195um 29.455um 86.535um 36.155um
paint metal4
box 86.205um 29.495um 86.525um 29.815um
paint via3
box 83.435um 35.130um 83.755um 35.390um
paint metal1
box 83.465um 35.130um 83.725um 35.390um
paint via1
box 83.455um 35.030um 83.735um 35.490um
paint metal2
box 83.455um 35.120um 83.735um 35.400um
paint via2
box 83.425um 34.900um 83.765um 35.620um
paint metal3
box 83.435um 35.100um 83.755um 35.420um
paint via3
box 83.425um 31.555um 83.765um 35.460um
paint metal4
box 83.435um 31.595um 83.755um 31.915um
paint via3

# xm7
box 0.705um 52.375um 0.965um 52.695um
paint metal1
box 0.705um 52.405um 0.965um 52.665um
paint via1
box 0.695um 52.335um 0.975um 66.175um
paint metal2
box 0.695um 65.835um 0.975um 66.115um
paint via2
box 2.125um 52.375um 2.385um 52.695um
paint metal1
box 2.125um 52.405um 2.385um 52.665um
paint via1
box 2.115um 52.335um 2.395um 61.275um
paint metal2
box 2.115um 60.935um 2.395um 61.215um
paint via2
box 1.385um 53.100um 1.705um 53.360um
paint metal1
box 1.415um 53.100um 1.675um 53.360um
paint via1
box 1.405um 53.030um 1.685um 59.175um
paint metal2
box 1.405um 58.835um 1.685um 59.115um
paint via2

# xm8
box 3.265um 52.375um 3.525um 52.695um
paint metal1
box 3.265um 52.405um 3.525um 52.665um
paint via1
box 3.255um 52.335um 3.535um 65.475um
paint metal2
box 3.255um 65.135um 3.535um 65.415um
paint via2
box 4.685um 52.375um 4.945um 52.695um
paint metal1
box 4.685um 52.405um 4.945um 52.665um
paint via1
box 4.675um 52.335um 4.955um 60.575um
paint metal2
box 4.675um 60.235um 4.955um 60.515um
paint via2
box 3.945um 53.100um 4.265um 53.360um
paint metal1
box 3.975um 53.100um 4.235um 53.360um
paint via1
box 3.965um 53.030um 4.245um 59.175um
paint metal2
box 3.965um 58.835um 4.245um 59.115um
paint via2

# xna
box 8.355um 52.215um 8.615um 52.535um
paint metal1
box 8.355um 52.245um 8.615um 52.505um
paint via1
box 8.345um 52.175um 8.625um 64.075um
paint metal2
box 8.345um 63.735um 8.625um 64.015um
paint via2
box 9.775um 52.215um 10.035um 52.535um
paint metal1
box 9.775um 52.245um 10.035um 52.505um
paint via1
box 9.765um 52.175um 10.045um 59.875um
paint metal2
box 9.765um 59.535um 10.045um 59.815um
paint via2
box 9.035um 52.940um 9.355um 53.200um
paint metal1
box 9.065um 52.940um 9.325um 53.200um
paint via1
box 9.055um 52.870um 9.335um 59.175um
paint metal2
box 9.055um 58.835um 9.335um 59.115um
paint via2

# xnb
box 10.915um 52.215um 11.175um 52.535um
paint metal1
box 10.915um 52.245um 11.175um 52.505um
paint via1
box 10.905um 52.175um 11.185um 58.475um
paint metal2
box 10.905um 58.135um 11.185um 58.415um
paint via2
box 12.335um 52.215um 12.595um 52.535um
paint metal1
box 12.335um 52.245um 12.595um 52.505um
paint via1
box 12.325um 52.175um 12.605um 63.375um
paint metal2
box 12.325um 63.035um 12.605um 63.315um
paint via2
box 11.595um 52.940um 11.915um 53.200um
paint metal1
box 11.625um 52.940um 11.885um 53.200um
paint via1
box 11.615um 52.870um 11.895um 59.175um
paint metal2
box 11.615um 58.835um 11.895um 59.115um
paint via2

# xta1
box 16.005um 55.245um 16.265um 55.565um
paint metal1
box 16.005um 55.275um 16.265um 55.535um
paint via1
box 15.995um 55.205um 16.275um 61.975um
paint metal2
box 15.995um 61.635um 16.275um 61.915um
paint via2
box 21.545um 51.505um 21.805um 51.825um
paint metal1
box 21.545um 51.535um 21.805um 51.795um
paint via1
box 21.535um 50.720um 21.815um 51.865um
paint metal2
box 18.745um 55.970um 19.065um 56.230um
paint metal1
box 18.775um 55.970um 19.035um 56.230um
paint via1
box 18.765um 55.900um 19.045um 57.775um
paint metal2
box 18.765um 57.435um 19.045um 57.715um
paint via2

# xtb2
box 22.685um 55.245um 22.945um 55.565um
paint metal1
box 22.685um 55.275um 22.945um 55.535um
paint via1
box 22.675um 55.205um 22.955um 61.975um
paint metal2
box 22.675um 61.635um 22.955um 61.915um
paint via2
box 28.225um 51.505um 28.485um 51.825um
paint metal1
box 28.225um 51.535um 28.485um 51.795um
paint via1
box 28.215um 50.720um 28.495um 51.865um
paint metal2
box 25.425um 55.970um 25.745um 56.230um
paint metal1
box 25.455um 55.970um 25.715um 56.230um
paint via1
box 25.445um 55.900um 25.725um 57.775um
paint metal2
box 25.445um 57.435um 25.725um 57.715um
paint via2

# xta2
box 29.365um 55.245um 29.625um 55.565um
paint metal1
box 29.365um 55.275um 29.625um 55.535um
paint via1
box 29.355um 55.205um 29.635um 62.675um
paint metal2
box 29.355um 62.335um 29.635um 62.615um
paint via2
box 34.905um 51.505um 35.165um 51.825um
paint metal1
box 34.905um 51.535um 35.165um 51.795um
paint via1
box 34.895um 50.720um 35.175um 51.865um
paint metal2
box 32.105um 55.970um 32.425um 56.230um
paint metal1
box 32.135um 55.970um 32.395um 56.230um
paint via1
box 32.125um 55.900um 32.405um 57.775um
paint metal2
box 32.125um 57.435um 32.405um 57.715um
paint via2

# xtb1
box 36.045um 55.245um 36.305um 55.565um
paint metal1
box 36.045um 55.275um 36.305um 55.535um
paint via1
box 36.035um 55.205um 36.315um 61.275um
paint metal2
box 36.035um 60.935um 36.315um 61.215um
paint via2
box 41.585um 51.505um 41.845um 51.825um
paint metal1
box 41.585um 51.535um 41.845um 51.795um
paint via1
box 41.575um 50.720um 41.855um 51.865um
paint metal2
box 38.785um 55.970um 39.105um 56.230um
paint metal1
box 38.815um 55.970um 39.075um 56.230um
paint via1
box 38.805um 55.900um 39.085um 57.775um
paint metal2
box 38.805um 57.435um 39.085um 57.715um
paint via2

# xmb1_1
box 45.255um 54.745um 45.515um 55.065um
paint metal1
box 45.255um 54.775um 45.515um 55.035um
paint via1
box 45.245um 54.705um 45.525um 57.775um
paint metal2
box 45.245um 57.435um 45.525um 57.715um
paint via2
box 50.795um 51.505um 51.055um 51.825um
paint metal1
box 50.795um 51.535um 51.055um 51.795um
paint via1
box 50.785um 50.720um 51.065um 51.865um
paint metal2
box 47.995um 55.470um 48.315um 55.730um
paint metal1
box 48.025um 55.470um 48.285um 55.730um
paint via1
box 48.015um 55.400um 48.295um 57.775um
paint metal2
box 48.015um 57.435um 48.295um 57.715um
paint via2

# xmb1_2
box 51.935um 54.745um 52.195um 55.065um
paint metal1
box 51.935um 54.775um 52.195um 55.035um
paint via1
box 51.925um 54.705um 52.205um 57.775um
paint metal2
box 51.925um 57.435um 52.205um 57.715um
paint via2
box 57.475um 51.505um 57.735um 51.825um
paint metal1
box 57.475um 51.535um 57.735um 51.795um
paint via1
box 57.465um 50.720um 57.745um 51.865um
paint metal2
box 54.675um 55.470um 54.995um 55.730um
paint metal1
box 54.705um 55.470um 54.965um 55.730um
paint via1
box 54.695um 55.400um 54.975um 57.775um
paint metal2
box 54.695um 57.435um 54.975um 57.715um
paint via2

# xmnp
box 59.745um 53.145um 60.005um 53.465um
paint metal1
box 59.745um 53.175um 60.005um 53.435um
paint via1
box 59.735um 53.105um 60.015um 64.075um
paint metal2
box 59.735um 63.735um 60.015um 64.015um
paint via2
box 65.285um 51.505um 65.545um 51.825um
paint metal1
box 65.285um 51.535um 65.545um 51.795um
paint via1
box 65.275um 50.720um 65.555um 51.865um
paint metal2
box 62.485um 53.870um 62.805um 54.130um
paint metal1
box 62.515um 53.870um 62.775um 54.130um
paint via1
box 62.505um 53.800um 62.785um 57.775um
paint metal2
box 62.505um 57.435um 62.785um 57.715um
paint via2

# xms1
box 67.555um 51.295um 67.815um 51.615um
paint metal1
box 67.555um 51.325um 67.815um 51.585um
paint via1
box 67.545um 51.255um 67.825um 65.475um
paint metal2
box 67.545um 65.135um 67.825um 65.415um
paint via2
box 68.845um 51.295um 69.105um 51.615um
paint metal1
box 68.845um 51.325um 69.105um 51.585um
paint via1
box 68.835um 50.720um 69.115um 51.655um
paint metal2
box 68.170um 51.810um 68.490um 52.070um
paint metal1
box 68.200um 51.810um 68.460um 52.070um
paint via1
box 68.190um 51.740um 68.470um 58.475um
paint metal2
box 68.190um 58.135um 68.470um 58.415um
paint via2

# xms3
box 71.115um 52.665um 71.375um 52.985um
paint metal1
box 71.115um 52.695um 71.375um 52.955um
paint via1
box 71.105um 52.625um 71.385um 58.475um
paint metal2
box 71.105um 58.135um 71.385um 58.415um
paint via2
box 72.405um 51.505um 72.665um 51.825um
paint metal1
box 72.405um 51.535um 72.665um 51.795um
paint via1
box 72.395um 50.720um 72.675um 51.865um
paint metal2
box 71.730um 53.390um 72.050um 53.650um
paint metal1
box 71.760um 53.390um 72.020um 53.650um
paint via1
box 71.750um 53.320um 72.030um 57.775um
paint metal2
box 71.750um 57.435um 72.030um 57.715um
paint via2

# xmnc
box 76.075um 51.365um 76.335um 51.685um
paint metal1
box 76.075um 51.395um 76.335um 51.655um
paint via1
box 76.065um 51.325um 76.345um 59.175um
paint metal2
box 76.065um 58.835um 76.345um 59.115um
paint via2
box 92.365um 51.365um 92.625um 51.685um
paint metal1
box 92.365um 51.395um 92.625um 51.655um
paint via1
box 92.355um 50.720um 92.635um 51.725um
paint metal2
box 84.190um 51.950um 84.510um 52.210um
paint metal1
box 84.220um 51.950um 84.480um 52.210um
paint via1
box 84.210um 51.880um 84.490um 59.175um
paint metal2
box 84.210um 58.835um 84.490um 59.115um
paint via2

# xmp1_1
box 0.705um 72.235um 0.965um 72.555um
paint metal1
box 0.705um 72.265um 0.965um 72.525um
paint via1
box 0.695um 72.165um 0.975um 72.625um
paint metal2
box 0.695um 72.255um 0.975um 72.535um
paint via2
box 0.665um 72.035um 1.005um 72.755um
paint metal3
box 0.675um 72.235um 0.995um 72.555um
paint via3
box 0.665um 57.375um 1.005um 72.595um
paint metal4
box 0.675um 57.415um 0.995um 57.735um
paint via3
box 9.035um 77.835um 9.295um 78.155um
paint metal1
box 9.035um 77.865um 9.295um 78.125um
paint via1
box 9.025um 77.795um 9.305um 78.940um
paint metal2
box 4.840um 71.525um 5.160um 71.785um
paint metal1
box 4.870um 71.525um 5.130um 71.785um
paint via1
box 4.860um 71.425um 5.140um 71.885um
paint metal2
box 4.860um 71.515um 5.140um 71.795um
paint via2
box 4.830um 71.295um 5.170um 72.015um
paint metal3
box 4.840um 71.495um 5.160um 71.815um
paint via3
box 4.830um 65.075um 5.170um 71.855um
paint metal4
box 4.840um 65.115um 5.160um 65.435um
paint via3

# xmp2_1
box 10.175um 72.235um 10.435um 72.555um
paint metal1
box 10.175um 72.265um 10.435um 72.525um
paint via1
box 10.165um 72.165um 10.445um 72.625um
paint metal2
box 10.165um 72.255um 10.445um 72.535um
paint via2
box 10.135um 72.035um 10.475um 72.755um
paint metal3
box 10.145um 72.235um 10.465um 72.555um
paint via3
box 10.135um 65.075um 10.475um 72.595um
paint metal4
box 10.145um 65.115um 10.465um 65.435um
paint via3
box 18.505um 77.835um 18.765um 78.155um
paint metal1
box 18.505um 77.865um 18.765um 78.125um
paint via1
box 18.495um 77.795um 18.775um 78.940um
paint metal2
box 14.310um 71.525um 14.630um 71.785um
paint metal1
box 14.340um 71.525um 14.600um 71.785um
paint via1
box 14.330um 71.425um 14.610um 71.885um
paint metal2
box 14.330um 71.515um 14.610um 71.795um
paint via2
box 14.300um 71.295um 14.640um 72.015um
paint metal3
box 14.310um 71.495um 14.630um 71.815um
paint via3
box 14.300um 65.075um 14.640um 71.855um
paint metal4
box 14.310um 65.115um 14.630um 65.435um
paint via3

# xmp2_2
box 19.645um 72.235um 19.905um 72.555um
paint metal1
box 19.645um 72.265um 19.905um 72.525um
paint via1
box 19.635um 72.165um 19.915um 72.625um
paint metal2
box 19.635um 72.255um 19.915um 72.535um
paint via2
box 19.605um 72.035um 19.945um 72.755um
paint metal3
box 19.615um 72.235um 19.935um 72.555um
paint via3
box 19.605um 65.075um 19.945um 72.595um
paint metal4
box 19.615um 65.115um 19.935um 65.435um
paint via3
box 27.975um 77.835um 28.235um 78.155um
paint metal1
box 27.975um 77.865um 28.235um 78.125um
paint via1
box 27.965um 77.795um 28.245um 78.940um
paint metal2
box 23.780um 71.525um 24.100um 71.785um
paint metal1
box 23.810um 71.525um 24.070um 71.785um
paint via1
box 23.800um 71.425um 24.080um 71.885um
paint metal2
box 23.800um 71.515um 24.080um 71.795um
paint via2
box 23.770um 71.295um 24.110um 72.015um
paint metal3
box 23.780um 71.495um 24.100um 71.815um
paint via3
box 23.770um 65.075um 24.110um 71.855um
paint metal4
box 23.780um 65.115um 24.100um 65.435um
paint via3

# xmp1_2
box 29.115um 72.235um 29.375um 72.555um
paint metal1
box 29.115um 72.265um 29.375um 72.525um
paint via1
box 29.105um 72.165um 29.385um 72.625um
paint metal2
box 29.105um 72.255um 29.385um 72.535um
paint via2
box 29.075um 72.035um 29.415um 72.755um
paint metal3
box 29.085um 72.235um 29.405um 72.555um
paint via3
box 29.075um 57.375um 29.415um 72.595um
paint metal4
box 29.085um 57.415um 29.405um 57.735um
paint via3
box 37.445um 77.835um 37.705um 78.155um
paint metal1
box 37.445um 77.865um 37.705um 78.125um
paint via1
box 37.435um 77.795um 37.715um 78.940um
paint metal2
box 33.250um 71.525um 33.570um 71.785um
paint metal1
box 33.280um 71.525um 33.540um 71.785um
paint via1
box 33.270um 71.425um 33.550um 71.885um
paint metal2
box 33.270um 71.515um 33.550um 71.795um
paint via2
box 33.240um 71.295um 33.580um 72.015um
paint metal3
box 33.250um 71.495um 33.570um 71.815um
paint via3
box 33.240um 65.075um 33.580um 71.855um
paint metal4
box 33.250um 65.115um 33.570um 65.435um
paint via3

# xms2
box 41.115um 78.045um 41.375um 78.365um
paint metal1
box 41.115um 78.075um 41.375um 78.335um
paint via1
box 41.105um 77.975um 41.385um 78.435um
paint metal2
box 41.105um 78.065um 41.385um 78.345um
paint via2
box 41.075um 77.845um 41.415um 78.565um
paint metal3
box 41.085um 78.045um 41.405um 78.365um
paint via3
box 41.075um 58.075um 41.415um 78.405um
paint metal4
box 41.085um 58.115um 41.405um 58.435um
paint via3
box 61.405um 78.045um 61.665um 78.365um
paint metal1
box 61.405um 78.075um 61.665um 78.335um
paint via1
box 61.395um 78.005um 61.675um 78.940um
paint metal2
box 51.230um 77.545um 51.550um 77.805um
paint metal1
box 51.260um 77.545um 51.520um 77.805um
paint via1
box 51.250um 77.445um 51.530um 77.905um
paint metal2
box 51.250um 77.535um 51.530um 77.815um
paint via2
box 51.220um 77.315um 51.560um 78.035um
paint metal3
box 51.230um 77.515um 51.550um 77.835um
paint via3
box 51.220um 64.375um 51.560um 77.875um
paint metal4
box 51.230um 64.415um 51.550um 64.735um
paint via3

# xla_1
box 65.075um 68.035um 65.335um 68.355um
paint metal1
box 65.075um 68.065um 65.335um 68.325um
paint via1
box 65.065um 67.965um 65.345um 68.425um
paint metal2
box 65.065um 68.055um 65.345um 68.335um
paint via2
box 65.035um 67.835um 65.375um 68.555um
paint metal3
box 65.045um 68.035um 65.365um 68.355um
paint via3
box 65.035um 65.775um 65.375um 68.395um
paint metal4
box 65.045um 65.815um 65.365um 66.135um
paint via3
box 73.405um 77.835um 73.665um 78.155um
paint metal1
box 73.405um 77.865um 73.665um 78.125um
paint via1
box 73.395um 77.795um 73.675um 78.940um
paint metal2
box 69.210um 67.325um 69.530um 67.585um
paint metal1
box 69.240um 67.325um 69.500um 67.585um
paint via1
box 69.230um 67.225um 69.510um 67.685um
paint metal2
box 69.230um 67.315um 69.510um 67.595um
paint via2
box 69.200um 67.095um 69.540um 67.815um
paint metal3
box 69.210um 67.295um 69.530um 67.615um
paint via3
box 69.200um 65.075um 69.540um 67.655um
paint metal4
box 69.210um 65.115um 69.530um 65.435um
paint via3

# xlb_1
box 74.545um 68.035um 74.805um 68.355um
paint metal1
box 74.545um 68.065um 74.805um 68.325um
paint via1
box 74.535um 67.965um 74.815um 68.425um
paint metal2
box 74.535um 68.055um 74.815um 68.335um
paint via2
box 74.505um 67.835um 74.845um 68.555um
paint metal3
box 74.515um 68.035um 74.835um 68.355um
paint via3
box 74.505um 64.375um 74.845um 68.395um
paint metal4
box 74.515um 64.415um 74.835um 64.735um
paint via3
box 82.875um 77.835um 83.135um 78.155um
paint metal1
box 82.875um 77.865um 83.135um 78.125um
paint via1
box 82.865um 77.795um 83.145um 78.940um
paint metal2
box 78.680um 67.325um 79.000um 67.585um
paint metal1
box 78.710um 67.325um 78.970um 67.585um
paint via1
box 78.700um 67.225um 78.980um 67.685um
paint metal2
box 78.700um 67.315um 78.980um 67.595um
paint via2
box 78.670um 67.095um 79.010um 67.815um
paint metal3
box 78.680um 67.295um 79.000um 67.615um
paint via3
box 78.670um 65.075um 79.010um 67.655um
paint metal4
box 78.680um 65.115um 79.000um 65.435um
paint via3

# xlb_2
box 84.015um 68.035um 84.275um 68.355um
paint metal1
box 84.015um 68.065um 84.275um 68.325um
paint via1
box 84.005um 67.965um 84.285um 68.425um
paint metal2
box 84.005um 68.055um 84.285um 68.335um
paint via2
box 83.975um 67.835um 84.315um 68.555um
paint metal3
box 83.985um 68.035um 84.305um 68.355um
paint via3
box 83.975um 64.375um 84.315um 68.395um
paint metal4
box 83.985um 64.415um 84.305um 64.735um
paint via3
box 92.345um 77.835um 92.605um 78.155um
paint metal1
box 92.345um 77.865um 92.605um 78.125um
paint via1
box 92.335um 77.795um 92.615um 78.940um
paint metal2
box 88.150um 67.325um 88.470um 67.585um
paint metal1
box 88.180um 67.325um 88.440um 67.585um
paint via1
box 88.170um 67.225um 88.450um 67.685um
paint metal2
box 88.170um 67.315um 88.450um 67.595um
paint via2
box 88.140um 67.095um 88.480um 67.815um
paint metal3
box 88.150um 67.295um 88.470um 67.615um
paint via3
box 88.140um 65.075um 88.480um 67.655um
paint metal4
box 88.150um 65.115um 88.470um 65.435um
paint via3

# xla_2
box 93.485um 68.035um 93.745um 68.355um
paint metal1
box 93.485um 68.065um 93.745um 68.325um
paint via1
box 93.475um 67.965um 93.755um 68.425um
paint metal2
box 93.475um 68.055um 93.755um 68.335um
paint via2
box 93.445um 67.835um 93.785um 68.555um
paint metal3
box 93.455um 68.035um 93.775um 68.355um
paint via3
box 93.445um 65.775um 93.785um 68.395um
paint metal4
box 93.455um 65.815um 93.775um 66.135um
paint via3
box 101.815um 77.835um 102.075um 78.155um
paint metal1
box 101.815um 77.865um 102.075um 78.125um
paint via1
box 101.805um 77.795um 102.085um 78.940um
paint metal2
box 97.620um 67.325um 97.940um 67.585um
paint metal1
box 97.650um 67.325um 97.910um 67.585um
paint via1
box 97.640um 67.225um 97.920um 67.685um
paint metal2
box 97.640um 67.315um 97.920um 67.595um
paint via2
box 97.610um 67.095um 97.950um 67.815um
paint metal3
box 97.620um 67.295um 97.940um 67.615um
paint via3
box 97.610um 65.075um 97.950um 67.655um
paint metal4
box 97.620um 65.115um 97.940um 65.435um
paint via3

# xm3_1
box 0.705um 104.695um 0.965um 105.015um
paint metal1
box 0.705um 104.725um 0.965um 104.985um
paint via1
box 0.695um 104.655um 0.975um 107.975um
paint metal2
box 0.695um 107.635um 0.975um 107.915um
paint via2
box 9.035um 81.325um 9.295um 81.645um
paint metal1
box 9.035um 81.355um 9.295um 81.615um
paint via1
box 9.025um 80.540um 9.305um 81.685um
paint metal2
box 4.840um 105.465um 5.160um 105.725um
paint metal1
box 4.870um 105.465um 5.130um 105.725um
paint via1
box 4.860um 105.395um 5.140um 107.275um
paint metal2
box 4.860um 106.935um 5.140um 107.215um
paint via2

# xm4_1
box 10.175um 104.695um 10.435um 105.015um
paint metal1
box 10.175um 104.725um 10.435um 104.985um
paint via1
box 10.165um 104.655um 10.445um 108.675um
paint metal2
box 10.165um 108.335um 10.445um 108.615um
paint via2
box 18.505um 81.325um 18.765um 81.645um
paint metal1
box 18.505um 81.355um 18.765um 81.615um
paint via1
box 18.495um 80.540um 18.775um 81.685um
paint metal2
box 14.310um 105.465um 14.630um 105.725um
paint metal1
box 14.340um 105.465um 14.600um 105.725um
paint via1
box 14.330um 105.395um 14.610um 107.275um
paint metal2
box 14.330um 106.935um 14.610um 107.215um
paint via2

# xm4_2
box 19.645um 104.695um 19.905um 105.015um
paint metal1
box 19.645um 104.725um 19.905um 104.985um
paint via1
box 19.635um 104.655um 19.915um 108.675um
paint metal2
box 19.635um 108.335um 19.915um 108.615um
paint via2
box 27.975um 81.325um 28.235um 81.645um
paint metal1
box 27.975um 81.355um 28.235um 81.615um
paint via1
box 27.965um 80.540um 28.245um 81.685um
paint metal2
box 23.780um 105.465um 24.100um 105.725um
paint metal1
box 23.810um 105.465um 24.070um 105.725um
paint via1
box 23.800um 105.395um 24.080um 107.275um
paint metal2
box 23.800um 106.935um 24.080um 107.215um
paint via2

# xm3_2
box 29.115um 104.695um 29.375um 105.015um
paint metal1
box 29.115um 104.725um 29.375um 104.985um
paint via1
box 29.105um 104.655um 29.385um 107.975um
paint metal2
box 29.105um 107.635um 29.385um 107.915um
paint via2
box 37.445um 81.325um 37.705um 81.645um
paint metal1
box 37.445um 81.355um 37.705um 81.615um
paint via1
box 37.435um 80.540um 37.715um 81.685um
paint metal2
box 33.250um 105.465um 33.570um 105.725um
paint metal1
box 33.280um 105.465um 33.540um 105.725um
paint via1
box 33.270um 105.395um 33.550um 107.275um
paint metal2
box 33.270um 106.935um 33.550um 107.215um
paint via2

# xm3_3
box 38.585um 104.695um 38.845um 105.015um
paint metal1
box 38.585um 104.725um 38.845um 104.985um
paint via1
box 38.575um 104.655um 38.855um 107.975um
paint metal2
box 38.575um 107.635um 38.855um 107.915um
paint via2
box 46.915um 81.325um 47.175um 81.645um
paint metal1
box 46.915um 81.355um 47.175um 81.615um
paint via1
box 46.905um 80.540um 47.185um 81.685um
paint metal2
box 42.720um 105.465um 43.040um 105.725um
paint metal1
box 42.750um 105.465um 43.010um 105.725um
paint via1
box 42.740um 105.395um 43.020um 107.275um
paint metal2
box 42.740um 106.935um 43.020um 107.215um
paint via2

# xm4_3
box 48.055um 104.695um 48.315um 105.015um
paint metal1
box 48.055um 104.725um 48.315um 104.985um
paint via1
box 48.045um 104.655um 48.325um 108.675um
paint metal2
box 48.045um 108.335um 48.325um 108.615um
paint via2
box 56.385um 81.325um 56.645um 81.645um
paint metal1
box 56.385um 81.355um 56.645um 81.615um
paint via1
box 56.375um 80.540um 56.655um 81.685um
paint metal2
box 52.190um 105.465um 52.510um 105.725um
paint metal1
box 52.220um 105.465um 52.480um 105.725um
paint via1
box 52.210um 105.395um 52.490um 107.275um
paint metal2
box 52.210um 106.935um 52.490um 107.215um
paint via2

# xm5_1
box 0.705um 119.820um 0.965um 120.140um
paint metal1
box 0.705um 119.850um 0.965um 120.110um
paint via1
box 0.695um 119.750um 0.975um 120.210um
paint metal2
box 0.695um 119.840um 0.975um 120.120um
paint via2
box 0.665um 119.620um 1.005um 120.340um
paint metal3
box 0.675um 119.820um 0.995um 120.140um
paint via3
box 0.665um 113.175um 1.005um 120.180um
paint metal4
box 0.675um 113.215um 0.995um 113.535um
paint via3
box 2.495um 119.820um 2.755um 120.140um
paint metal1
box 2.495um 119.850um 2.755um 120.110um
paint via1
box 2.485um 119.750um 2.765um 120.210um
paint metal2
box 2.485um 119.840um 2.765um 120.120um
paint via2
box 2.455um 119.620um 2.795um 120.340um
paint metal3
box 2.465um 119.820um 2.785um 120.140um
paint via3
box 2.455um 107.575um 2.795um 120.180um
paint metal4
box 2.465um 107.615um 2.785um 107.935um
paint via3
box 1.570um 119.110um 1.890um 119.370um
paint metal1
box 1.600um 119.110um 1.860um 119.370um
paint via1
box 1.590um 119.010um 1.870um 119.470um
paint metal2
box 1.590um 119.100um 1.870um 119.380um
paint via2
box 1.560um 118.880um 1.900um 119.600um
paint metal3
box 1.570um 119.080um 1.890um 119.400um
paint via3
box 1.560um 111.775um 1.900um 119.440um
paint metal4
box 1.570um 111.815um 1.890um 112.135um
paint via3

# xm6_1
box 3.635um 119.820um 3.895um 120.140um
paint metal1
box 3.635um 119.850um 3.895um 120.110um
paint via1
box 3.625um 119.750um 3.905um 120.210um
paint metal2
box 3.625um 119.840um 3.905um 120.120um
paint via2
box 3.595um 119.620um 3.935um 120.340um
paint metal3
box 3.605um 119.820um 3.925um 120.140um
paint via3
box 3.595um 112.475um 3.935um 120.180um
paint metal4
box 3.605um 112.515um 3.925um 112.835um
paint via3
box 5.425um 119.820um 5.685um 120.140um
paint metal1
box 5.425um 119.850um 5.685um 120.110um
paint via1
box 5.415um 119.750um 5.695um 120.210um
paint metal2
box 5.415um 119.840um 5.695um 120.120um
paint via2
box 5.385um 119.620um 5.725um 120.340um
paint metal3
box 5.395um 119.820um 5.715um 120.140um
paint via3
box 5.385um 108.275um 5.725um 120.180um
paint metal4
box 5.395um 108.315um 5.715um 108.635um
paint via3
box 4.500um 119.110um 4.820um 119.370um
paint metal1
box 4.530um 119.110um 4.790um 119.370um
paint via1
box 4.520um 119.010um 4.800um 119.470um
paint metal2
box 4.520um 119.100um 4.800um 119.380um
paint via2
box 4.490um 118.880um 4.830um 119.600um
paint metal3
box 4.500um 119.080um 4.820um 119.400um
paint via3
box 4.490um 111.775um 4.830um 119.440um
paint metal4
box 4.500um 111.815um 4.820um 112.135um
paint via3

# xm6_2
box 6.565um 119.820um 6.825um 120.140um
paint metal1
box 6.565um 119.850um 6.825um 120.110um
paint via1
box 6.555um 119.750um 6.835um 120.210um
paint metal2
box 6.555um 119.840um 6.835um 120.120um
paint via2
box 6.525um 119.620um 6.865um 120.340um
paint metal3
box 6.535um 119.820um 6.855um 120.140um
paint via3
box 6.525um 112.475um 6.865um 120.180um
paint metal4
box 6.535um 112.515um 6.855um 112.835um
paint via3
box 8.355um 119.820um 8.615um 120.140um
paint metal1
box 8.355um 119.850um 8.615um 120.110um
paint via1
box 8.345um 119.750um 8.625um 120.210um
paint metal2
box 8.345um 119.840um 8.625um 120.120um
paint via2
box 8.315um 119.620um 8.655um 120.340um
paint metal3
box 8.325um 119.820um 8.645um 120.140um
paint via3
box 8.315um 108.275um 8.655um 120.180um
paint metal4
box 8.325um 108.315um 8.645um 108.635um
paint via3
box 7.430um 119.110um 7.750um 119.370um
paint metal1
box 7.460um 119.110um 7.720um 119.370um
paint via1
box 7.450um 119.010um 7.730um 119.470um
paint metal2
box 7.450um 119.100um 7.730um 119.380um
paint via2
box 7.420um 118.880um 7.760um 119.600um
paint metal3
box 7.430um 119.080um 7.750um 119.400um
paint via3
box 7.420um 111.775um 7.760um 119.440um
paint metal4
box 7.430um 111.815um 7.750um 112.135um
paint via3

# xm5_2
box 9.495um 119.820um 9.755um 120.140um
paint metal1
box 9.495um 119.850um 9.755um 120.110um
paint via1
box 9.485um 119.750um 9.765um 120.210um
paint metal2
box 9.485um 119.840um 9.765um 120.120um
paint via2
box 9.455um 119.620um 9.795um 120.340um
paint metal3
box 9.465um 119.820um 9.785um 120.140um
paint via3
box 9.455um 113.175um 9.795um 120.180um
paint metal4
box 9.465um 113.215um 9.785um 113.535um
paint via3
box 11.285um 119.820um 11.545um 120.140um
paint metal1
box 11.285um 119.850um 11.545um 120.110um
paint via1
box 11.275um 119.750um 11.555um 120.210um
paint metal2
box 11.275um 119.840um 11.555um 120.120um
paint via2
box 11.245um 119.620um 11.585um 120.340um
paint metal3
box 11.255um 119.820um 11.575um 120.140um
paint via3
box 11.245um 107.575um 11.585um 120.180um
paint metal4
box 11.255um 107.615um 11.575um 107.935um
paint via3
box 10.360um 119.110um 10.680um 119.370um
paint metal1
box 10.390um 119.110um 10.650um 119.370um
paint via1
box 10.380um 119.010um 10.660um 119.470um
paint metal2
box 10.380um 119.100um 10.660um 119.380um
paint via2
box 10.350um 118.880um 10.690um 119.600um
paint metal3
box 10.360um 119.080um 10.680um 119.400um
paint via3
box 10.350um 111.775um 10.690um 119.440um
paint metal4
box 10.360um 111.815um 10.680um 112.135um
paint via3

# xm5_3
box 12.425um 119.820um 12.685um 120.140um
paint metal1
box 12.425um 119.850um 12.685um 120.110um
paint via1
box 12.415um 119.750um 12.695um 120.210um
paint metal2
box 12.415um 119.840um 12.695um 120.120um
paint via2
box 12.385um 119.620um 12.725um 120.340um
paint metal3
box 12.395um 119.820um 12.715um 120.140um
paint via3
box 12.385um 113.175um 12.725um 120.180um
paint metal4
box 12.395um 113.215um 12.715um 113.535um
paint via3
box 14.215um 119.820um 14.475um 120.140um
paint metal1
box 14.215um 119.850um 14.475um 120.110um
paint via1
box 14.205um 119.750um 14.485um 120.210um
paint metal2
box 14.205um 119.840um 14.485um 120.120um
paint via2
box 14.175um 119.620um 14.515um 120.340um
paint metal3
box 14.185um 119.820um 14.505um 120.140um
paint via3
box 14.175um 107.575um 14.515um 120.180um
paint metal4
box 14.185um 107.615um 14.505um 107.935um
paint via3
box 13.290um 119.110um 13.610um 119.370um
paint metal1
box 13.320um 119.110um 13.580um 119.370um
paint via1
box 13.310um 119.010um 13.590um 119.470um
paint metal2
box 13.310um 119.100um 13.590um 119.380um
paint via2
box 13.280um 118.880um 13.620um 119.600um
paint metal3
box 13.290um 119.080um 13.610um 119.400um
paint via3
box 13.280um 111.775um 13.620um 119.440um
paint metal4
box 13.290um 111.815um 13.610um 112.135um
paint via3

# xm6_3
box 15.355um 119.820um 15.615um 120.140um
paint metal1
box 15.355um 119.850um 15.615um 120.110um
paint via1
box 15.345um 119.750um 15.625um 120.210um
paint metal2
box 15.345um 119.840um 15.625um 120.120um
paint via2
box 15.315um 119.620um 15.655um 120.340um
paint metal3
box 15.325um 119.820um 15.645um 120.140um
paint via3
box 15.315um 112.475um 15.655um 120.180um
paint metal4
box 15.325um 112.515um 15.645um 112.835um
paint via3
box 17.145um 119.820um 17.405um 120.140um
paint metal1
box 17.145um 119.850um 17.405um 120.110um
paint via1
box 17.135um 119.750um 17.415um 120.210um
paint metal2
box 17.135um 119.840um 17.415um 120.120um
paint via2
box 17.105um 119.620um 17.445um 120.340um
paint metal3
box 17.115um 119.820um 17.435um 120.140um
paint via3
box 17.105um 108.275um 17.445um 120.180um
paint metal4
box 17.115um 108.315um 17.435um 108.635um
paint via3
box 16.220um 119.110um 16.540um 119.370um
paint metal1
box 16.250um 119.110um 16.510um 119.370um
paint via1
box 16.240um 119.010um 16.520um 119.470um
paint metal2
box 16.240um 119.100um 16.520um 119.380um
paint via2
box 16.210um 118.880um 16.550um 119.600um
paint metal3
box 16.220um 119.080um 16.540um 119.400um
paint via3
box 16.210um 111.775um 16.550um 119.440um
paint metal4
box 16.220um 111.815um 16.540um 112.135um
paint via3

# xm6_4
box 18.285um 119.820um 18.545um 120.140um
paint metal1
box 18.285um 119.850um 18.545um 120.110um
paint via1
box 18.275um 119.750um 18.555um 120.210um
paint metal2
box 18.275um 119.840um 18.555um 120.120um
paint via2
box 18.245um 119.620um 18.585um 120.340um
paint metal3
box 18.255um 119.820um 18.575um 120.140um
paint via3
box 18.245um 112.475um 18.585um 120.180um
paint metal4
box 18.255um 112.515um 18.575um 112.835um
paint via3
box 20.075um 119.820um 20.335um 120.140um
paint metal1
box 20.075um 119.850um 20.335um 120.110um
paint via1
box 20.065um 119.750um 20.345um 120.210um
paint metal2
box 20.065um 119.840um 20.345um 120.120um
paint via2
box 20.035um 119.620um 20.375um 120.340um
paint metal3
box 20.045um 119.820um 20.365um 120.140um
paint via3
box 20.035um 108.275um 20.375um 120.180um
paint metal4
box 20.045um 108.315um 20.365um 108.635um
paint via3
box 19.150um 119.110um 19.470um 119.370um
paint metal1
box 19.180um 119.110um 19.440um 119.370um
paint via1
box 19.170um 119.010um 19.450um 119.470um
paint metal2
box 19.170um 119.100um 19.450um 119.380um
paint via2
box 19.140um 118.880um 19.480um 119.600um
paint metal3
box 19.150um 119.080um 19.470um 119.400um
paint via3
box 19.140um 111.775um 19.480um 119.440um
paint metal4
box 19.150um 111.815um 19.470um 112.135um
paint via3

# xm5_4
box 21.215um 119.820um 21.475um 120.140um
paint metal1
box 21.215um 119.850um 21.475um 120.110um
paint via1
box 21.205um 119.750um 21.485um 120.210um
paint metal2
box 21.205um 119.840um 21.485um 120.120um
paint via2
box 21.175um 119.620um 21.515um 120.340um
paint metal3
box 21.185um 119.820um 21.505um 120.140um
paint via3
box 21.175um 113.175um 21.515um 120.180um
paint metal4
box 21.185um 113.215um 21.505um 113.535um
paint via3
box 23.005um 119.820um 23.265um 120.140um
paint metal1
box 23.005um 119.850um 23.265um 120.110um
paint via1
box 22.995um 119.750um 23.275um 120.210um
paint metal2
box 22.995um 119.840um 23.275um 120.120um
paint via2
box 22.965um 119.620um 23.305um 120.340um
paint metal3
box 22.975um 119.820um 23.295um 120.140um
paint via3
box 22.965um 107.575um 23.305um 120.180um
paint metal4
box 22.975um 107.615um 23.295um 107.935um
paint via3
box 22.080um 119.110um 22.400um 119.370um
paint metal1
box 22.110um 119.110um 22.370um 119.370um
paint via1
box 22.100um 119.010um 22.380um 119.470um
paint metal2
box 22.100um 119.100um 22.380um 119.380um
paint via2
box 22.070um 118.880um 22.410um 119.600um
paint metal3
box 22.080um 119.080um 22.400um 119.400um
paint via3
box 22.070um 111.775um 22.410um 119.440um
paint metal4
box 22.080um 111.815um 22.400um 112.135um
paint via3

# xm5_5
box 24.145um 119.820um 24.405um 120.140um
paint metal1
box 24.145um 119.850um 24.405um 120.110um
paint via1
box 24.135um 119.750um 24.415um 120.210um
paint metal2
box 24.135um 119.840um 24.415um 120.120um
paint via2
box 24.105um 119.620um 24.445um 120.340um
paint metal3
box 24.115um 119.820um 24.435um 120.140um
paint via3
box 24.105um 113.175um 24.445um 120.180um
paint metal4
box 24.115um 113.215um 24.435um 113.535um
paint via3
box 25.935um 119.820um 26.195um 120.140um
paint metal1
box 25.935um 119.850um 26.195um 120.110um
paint via1
box 25.925um 119.750um 26.205um 120.210um
paint metal2
box 25.925um 119.840um 26.205um 120.120um
paint via2
box 25.895um 119.620um 26.235um 120.340um
paint metal3
box 25.905um 119.820um 26.225um 120.140um
paint via3
box 25.895um 107.575um 26.235um 120.180um
paint metal4
box 25.905um 107.615um 26.225um 107.935um
paint via3
box 25.010um 119.110um 25.330um 119.370um
paint metal1
box 25.040um 119.110um 25.300um 119.370um
paint via1
box 25.030um 119.010um 25.310um 119.470um
paint metal2
box 25.030um 119.100um 25.310um 119.380um
paint via2
box 25.000um 118.880um 25.340um 119.600um
paint metal3
box 25.010um 119.080um 25.330um 119.400um
paint via3
box 25.000um 111.775um 25.340um 119.440um
paint metal4
box 25.010um 111.815um 25.330um 112.135um
paint via3

# xm6_5
box 27.075um 119.820um 27.335um 120.140um
paint metal1
box 27.075um 119.850um 27.335um 120.110um
paint via1
box 27.065um 119.750um 27.345um 120.210um
paint metal2
box 27.065um 119.840um 27.345um 120.120um
paint via2
box 27.035um 119.620um 27.375um 120.340um
paint metal3
box 27.045um 119.820um 27.365um 120.140um
paint via3
box 27.035um 112.475um 27.375um 120.180um
paint metal4
box 27.045um 112.515um 27.365um 112.835um
paint via3
box 28.865um 119.820um 29.125um 120.140um
paint metal1
box 28.865um 119.850um 29.125um 120.110um
paint via1
box 28.855um 119.750um 29.135um 120.210um
paint metal2
box 28.855um 119.840um 29.135um 120.120um
paint via2
box 28.825um 119.620um 29.165um 120.340um
paint metal3
box 28.835um 119.820um 29.155um 120.140um
paint via3
box 28.825um 108.275um 29.165um 120.180um
paint metal4
box 28.835um 108.315um 29.155um 108.635um
paint via3
box 27.940um 119.110um 28.260um 119.370um
paint metal1
box 27.970um 119.110um 28.230um 119.370um
paint via1
box 27.960um 119.010um 28.240um 119.470um
paint metal2
box 27.960um 119.100um 28.240um 119.380um
paint via2
box 27.930um 118.880um 28.270um 119.600um
paint metal3
box 27.940um 119.080um 28.260um 119.400um
paint via3
box 27.930um 111.775um 28.270um 119.440um
paint metal4
box 27.940um 111.815um 28.260um 112.135um
paint via3

# xka_1
box 32.535um 122.840um 32.795um 123.160um
paint metal1
box 32.535um 122.870um 32.795um 123.130um
paint via1
box 32.475um 122.770um 32.805um 123.230um
paint metal2
box 32.475um 122.860um 32.755um 123.140um
paint via2
box 32.445um 122.640um 32.785um 123.360um
paint metal3
box 32.455um 122.840um 32.775um 123.160um
paint via3
box 32.445um 108.975um 32.785um 123.200um
paint metal4
box 32.455um 109.015um 32.775um 109.335um
paint via3
box 33.715um 122.840um 33.975um 123.160um
paint metal1
box 33.715um 122.870um 33.975um 123.130um
paint via1
box 33.705um 122.770um 34.035um 123.230um
paint metal2
box 33.755um 122.860um 34.035um 123.140um
paint via2
box 33.725um 122.640um 34.065um 123.360um
paint metal3
box 33.735um 122.840um 34.055um 123.160um
paint via3
box 33.725um 110.375um 34.065um 123.200um
paint metal4
box 33.735um 110.415um 34.055um 110.735um
paint via3
box 33.095um 117.600um 33.415um 117.860um
paint metal1
box 33.125um 117.600um 33.385um 117.860um
paint via1
box 33.115um 117.500um 33.395um 117.960um
paint metal2
box 33.115um 117.590um 33.395um 117.870um
paint via2
box 33.085um 117.370um 33.425um 118.090um
paint metal3
box 33.095um 117.570um 33.415um 117.890um
paint via3
box 33.085um 111.775um 33.425um 117.930um
paint metal4
box 33.095um 111.815um 33.415um 112.135um
paint via3

# xkb_1
box 34.855um 122.840um 35.115um 123.160um
paint metal1
box 34.855um 122.870um 35.115um 123.130um
paint via1
box 34.795um 122.770um 35.125um 123.230um
paint metal2
box 34.795um 122.860um 35.075um 123.140um
paint via2
box 34.765um 122.640um 35.105um 123.360um
paint metal3
box 34.775um 122.840um 35.095um 123.160um
paint via3
box 34.765um 111.075um 35.105um 123.200um
paint metal4
box 34.775um 111.115um 35.095um 111.435um
paint via3
box 36.035um 122.840um 36.295um 123.160um
paint metal1
box 36.035um 122.870um 36.295um 123.130um
paint via1
box 36.025um 122.770um 36.355um 123.230um
paint metal2
box 36.075um 122.860um 36.355um 123.140um
paint via2
box 36.045um 122.640um 36.385um 123.360um
paint metal3
box 36.055um 122.840um 36.375um 123.160um
paint via3
box 36.045um 109.675um 36.385um 123.200um
paint metal4
box 36.055um 109.715um 36.375um 110.035um
paint via3
box 35.415um 117.600um 35.735um 117.860um
paint metal1
box 35.445um 117.600um 35.705um 117.860um
paint via1
box 35.435um 117.500um 35.715um 117.960um
paint metal2
box 35.435um 117.590um 35.715um 117.870um
paint via2
box 35.405um 117.370um 35.745um 118.090um
paint metal3
box 35.415um 117.570um 35.735um 117.890um
paint via3
box 35.405um 111.775um 35.745um 117.930um
paint metal4
box 35.415um 111.815um 35.735um 112.135um
paint via3

# xkb_2
box 37.175um 122.840um 37.435um 123.160um
paint metal1
box 37.175um 122.870um 37.435um 123.130um
paint via1
box 37.115um 122.770um 37.445um 123.230um
paint metal2
box 37.115um 122.860um 37.395um 123.140um
paint via2
box 37.085um 122.640um 37.425um 123.360um
paint metal3
box 37.095um 122.840um 37.415um 123.160um
paint via3
box 37.085um 111.075um 37.425um 123.200um
paint metal4
box 37.095um 111.115um 37.415um 111.435um
paint via3
box 38.355um 122.840um 38.615um 123.160um
paint metal1
box 38.355um 122.870um 38.615um 123.130um
paint via1
box 38.345um 122.770um 38.675um 123.230um
paint metal2
box 38.395um 122.860um 38.675um 123.140um
paint via2
box 38.365um 122.640um 38.705um 123.360um
paint metal3
box 38.375um 122.840um 38.695um 123.160um
paint via3
box 38.365um 109.675um 38.705um 123.200um
paint metal4
box 38.375um 109.715um 38.695um 110.035um
paint via3
box 37.735um 117.600um 38.055um 117.860um
paint metal1
box 37.765um 117.600um 38.025um 117.860um
paint via1
box 37.755um 117.500um 38.035um 117.960um
paint metal2
box 37.755um 117.590um 38.035um 117.870um
paint via2
box 37.725um 117.370um 38.065um 118.090um
paint metal3
box 37.735um 117.570um 38.055um 117.890um
paint via3
box 37.725um 111.775um 38.065um 117.930um
paint metal4
box 37.735um 111.815um 38.055um 112.135um
paint via3

# xka_2
box 39.495um 122.840um 39.755um 123.160um
paint metal1
box 39.495um 122.870um 39.755um 123.130um
paint via1
box 39.435um 122.770um 39.765um 123.230um
paint metal2
box 39.435um 122.860um 39.715um 123.140um
paint via2
box 39.405um 122.640um 39.745um 123.360um
paint metal3
box 39.415um 122.840um 39.735um 123.160um
paint via3
box 39.405um 108.975um 39.745um 123.200um
paint metal4
box 39.415um 109.015um 39.735um 109.335um
paint via3
box 40.675um 122.840um 40.935um 123.160um
paint metal1
box 40.675um 122.870um 40.935um 123.130um
paint via1
box 40.665um 122.770um 40.995um 123.230um
paint metal2
box 40.715um 122.860um 40.995um 123.140um
paint via2
box 40.685um 122.640um 41.025um 123.360um
paint metal3
box 40.695um 122.840um 41.015um 123.160um
paint via3
box 40.685um 110.375um 41.025um 123.200um
paint metal4
box 40.695um 110.415um 41.015um 110.735um
paint via3
box 40.055um 117.600um 40.375um 117.860um
paint metal1
box 40.085um 117.600um 40.345um 117.860um
paint via1
box 40.075um 117.500um 40.355um 117.960um
paint metal2
box 40.075um 117.590um 40.355um 117.870um
paint via2
box 40.045um 117.370um 40.385um 118.090um
paint metal3
box 40.055um 117.570um 40.375um 117.890um
paint via3
box 40.045um 111.775um 40.385um 117.930um
paint metal4
box 40.055um 111.815um 40.375um 112.135um
paint via3

# xka_3
box 41.815um 122.840um 42.075um 123.160um
paint metal1
box 41.815um 122.870um 42.075um 123.130um
paint via1
box 41.755um 122.770um 42.085um 123.230um
paint metal2
box 41.755um 122.860um 42.035um 123.140um
paint via2
box 41.725um 122.640um 42.065um 123.360um
paint metal3
box 41.735um 122.840um 42.055um 123.160um
paint via3
box 41.725um 108.975um 42.065um 123.200um
paint metal4
box 41.735um 109.015um 42.055um 109.335um
paint via3
box 42.995um 122.840um 43.255um 123.160um
paint metal1
box 42.995um 122.870um 43.255um 123.130um
paint via1
box 42.985um 122.770um 43.315um 123.230um
paint metal2
box 43.035um 122.860um 43.315um 123.140um
paint via2
box 43.005um 122.640um 43.345um 123.360um
paint metal3
box 43.015um 122.840um 43.335um 123.160um
paint via3
box 43.005um 110.375um 43.345um 123.200um
paint metal4
box 43.015um 110.415um 43.335um 110.735um
paint via3
box 42.375um 117.600um 42.695um 117.860um
paint metal1
box 42.405um 117.600um 42.665um 117.860um
paint via1
box 42.395um 117.500um 42.675um 117.960um
paint metal2
box 42.395um 117.590um 42.675um 117.870um
paint via2
box 42.365um 117.370um 42.705um 118.090um
paint metal3
box 42.375um 117.570um 42.695um 117.890um
paint via3
box 42.365um 111.775um 42.705um 117.930um
paint metal4
box 42.375um 111.815um 42.695um 112.135um
paint via3

# xkb_3
box 44.135um 122.840um 44.395um 123.160um
paint metal1
box 44.135um 122.870um 44.395um 123.130um
paint via1
box 44.075um 122.770um 44.405um 123.230um
paint metal2
box 44.075um 122.860um 44.355um 123.140um
paint via2
box 44.045um 122.640um 44.385um 123.360um
paint metal3
box 44.055um 122.840um 44.375um 123.160um
paint via3
box 44.045um 111.075um 44.385um 123.200um
paint metal4
box 44.055um 111.115um 44.375um 111.435um
paint via3
box 45.315um 122.840um 45.575um 123.160um
paint metal1
box 45.315um 122.870um 45.575um 123.130um
paint via1
box 45.305um 122.770um 45.635um 123.230um
paint metal2
box 45.355um 122.860um 45.635um 123.140um
paint via2
box 45.325um 122.640um 45.665um 123.360um
paint metal3
box 45.335um 122.840um 45.655um 123.160um
paint via3
box 45.325um 109.675um 45.665um 123.200um
paint metal4
box 45.335um 109.715um 45.655um 110.035um
paint via3
box 44.695um 117.600um 45.015um 117.860um
paint metal1
box 44.725um 117.600um 44.985um 117.860um
paint via1
box 44.715um 117.500um 44.995um 117.960um
paint metal2
box 44.715um 117.590um 44.995um 117.870um
paint via2
box 44.685um 117.370um 45.025um 118.090um
paint metal3
box 44.695um 117.570um 45.015um 117.890um
paint via3
box 44.685um 111.775um 45.025um 117.930um
paint metal4
box 44.695um 111.815um 45.015um 112.135um
paint via3

# xmpc
box 48.985um 127.550um 49.245um 127.870um
paint metal1
box 48.985um 127.580um 49.245um 127.840um
paint via1
box 48.975um 127.480um 49.255um 127.940um
paint metal2
box 48.975um 127.570um 49.255um 127.850um
paint via2
box 48.945um 127.350um 49.285um 128.070um
paint metal3
box 48.955um 127.550um 49.275um 127.870um
paint via3
box 48.945um 111.775um 49.285um 127.910um
paint metal4
box 48.955um 111.815um 49.275um 112.135um
paint via3
box 52.275um 127.550um 52.535um 127.870um
paint metal1
box 52.275um 127.580um 52.535um 127.840um
paint via1
box 52.265um 127.510um 52.545um 128.475um
paint metal2
box 50.600um 127.020um 50.920um 127.280um
paint metal1
box 50.630um 127.020um 50.890um 127.280um
paint via1
box 50.620um 126.920um 50.900um 127.380um
paint metal2
box 50.620um 127.010um 50.900um 127.290um
paint via2
box 50.590um 126.790um 50.930um 127.510um
paint metal3
box 50.600um 126.990um 50.920um 127.310um
paint via3
box 50.590um 111.775um 50.930um 127.350um
paint metal4
box 50.600um 111.815um 50.920um 112.135um
paint via3

# xmpn
box 54.545um 124.820um 54.805um 125.140um
paint metal1
box 54.545um 124.850um 54.805um 125.110um
paint via1
box 54.535um 124.750um 54.815um 125.210um
paint metal2
box 54.535um 124.840um 54.815um 125.120um
paint via2
box 54.505um 124.620um 54.845um 125.340um
paint metal3
box 54.515um 124.820um 54.835um 125.140um
paint via3
box 54.505um 107.575um 54.845um 125.180um
paint metal4
box 54.515um 107.615um 54.835um 107.935um
paint via3
box 62.875um 127.370um 63.135um 127.690um
paint metal1
box 62.875um 127.400um 63.135um 127.660um
paint via1
box 62.865um 127.330um 63.145um 128.475um
paint metal2
box 58.680um 124.110um 59.000um 124.370um
paint metal1
box 58.710um 124.110um 58.970um 124.370um
paint via1
box 58.700um 124.010um 58.980um 124.470um
paint metal2
box 58.700um 124.100um 58.980um 124.380um
paint via2
box 58.670um 123.880um 59.010um 124.600um
paint metal3
box 58.680um 124.080um 59.000um 124.400um
paint via3
box 58.670um 106.875um 59.010um 124.440um
paint metal4
box 58.680um 106.915um 59.000um 107.235um
paint via3

# xcca
box 72.495um 112.475um 72.835um 121.800um
paint metal4
box 72.505um 112.515um 72.825um 112.835um
paint via3
box 80.520um 109.675um 80.860um 121.800um
paint metal4
box 80.530um 109.715um 80.850um 110.035um
paint via3

# xccb
box 88.805um 113.175um 89.145um 121.800um
paint metal4
box 88.815um 113.215um 89.135um 113.535um
paint via3
box 96.830um 109.675um 97.170um 121.800um
paint metal4
box 96.840um 109.715um 97.160um 110.035um
paint via3

# spines
box -0.020um 31.555um 0.320um 108.675um
paint metal4
box -0.010um 31.595um 0.310um 31.915um
paint via3
box -0.010um 108.315um 0.310um 108.635um
paint via3
box 11.380um 30.855um 11.720um 107.975um
paint metal4
box 11.390um 30.895um 11.710um 31.215um
paint via3
box 11.390um 107.615um 11.710um 107.935um
paint via3
box 37.080um 3.605um 37.420um 111.475um
paint metal4
box 37.090um 3.645um 37.410um 3.965um
paint via3
box 37.090um 58.115um 37.410um 58.435um
paint via3
box 37.090um 111.115um 37.410um 111.435um
paint via3
box 9.330um 65.775um 9.670um 113.575um
paint metal4
box 9.340um 65.815um 9.660um 66.135um
paint via3
box 9.340um 113.215um 9.660um 113.535um
paint via3
box 3.580um 65.075um 3.920um 112.875um
paint metal4
box 3.590um 65.115um 3.910um 65.435um
paint via3
box 3.590um 112.515um 3.910um 112.835um
paint via3
box 55.180um 30.855um 55.520um 107.275um
paint metal4
box 55.190um 30.895um 55.510um 31.215um
paint via3
box 55.190um 65.115um 55.510um 65.435um
paint via3
box 55.190um 106.915um 55.510um 107.235um
paint via3
box 45.830um 31.555um 46.170um 57.775um
paint metal4
box 45.840um 31.595um 46.160um 31.915um
paint via3
box 45.840um 57.415um 46.160um 57.735um
paint via3
box 51.880um 63.675um 52.220um 112.175um
paint metal4
box 51.890um 63.715um 52.210um 64.035um
paint via3
box 51.890um 111.815um 52.210um 112.135um
paint via3
box 53.280um 26.655um 53.620um 110.775um
paint metal4
box 53.290um 26.695um 53.610um 27.015um
paint via3
box 53.290um 65.815um 53.610um 66.135um
paint via3
box 53.290um 110.415um 53.610um 110.735um
paint via3
box 52.630um 27.355um 52.970um 110.075um
paint metal4
box 52.640um 27.395um 52.960um 27.715um
paint via3
box 52.640um 64.415um 52.960um 64.735um
paint via3
box 52.640um 109.715um 52.960um 110.035um
paint via3
box 39.380um 7.105um 39.720um 109.375um
paint metal4
box 39.390um 7.145um 39.710um 7.465um
paint via3
box 39.390um 63.715um 39.710um 64.035um
paint via3
box 39.390um 109.015um 39.710um 109.335um
paint via3
box 54.480um 58.775um 54.820um 107.975um
paint metal4
box 54.490um 58.815um 54.810um 59.135um
paint via3
box 54.490um 107.615um 54.810um 107.935um
paint via3
box 36.430um 5.705um 36.770um 29.855um
paint metal4
box 36.440um 5.745um 36.760um 6.065um
paint via3
box 36.440um 29.495um 36.760um 29.815um
paint via3
box 81.330um 5.705um 81.670um 110.075um
paint metal4
box 81.340um 5.745um 81.660um 6.065um
paint via3
box 81.340um 63.015um 81.660um 63.335um
paint via3
box 81.340um 109.715um 81.660um 110.035um
paint via3
box 15.180um 7.105um 15.520um 61.975um
paint metal4
box 15.190um 7.145um 15.510um 7.465um
paint via3
box 15.190um 25.995um 15.510um 26.315um
paint via3
box 15.190um 61.615um 15.510um 61.935um
paint via3
box 29.730um 6.405um 30.070um 62.675um
paint metal4
box 29.740um 6.445um 30.060um 6.765um
paint via3
box 29.740um 28.795um 30.060um 29.115um
paint via3
box 29.740um 62.315um 30.060um 62.635um
paint via3
box 35.780um 7.105um 36.120um 61.275um
paint metal4
box 35.790um 7.145um 36.110um 7.465um
paint via3
box 35.790um 28.095um 36.110um 28.415um
paint via3
box 35.790um 60.915um 36.110um 61.235um
paint via3
box 40.030um 5.705um 40.370um 61.975um
paint metal4
box 40.040um 5.745um 40.360um 6.065um
paint via3
box 40.040um 30.895um 40.360um 31.215um
paint via3
box 40.040um 61.615um 40.360um 61.935um
paint via3
box 32.280um 5.005um 32.620um 61.275um
paint metal4
box 32.290um 5.045um 32.610um 5.365um
paint via3
box 32.290um 60.915um 32.610um 61.235um
paint via3
box 35.130um 4.305um 35.470um 60.575um
paint metal4
box 35.140um 4.345um 35.460um 4.665um
paint via3
box 35.140um 60.215um 35.460um 60.535um
paint via3
box 43.380um 6.405um 43.720um 59.875um
paint metal4
box 43.390um 6.445um 43.710um 6.765um
paint via3
box 43.390um 59.515um 43.710um 59.835um
paint via3

# taps
box -0.840um 50.720um -0.560um 64.775um
paint metal2
box -0.840um 64.435um -0.560um 64.715um
paint via2

# PORTS
box 5.155um 28.155um 5.355um 28.355um
label VINP c metal3
port make 1
box 5.155um 28.855um 5.355um 29.055um
label VINN c metal3
port make 2
box 3.195um 65.175um 3.395um 65.375um
label VOUTP c metal3
port make 3
box 0.635um 65.875um 0.835um 66.075um
label VOUTN c metal3
port make 4
box 25.410um 27.455um 25.610um 27.655um
label CMSENSEP c metal3
port make 5
box 59.430um 26.055um 59.630um 26.255um
label CMSENSEN c metal3
port make 6
box 36.750um 26.055um 36.950um 26.255um
label VCM c metal3
port make 7
box -2.300um 129.175um -2.100um 129.375um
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
