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
set parameters [dict merge [sky130::sky130_fd_pr__res_xhigh_po_0p35_defaults] {w 0.35 l 20.77 guard 1 viagl 100}]
box 0.265um 9.670um 0.265um 9.670um
magic::gencell sky130::sky130_fd_pr__res_xhigh_po_0p35 xrda {*}$parameters
select cell xrda
rotate 90
select clear

# xrdb
set parameters [dict merge [sky130::sky130_fd_pr__res_xhigh_po_0p35_defaults] {w 0.35 l 20.77 guard 1 viagl 100}]
box 27.455um 9.670um 27.455um 9.670um
magic::gencell sky130::sky130_fd_pr__res_xhigh_po_0p35 xrdb {*}$parameters
select cell xrdb
rotate 90
select clear

# xsa_1
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 1.62 l 6 nf 1 m 1 guard 1 topc 0 botc 1 viagb 0 viagt 0}]
box 56.045um 8.270um 56.045um 8.270um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xsa_1 {*}$parameters

# xsb_1
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 1.62 l 6 nf 1 m 1 guard 1 topc 0 botc 1 viagb 0 viagt 0}]
box 63.475um 8.270um 63.475um 8.270um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xsb_1 {*}$parameters

# xsb_2
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 1.62 l 6 nf 1 m 1 guard 1 topc 0 botc 1 viagb 0 viagt 0}]
box 70.905um 8.270um 70.905um 8.270um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xsb_2 {*}$parameters

# xsa_2
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 1.62 l 6 nf 1 m 1 guard 1 topc 0 botc 1 viagb 0 viagt 0}]
box 78.335um 8.270um 78.335um 8.270um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xsa_2 {*}$parameters

# xdummy_1
set parameters [dict merge [sky130::sky130_fd_pr__nfet_03v3_nvt_defaults] {w 10.28 l 0.89 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 0.325um 12.850um 0.325um 12.850um
magic::gencell sky130::sky130_fd_pr__nfet_03v3_nvt xdummy_1 {*}$parameters

# xm1_1
set parameters [dict merge [sky130::sky130_fd_pr__nfet_03v3_nvt_defaults] {w 10.28 l 0.89 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 4.095um 12.850um 4.095um 12.850um
magic::gencell sky130::sky130_fd_pr__nfet_03v3_nvt xm1_1 {*}$parameters

# xm2_1
set parameters [dict merge [sky130::sky130_fd_pr__nfet_03v3_nvt_defaults] {w 10.28 l 0.89 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 7.865um 12.850um 7.865um 12.850um
magic::gencell sky130::sky130_fd_pr__nfet_03v3_nvt xm2_1 {*}$parameters

# xm2_2
set parameters [dict merge [sky130::sky130_fd_pr__nfet_03v3_nvt_defaults] {w 10.28 l 0.89 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 11.635um 12.850um 11.635um 12.850um
magic::gencell sky130::sky130_fd_pr__nfet_03v3_nvt xm2_2 {*}$parameters

# xm1_2
set parameters [dict merge [sky130::sky130_fd_pr__nfet_03v3_nvt_defaults] {w 10.28 l 0.89 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 15.405um 12.850um 15.405um 12.850um
magic::gencell sky130::sky130_fd_pr__nfet_03v3_nvt xm1_2 {*}$parameters

# xdummy_2
set parameters [dict merge [sky130::sky130_fd_pr__nfet_03v3_nvt_defaults] {w 10.28 l 0.89 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 19.175um 12.850um 19.175um 12.850um
magic::gencell sky130::sky130_fd_pr__nfet_03v3_nvt xdummy_2 {*}$parameters

# xca1_1
set parameters [dict merge [sky130::sky130_fd_pr__nfet_03v3_nvt_defaults] {w 6.75 l 0.9 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 24.345um 12.850um 24.345um 12.850um
magic::gencell sky130::sky130_fd_pr__nfet_03v3_nvt xca1_1 {*}$parameters

# xca1_2
set parameters [dict merge [sky130::sky130_fd_pr__nfet_03v3_nvt_defaults] {w 6.75 l 0.9 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 28.125um 12.850um 28.125um 12.850um
magic::gencell sky130::sky130_fd_pr__nfet_03v3_nvt xca1_2 {*}$parameters

# xca1_3
set parameters [dict merge [sky130::sky130_fd_pr__nfet_03v3_nvt_defaults] {w 6.75 l 0.9 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 31.905um 12.850um 31.905um 12.850um
magic::gencell sky130::sky130_fd_pr__nfet_03v3_nvt xca1_3 {*}$parameters

# xcb2_1
set parameters [dict merge [sky130::sky130_fd_pr__nfet_03v3_nvt_defaults] {w 6.75 l 0.9 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 35.685um 12.850um 35.685um 12.850um
magic::gencell sky130::sky130_fd_pr__nfet_03v3_nvt xcb2_1 {*}$parameters

# xcb2_2
set parameters [dict merge [sky130::sky130_fd_pr__nfet_03v3_nvt_defaults] {w 6.75 l 0.9 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 39.465um 12.850um 39.465um 12.850um
magic::gencell sky130::sky130_fd_pr__nfet_03v3_nvt xcb2_2 {*}$parameters

# xcb2_3
set parameters [dict merge [sky130::sky130_fd_pr__nfet_03v3_nvt_defaults] {w 6.75 l 0.9 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 43.245um 12.850um 43.245um 12.850um
magic::gencell sky130::sky130_fd_pr__nfet_03v3_nvt xcb2_3 {*}$parameters

# xca2_1
set parameters [dict merge [sky130::sky130_fd_pr__nfet_03v3_nvt_defaults] {w 6.75 l 0.9 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 47.025um 12.850um 47.025um 12.850um
magic::gencell sky130::sky130_fd_pr__nfet_03v3_nvt xca2_1 {*}$parameters

# xca2_2
set parameters [dict merge [sky130::sky130_fd_pr__nfet_03v3_nvt_defaults] {w 6.75 l 0.9 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 50.805um 12.850um 50.805um 12.850um
magic::gencell sky130::sky130_fd_pr__nfet_03v3_nvt xca2_2 {*}$parameters

# xca2_3
set parameters [dict merge [sky130::sky130_fd_pr__nfet_03v3_nvt_defaults] {w 6.75 l 0.9 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 54.585um 12.850um 54.585um 12.850um
magic::gencell sky130::sky130_fd_pr__nfet_03v3_nvt xca2_3 {*}$parameters

# xcb1_1
set parameters [dict merge [sky130::sky130_fd_pr__nfet_03v3_nvt_defaults] {w 6.75 l 0.9 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 58.365um 12.850um 58.365um 12.850um
magic::gencell sky130::sky130_fd_pr__nfet_03v3_nvt xcb1_1 {*}$parameters

# xcb1_2
set parameters [dict merge [sky130::sky130_fd_pr__nfet_03v3_nvt_defaults] {w 6.75 l 0.9 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 62.145um 12.850um 62.145um 12.850um
magic::gencell sky130::sky130_fd_pr__nfet_03v3_nvt xcb1_2 {*}$parameters

# xcb1_3
set parameters [dict merge [sky130::sky130_fd_pr__nfet_03v3_nvt_defaults] {w 6.75 l 0.9 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 65.925um 12.850um 65.925um 12.850um
magic::gencell sky130::sky130_fd_pr__nfet_03v3_nvt xcb1_3 {*}$parameters

# xdummy_3
set parameters [dict merge [sky130::sky130_fd_pr__nfet_03v3_nvt_defaults] {w 10.28 l 0.89 nf 1 m 1 guard 1 topc 0 botc 1 viagb 0 viagt 0}]
box 0.325um 36.790um 0.325um 36.790um
magic::gencell sky130::sky130_fd_pr__nfet_03v3_nvt xdummy_3 {*}$parameters

# xm2_3
set parameters [dict merge [sky130::sky130_fd_pr__nfet_03v3_nvt_defaults] {w 10.28 l 0.89 nf 1 m 1 guard 1 topc 0 botc 1 viagb 0 viagt 0}]
box 4.095um 36.790um 4.095um 36.790um
magic::gencell sky130::sky130_fd_pr__nfet_03v3_nvt xm2_3 {*}$parameters

# xm1_3
set parameters [dict merge [sky130::sky130_fd_pr__nfet_03v3_nvt_defaults] {w 10.28 l 0.89 nf 1 m 1 guard 1 topc 0 botc 1 viagb 0 viagt 0}]
box 7.865um 36.790um 7.865um 36.790um
magic::gencell sky130::sky130_fd_pr__nfet_03v3_nvt xm1_3 {*}$parameters

# xm1_4
set parameters [dict merge [sky130::sky130_fd_pr__nfet_03v3_nvt_defaults] {w 10.28 l 0.89 nf 1 m 1 guard 1 topc 0 botc 1 viagb 0 viagt 0}]
box 11.635um 36.790um 11.635um 36.790um
magic::gencell sky130::sky130_fd_pr__nfet_03v3_nvt xm1_4 {*}$parameters

# xm2_4
set parameters [dict merge [sky130::sky130_fd_pr__nfet_03v3_nvt_defaults] {w 10.28 l 0.89 nf 1 m 1 guard 1 topc 0 botc 1 viagb 0 viagt 0}]
box 15.405um 36.790um 15.405um 36.790um
magic::gencell sky130::sky130_fd_pr__nfet_03v3_nvt xm2_4 {*}$parameters

# xdummy_4
set parameters [dict merge [sky130::sky130_fd_pr__nfet_03v3_nvt_defaults] {w 10.28 l 0.89 nf 1 m 1 guard 1 topc 0 botc 1 viagb 0 viagt 0}]
box 19.175um 36.790um 19.175um 36.790um
magic::gencell sky130::sky130_fd_pr__nfet_03v3_nvt xdummy_4 {*}$parameters

# xmt_1
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 15.09 l 5.25 nf 1 m 1 guard 1 topc 0 botc 1 viagb 0 viagt 0}]
box 24.285um 32.340um 24.285um 32.340um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xmt_1 {*}$parameters

# xmt_2
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 15.09 l 5.25 nf 1 m 1 guard 1 topc 0 botc 1 viagb 0 viagt 0}]
box 30.965um 32.340um 30.965um 32.340um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xmt_2 {*}$parameters

# xmt_3
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 15.09 l 5.25 nf 1 m 1 guard 1 topc 0 botc 1 viagb 0 viagt 0}]
box 37.645um 32.340um 37.645um 32.340um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xmt_3 {*}$parameters

# xmt_4
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 15.09 l 5.25 nf 1 m 1 guard 1 topc 0 botc 1 viagb 0 viagt 0}]
box 44.325um 32.340um 44.325um 32.340um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xmt_4 {*}$parameters

# xmb2_1
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 13.06 l 5.25 nf 1 m 1 guard 1 topc 0 botc 1 viagb 0 viagt 0}]
box 53.535um 34.370um 53.535um 34.370um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xmb2_1 {*}$parameters

# xmb2_2
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 13.06 l 5.25 nf 1 m 1 guard 1 topc 0 botc 1 viagb 0 viagt 0}]
box 60.215um 34.370um 60.215um 34.370um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xmb2_2 {*}$parameters

# xmb2_3
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 13.06 l 5.25 nf 1 m 1 guard 1 topc 0 botc 1 viagb 0 viagt 0}]
box 66.895um 34.370um 66.895um 34.370um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xmb2_3 {*}$parameters

# xmb2_4
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 13.06 l 5.25 nf 1 m 1 guard 1 topc 0 botc 1 viagb 0 viagt 0}]
box 73.575um 34.370um 73.575um 34.370um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xmb2_4 {*}$parameters

# xmb2_5
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 13.06 l 5.25 nf 1 m 1 guard 1 topc 0 botc 1 viagb 0 viagt 0}]
box 80.255um 34.370um 80.255um 34.370um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xmb2_5 {*}$parameters

# xm7
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 1.71 l 1.13 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 0.265um 50.390um 0.265um 50.390um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xm7 {*}$parameters

# xm8
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 1.71 l 1.13 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 2.825um 50.390um 2.825um 50.390um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xm8 {*}$parameters

# xna
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 1.55 l 1.13 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 7.915um 50.390um 7.915um 50.390um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xna {*}$parameters

# xnb
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 1.55 l 1.13 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 10.475um 50.390um 10.475um 50.390um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xnb {*}$parameters

# xta1
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 4.58 l 5.25 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 15.565um 50.390um 15.565um 50.390um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xta1 {*}$parameters

# xtb2
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 4.58 l 5.25 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 22.245um 50.390um 22.245um 50.390um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xtb2 {*}$parameters

# xta2
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 4.58 l 5.25 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 28.925um 50.390um 28.925um 50.390um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xta2 {*}$parameters

# xtb1
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 4.58 l 5.25 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 35.605um 50.390um 35.605um 50.390um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xtb1 {*}$parameters

# xmb1_1
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 4.08 l 5.25 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 44.815um 50.390um 44.815um 50.390um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xmb1_1 {*}$parameters

# xmb1_2
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 4.08 l 5.25 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 51.495um 50.390um 51.495um 50.390um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xmb1_2 {*}$parameters

# xmnp
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 2.48 l 5.25 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 59.305um 50.390um 59.305um 50.390um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xmnp {*}$parameters

# xms1
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 0.42 l 1 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 67.115um 50.390um 67.115um 50.390um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xms1 {*}$parameters

# xms3
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 2 l 1 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 70.675um 50.390um 70.675um 50.390um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xms3 {*}$parameters

# xmnc
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_lvt_defaults] {w 0.56 l 16 nf 1 m 1 guard 1 topc 1 botc 0 viagb 0 viagt 0}]
box 75.635um 50.390um 75.635um 50.390um
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt xmnc {*}$parameters

# xmp1_1
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 6.44 l 8.04 nf 1 m 1 guard 1 topc 0 botc 1 viagt 0 viagb 0}]
box 0.265um 70.760um 0.265um 70.760um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xmp1_1 {*}$parameters

# xmp2_1
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 6.44 l 8.04 nf 1 m 1 guard 1 topc 0 botc 1 viagt 0 viagb 0}]
box 9.735um 70.760um 9.735um 70.760um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xmp2_1 {*}$parameters

# xmp2_2
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 6.44 l 8.04 nf 1 m 1 guard 1 topc 0 botc 1 viagt 0 viagb 0}]
box 19.205um 70.760um 19.205um 70.760um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xmp2_2 {*}$parameters

# xmp1_2
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 6.44 l 8.04 nf 1 m 1 guard 1 topc 0 botc 1 viagt 0 viagb 0}]
box 28.675um 70.760um 28.675um 70.760um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xmp1_2 {*}$parameters

# xms2
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 0.42 l 20 nf 1 m 1 guard 1 topc 0 botc 1 viagt 0 viagb 0}]
box 40.675um 76.780um 40.675um 76.780um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xms2 {*}$parameters

# xla_1
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 10.64 l 8.04 nf 1 m 1 guard 1 topc 0 botc 1 viagt 0 viagb 0}]
box 64.635um 66.560um 64.635um 66.560um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xla_1 {*}$parameters

# xlb_1
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 10.64 l 8.04 nf 1 m 1 guard 1 topc 0 botc 1 viagt 0 viagb 0}]
box 74.105um 66.560um 74.105um 66.560um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xlb_1 {*}$parameters

# xlb_2
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 10.64 l 8.04 nf 1 m 1 guard 1 topc 0 botc 1 viagt 0 viagb 0}]
box 83.575um 66.560um 83.575um 66.560um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xlb_2 {*}$parameters

# xla_2
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 10.64 l 8.04 nf 1 m 1 guard 1 topc 0 botc 1 viagt 0 viagb 0}]
box 93.045um 66.560um 93.045um 66.560um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xla_2 {*}$parameters

# xm3_1
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 24.21 l 8.04 nf 1 m 1 guard 1 topc 1 botc 0 viagt 0 viagb 0}]
box 0.265um 80.210um 0.265um 80.210um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xm3_1 {*}$parameters

# xm4_1
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 24.21 l 8.04 nf 1 m 1 guard 1 topc 1 botc 0 viagt 0 viagb 0}]
box 9.735um 80.210um 9.735um 80.210um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xm4_1 {*}$parameters

# xm4_2
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 24.21 l 8.04 nf 1 m 1 guard 1 topc 1 botc 0 viagt 0 viagb 0}]
box 19.205um 80.210um 19.205um 80.210um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xm4_2 {*}$parameters

# xm3_2
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 24.21 l 8.04 nf 1 m 1 guard 1 topc 1 botc 0 viagt 0 viagb 0}]
box 28.675um 80.210um 28.675um 80.210um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xm3_2 {*}$parameters

# xm3_3
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 24.21 l 8.04 nf 1 m 1 guard 1 topc 1 botc 0 viagt 0 viagb 0}]
box 38.145um 80.210um 38.145um 80.210um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xm3_3 {*}$parameters

# xm4_3
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 24.21 l 8.04 nf 1 m 1 guard 1 topc 1 botc 0 viagt 0 viagb 0}]
box 47.615um 80.210um 47.615um 80.210um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xm4_3 {*}$parameters

# xm5_1
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 8.39 l 1.5 nf 1 m 1 guard 1 topc 0 botc 1 viagt 0 viagb 0}]
box 0.265um 119.085um 0.265um 119.085um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xm5_1 {*}$parameters

# xm6_1
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 8.39 l 1.5 nf 1 m 1 guard 1 topc 0 botc 1 viagt 0 viagb 0}]
box 3.195um 119.085um 3.195um 119.085um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xm6_1 {*}$parameters

# xm6_2
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 8.39 l 1.5 nf 1 m 1 guard 1 topc 0 botc 1 viagt 0 viagb 0}]
box 6.125um 119.085um 6.125um 119.085um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xm6_2 {*}$parameters

# xm5_2
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 8.39 l 1.5 nf 1 m 1 guard 1 topc 0 botc 1 viagt 0 viagb 0}]
box 9.055um 119.085um 9.055um 119.085um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xm5_2 {*}$parameters

# xm5_3
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 8.39 l 1.5 nf 1 m 1 guard 1 topc 0 botc 1 viagt 0 viagb 0}]
box 11.985um 119.085um 11.985um 119.085um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xm5_3 {*}$parameters

# xm6_3
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 8.39 l 1.5 nf 1 m 1 guard 1 topc 0 botc 1 viagt 0 viagb 0}]
box 14.915um 119.085um 14.915um 119.085um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xm6_3 {*}$parameters

# xm6_4
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 8.39 l 1.5 nf 1 m 1 guard 1 topc 0 botc 1 viagt 0 viagb 0}]
box 17.845um 119.085um 17.845um 119.085um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xm6_4 {*}$parameters

# xm5_4
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 8.39 l 1.5 nf 1 m 1 guard 1 topc 0 botc 1 viagt 0 viagb 0}]
box 20.775um 119.085um 20.775um 119.085um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xm5_4 {*}$parameters

# xm5_5
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 8.39 l 1.5 nf 1 m 1 guard 1 topc 0 botc 1 viagt 0 viagb 0}]
box 23.705um 119.085um 23.705um 119.085um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xm5_5 {*}$parameters

# xm6_5
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 8.39 l 1.5 nf 1 m 1 guard 1 topc 0 botc 1 viagt 0 viagb 0}]
box 26.635um 119.085um 26.635um 119.085um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xm6_5 {*}$parameters

# xka_1
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 9.9 l 0.89 nf 1 m 1 guard 1 topc 0 botc 1 viagt 0 viagb 0}]
box 32.095um 117.575um 32.095um 117.575um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xka_1 {*}$parameters

# xkb_1
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 9.9 l 0.89 nf 1 m 1 guard 1 topc 0 botc 1 viagt 0 viagb 0}]
box 34.415um 117.575um 34.415um 117.575um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xkb_1 {*}$parameters

# xkb_2
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 9.9 l 0.89 nf 1 m 1 guard 1 topc 0 botc 1 viagt 0 viagb 0}]
box 36.735um 117.575um 36.735um 117.575um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xkb_2 {*}$parameters

# xka_2
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 9.9 l 0.89 nf 1 m 1 guard 1 topc 0 botc 1 viagt 0 viagb 0}]
box 39.055um 117.575um 39.055um 117.575um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xka_2 {*}$parameters

# xka_3
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 9.9 l 0.89 nf 1 m 1 guard 1 topc 0 botc 1 viagt 0 viagb 0}]
box 41.375um 117.575um 41.375um 117.575um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xka_3 {*}$parameters

# xkb_3
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 9.9 l 0.89 nf 1 m 1 guard 1 topc 0 botc 1 viagt 0 viagb 0}]
box 43.695um 117.575um 43.695um 117.575um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xkb_3 {*}$parameters

# xmpc
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 0.48 l 3 nf 1 m 1 guard 1 topc 0 botc 1 viagt 0 viagb 0}]
box 48.545um 126.995um 48.545um 126.995um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xmpc {*}$parameters

# xmpn
set parameters [dict merge [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 3.39 l 8.04 nf 1 m 1 guard 1 topc 0 botc 1 viagt 0 viagb 0}]
box 54.105um 124.085um 54.105um 124.085um
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xmpn {*}$parameters

# xcca
set parameters [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 13.99 l 13.99}]
box 65.840um 114.395um 65.840um 114.395um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcca {*}$parameters

# xccb
set parameters [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 13.99 l 13.99}]
box 82.890um 114.395um 82.890um 114.395um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xccb {*}$parameters

# WELLS AND RINGS
box -2.030um -2.295um 104.810um 58.525um
sky130::deep_nwell_draw
box -2.815um -3.080um 105.595um 129.435um
sky130::subconn_guard_draw

# ROUTING
select clear
# wells
box -2.430um 57.495um 105.210um 129.050um
paint nwell

# rings
box -2.175um -2.440um 104.955um -2.210um
paint metal1
box -1.760um -2.410um 104.540um -2.240um
paint mcon
box -2.175um 58.440um 104.955um 58.670um
paint metal1
box -1.760um 58.470um 104.540um 58.640um
paint mcon
box -2.175um -2.440um -1.945um 58.670um
paint metal1
box -2.145um -2.025um -1.975um 58.255um
paint mcon
box 104.725um -2.440um 104.955um 58.670um
paint metal1
box 104.755um -2.025um 104.925um 58.255um
paint mcon
box -2.930um -3.195um 105.710um -2.965um
paint metal1
box -2.515um -3.165um 105.295um -2.995um
paint mcon
box -2.930um 129.320um 105.710um 129.550um
paint metal1
box -2.515um 129.350um 105.295um 129.520um
paint mcon
box -2.930um -3.195um -2.700um 129.550um
paint metal1
box -2.900um -2.780um -2.730um 129.135um
paint mcon
box 105.480um -3.195um 105.710um 129.550um
paint metal1
box 105.510um -2.780um 105.680um 129.135um
paint mcon
box -2.975um -1.800um -2.655um 0.100um
paint metal1
box -2.945um -1.750um -2.685um 0.050um
paint via1
box 105.435um -1.800um 105.755um 0.100um
paint metal1
box 105.465um -1.750um 105.725um 0.050um
paint via1
box -2.975um 11.050um -2.655um 12.950um
paint metal1
box -2.945um 11.100um -2.685um 12.900um
paint via1
box 105.435um 11.050um 105.755um 12.950um
paint metal1
box 105.465um 11.100um 105.725um 12.900um
paint via1
box -2.975um 48.590um -2.655um 50.490um
paint metal1
box -2.945um 48.640um -2.685um 50.440um
paint via1
box 105.435um 48.590um 105.755um 50.490um
paint metal1
box 105.465um 48.640um 105.725um 50.440um
paint via1
box -2.220um 58.395um -1.900um 58.715um
paint metal1
box -2.190um 58.425um -1.930um 58.685um
paint via1
box -2.340um 58.325um -1.780um 78.560um
paint metal2
box 104.680um 58.395um 105.000um 58.715um
paint metal1
box 104.710um 58.425um 104.970um 58.685um
paint via1
box 104.560um 58.325um 105.120um 78.560um
paint metal2

# rails
box -3.200um -1.850um 105.980um 0.150um
paint metal2
box -3.200um 11.000um 105.980um 13.000um
paint metal2
box -3.200um 48.540um 105.980um 50.540um
paint metal2
box -3.200um 78.360um 105.980um 80.360um
paint metal2
box -3.200um 128.635um 105.980um 130.635um
paint metal2
box -2.400um -0.050um -1.800um 11.200um
paint metal2
box 104.580um -0.050um 105.180um 11.200um
paint metal2
box -2.400um 12.800um -1.800um 48.740um
paint metal2
box 104.580um 12.800um 105.180um 48.740um
paint metal2
box -2.400um 80.160um -1.800um 128.835um
paint metal2
box 104.580um 80.160um 105.180um 128.835um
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
box 0.565um 10.990um 26.025um 11.310um
paint metal1
box 0.565um 11.020um 26.025um 11.280um
paint via1
box 27.755um 10.990um 53.215um 11.310um
paint metal1
box 27.755um 11.020um 53.215um 11.280um
paint via1
box 56.405um 11.065um 85.405um 11.235um
paint mcon
box 56.345um 10.990um 85.465um 11.310um
paint metal1
box 56.345um 11.020um 85.465um 11.280um
paint via1
box 0.685um 12.765um 2.485um 12.935um
paint mcon
box 0.625um 12.690um 2.545um 13.010um
paint metal1
box 0.625um 12.720um 2.545um 12.980um
paint via1
box 4.455um 12.765um 6.255um 12.935um
paint mcon
box 4.395um 12.690um 6.315um 13.010um
paint metal1
box 4.395um 12.720um 6.315um 12.980um
paint via1
box 8.225um 12.765um 10.025um 12.935um
paint mcon
box 8.165um 12.690um 10.085um 13.010um
paint metal1
box 8.165um 12.720um 10.085um 12.980um
paint via1
box 11.995um 12.765um 13.795um 12.935um
paint mcon
box 11.935um 12.690um 13.855um 13.010um
paint metal1
box 11.935um 12.720um 13.855um 12.980um
paint via1
box 15.765um 12.765um 17.565um 12.935um
paint mcon
box 15.705um 12.690um 17.625um 13.010um
paint metal1
box 15.705um 12.720um 17.625um 12.980um
paint via1
box 19.535um 12.765um 21.335um 12.935um
paint mcon
box 19.475um 12.690um 21.395um 13.010um
paint metal1
box 19.475um 12.720um 21.395um 12.980um
paint via1
box 24.705um 12.765um 26.515um 12.935um
paint mcon
box 24.645um 12.690um 26.575um 13.010um
paint metal1
box 24.645um 12.720um 26.575um 12.980um
paint via1
box 28.485um 12.765um 30.295um 12.935um
paint mcon
box 28.425um 12.690um 30.355um 13.010um
paint metal1
box 28.425um 12.720um 30.355um 12.980um
paint via1
box 32.265um 12.765um 34.075um 12.935um
paint mcon
box 32.205um 12.690um 34.135um 13.010um
paint metal1
box 32.205um 12.720um 34.135um 12.980um
paint via1
box 36.045um 12.765um 37.855um 12.935um
paint mcon
box 35.985um 12.690um 37.915um 13.010um
paint metal1
box 35.985um 12.720um 37.915um 12.980um
paint via1
box 39.825um 12.765um 41.635um 12.935um
paint mcon
box 39.765um 12.690um 41.695um 13.010um
paint metal1
box 39.765um 12.720um 41.695um 12.980um
paint via1
box 43.605um 12.765um 45.415um 12.935um
paint mcon
box 43.545um 12.690um 45.475um 13.010um
paint metal1
box 43.545um 12.720um 45.475um 12.980um
paint via1
box 47.385um 12.765um 49.195um 12.935um
paint mcon
box 47.325um 12.690um 49.255um 13.010um
paint metal1
box 47.325um 12.720um 49.255um 12.980um
paint via1
box 51.165um 12.765um 52.975um 12.935um
paint mcon
box 51.105um 12.690um 53.035um 13.010um
paint metal1
box 51.105um 12.720um 53.035um 12.980um
paint via1
box 54.945um 12.765um 56.755um 12.935um
paint mcon
box 54.885um 12.690um 56.815um 13.010um
paint metal1
box 54.885um 12.720um 56.815um 12.980um
paint via1
box 58.725um 12.765um 60.535um 12.935um
paint mcon
box 58.665um 12.690um 60.595um 13.010um
paint metal1
box 58.665um 12.720um 60.595um 12.980um
paint via1
box 62.505um 12.765um 64.315um 12.935um
paint mcon
box 62.445um 12.690um 64.375um 13.010um
paint metal1
box 62.445um 12.720um 64.375um 12.980um
paint via1
box 66.285um 12.765um 68.095um 12.935um
paint mcon
box 66.225um 12.690um 68.155um 13.010um
paint metal1
box 66.225um 12.720um 68.155um 12.980um
paint via1
box 0.685um 48.605um 2.485um 48.775um
paint mcon
box 0.625um 48.530um 2.545um 48.850um
paint metal1
box 0.625um 48.560um 2.545um 48.820um
paint via1
box 4.455um 48.605um 6.255um 48.775um
paint mcon
box 4.395um 48.530um 6.315um 48.850um
paint metal1
box 4.395um 48.560um 6.315um 48.820um
paint via1
box 8.225um 48.605um 10.025um 48.775um
paint mcon
box 8.165um 48.530um 10.085um 48.850um
paint metal1
box 8.165um 48.560um 10.085um 48.820um
paint via1
box 11.995um 48.605um 13.795um 48.775um
paint mcon
box 11.935um 48.530um 13.855um 48.850um
paint metal1
box 11.935um 48.560um 13.855um 48.820um
paint via1
box 15.765um 48.605um 17.565um 48.775um
paint mcon
box 15.705um 48.530um 17.625um 48.850um
paint metal1
box 15.705um 48.560um 17.625um 48.820um
paint via1
box 19.535um 48.605um 21.335um 48.775um
paint mcon
box 19.475um 48.530um 21.395um 48.850um
paint metal1
box 19.475um 48.560um 21.395um 48.820um
paint via1
box 24.645um 48.605um 50.645um 48.775um
paint mcon
box 24.585um 48.530um 50.705um 48.850um
paint metal1
box 24.585um 48.560um 50.705um 48.820um
paint via1
box 53.895um 48.605um 86.575um 48.775um
paint mcon
box 53.835um 48.530um 86.635um 48.850um
paint metal1
box 53.835um 48.560um 86.635um 48.820um
paint via1
box 0.625um 50.305um 5.025um 50.475um
paint mcon
box 0.565um 50.230um 5.085um 50.550um
paint metal1
box 0.565um 50.260um 5.085um 50.520um
paint via1
box 8.275um 50.305um 12.675um 50.475um
paint mcon
box 8.215um 50.230um 12.735um 50.550um
paint metal1
box 8.215um 50.260um 12.735um 50.520um
paint via1
box 15.925um 50.305um 41.925um 50.475um
paint mcon
box 15.865um 50.230um 41.985um 50.550um
paint metal1
box 15.865um 50.260um 41.985um 50.520um
paint via1
box 45.175um 50.305um 57.815um 50.475um
paint mcon
box 45.115um 50.230um 57.875um 50.550um
paint metal1
box 45.115um 50.260um 57.875um 50.520um
paint via1
box 59.665um 50.305um 65.625um 50.475um
paint mcon
box 59.605um 50.230um 65.685um 50.550um
paint metal1
box 59.605um 50.260um 65.685um 50.520um
paint via1
box 67.475um 50.305um 69.185um 50.475um
paint mcon
box 67.415um 50.230um 69.245um 50.550um
paint metal1
box 67.415um 50.260um 69.245um 50.520um
paint via1
box 71.035um 50.305um 72.745um 50.475um
paint mcon
box 70.975um 50.230um 72.805um 50.550um
paint metal1
box 70.975um 50.260um 72.805um 50.520um
paint via1
box 75.995um 50.305um 92.705um 50.475um
paint mcon
box 75.935um 50.230um 92.765um 50.550um
paint metal1
box 75.935um 50.260um 92.765um 50.520um
paint via1
box 0.625um 78.425um 37.785um 78.595um
paint mcon
box 0.565um 78.350um 37.845um 78.670um
paint metal1
box 0.565um 78.380um 37.845um 78.640um
paint via1
box 41.035um 78.425um 61.745um 78.595um
paint mcon
box 40.975um 78.350um 61.805um 78.670um
paint metal1
box 40.975um 78.380um 61.805um 78.640um
paint via1
box 64.995um 78.425um 102.155um 78.595um
paint mcon
box 64.935um 78.350um 102.215um 78.670um
paint metal1
box 64.935um 78.380um 102.215um 78.640um
paint via1
box 0.625um 80.125um 56.725um 80.295um
paint mcon
box 0.565um 80.050um 56.785um 80.370um
paint metal1
box 0.565um 80.080um 56.785um 80.340um
paint via1
box 0.625um 128.700um 29.205um 128.870um
paint mcon
box 0.565um 128.625um 29.265um 128.945um
paint metal1
box 0.565um 128.655um 29.265um 128.915um
paint via1
box 32.455um 128.700um 45.655um 128.870um
paint mcon
box 32.395um 128.625um 45.715um 128.945um
paint metal1
box 32.395um 128.655um 45.715um 128.915um
paint via1
box 48.905um 128.700um 52.615um 128.870um
paint mcon
box 48.845um 128.625um 52.675um 128.945um
paint metal1
box 48.845um 128.655um 52.675um 128.915um
paint via1
box 54.465um 128.700um 63.215um 128.870um
paint mcon
box 54.405um 128.625um 63.275um 128.945um
paint metal1
box 54.405um 128.655um 63.275um 128.915um
paint via1

# tracks
box 1.610um 5.705um 36.900um 6.105um
paint metal3
box 30.550um 5.005um 70.825um 5.405um
paint metal3
box 36.950um 3.605um 77.890um 4.005um
paint metal3
box 34.800um 4.305um 75.915um 4.705um
paint metal3
box 1.610um 7.105um 15.650um 7.505um
paint metal3
box 24.380um 6.405um 30.200um 6.805um
paint metal3
box 28.800um 7.105um 36.250um 7.505um
paint metal3
box 39.800um 5.705um 52.170um 6.105um
paint metal3
box 41.600um 6.405um 79.205um 6.805um
paint metal3
box 39.150um 7.105um 82.350um 7.505um
paint metal3
box 63.745um 5.705um 71.775um 6.105um
paint metal3
box 4.465um 30.475um 16.375um 30.875um
paint metal3
box 5.645um 29.775um 45.195um 30.175um
paint metal3
box 5.055um 27.675um 16.965um 28.075um
paint metal3
box -0.150um 31.175um 16.325um 31.575um
paint metal3
box 5.055um 28.375um 16.965um 28.775um
paint metal3
box 24.715um 26.275um 66.895um 26.675um
paint metal3
box 15.050um 25.575um 34.065um 25.975um
paint metal3
box 25.310um 26.975um 33.470um 27.375um
paint metal3
box 36.055um 26.975um 55.555um 27.375um
paint metal3
box 37.245um 30.475um 45.405um 30.875um
paint metal3
box 36.650um 25.575um 56.150um 25.975um
paint metal3
box 29.600um 28.375um 56.745um 28.775um
paint metal3
box 35.650um 27.675um 68.085um 28.075um
paint metal3
box 59.330um 25.575um 67.490um 25.975um
paint metal3
box 27.325um 31.175um 83.895um 31.575um
paint metal3
box 53.805um 30.475um 81.125um 30.875um
paint metal3
box 36.300um 29.075um 86.665um 29.475um
paint metal3
box 0.535um 65.395um 9.800um 65.795um
paint metal3
box 1.955um 60.495um 31.150um 60.895um
paint metal3
box 1.245um 58.395um 84.650um 58.795um
paint metal3
box 3.095um 64.695um 4.050um 65.095um
paint metal3
box 4.515um 59.795um 35.400um 60.195um
paint metal3
box 8.185um 63.295um 39.750um 63.695um
paint metal3
box 9.605um 59.095um 42.200um 59.495um
paint metal3
box 10.745um 57.695um 37.550um 58.095um
paint metal3
box 12.165um 62.595um 64.500um 62.995um
paint metal3
box 15.050um 61.195um 16.435um 61.595um
paint metal3
box 0.535um 56.995um 72.190um 57.395um
paint metal3
box 22.515um 61.195um 40.400um 61.595um
paint metal3
box 29.195um 61.895um 30.200um 62.295um
paint metal3
box 35.650um 60.495um 36.475um 60.895um
paint metal3
box 51.750um 63.295um 60.175um 63.695um
paint metal3
box 4.700um 64.695um 98.080um 65.095um
paint metal3
box 40.945um 57.695um 71.545um 58.095um
paint metal3
box -1.000um 63.995um 51.690um 64.395um
paint metal3
box 53.150um 65.395um 93.915um 65.795um
paint metal3
box 52.500um 63.995um 84.445um 64.395um
paint metal3
box 0.535um 107.195um 39.015um 107.595um
paint metal3
box 4.700um 106.495um 59.140um 106.895um
paint metal3
box -0.150um 107.895um 48.485um 108.295um
paint metal3
box 0.535um 112.795um 90.385um 113.195um
paint metal3
box 1.430um 111.395um 52.350um 111.795um
paint metal3
box 3.450um 112.095um 73.335um 112.495um
paint metal3
box 32.315um 108.595um 42.195um 108.995um
paint metal3
box 33.595um 109.995um 53.750um 110.395um
paint metal3
box 34.635um 110.695um 44.515um 111.095um
paint metal3
box 35.915um 109.295um 53.100um 109.695um
paint metal3
box 54.350um 107.195um 54.975um 107.595um
paint metal3
box 63.900um 109.295um 98.780um 109.695um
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
box 50.025um 1.435um 50.305um 5.405um
paint metal2
box 50.025um 5.065um 50.305um 5.345um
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
box 55.115um 1.435um 55.395um 4.705um
paint metal2
box 55.115um 4.365um 55.395um 4.645um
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
box 60.205um 1.435um 60.485um 4.705um
paint metal2
box 60.205um 4.365um 60.485um 4.645um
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
box 65.295um 1.435um 65.575um 5.405um
paint metal2
box 65.295um 5.065um 65.575um 5.345um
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
box 70.385um 1.435um 70.665um 5.405um
paint metal2
box 70.385um 5.065um 70.665um 5.345um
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
box 75.475um 1.435um 75.755um 4.705um
paint metal2
box 75.475um 4.365um 75.755um 4.645um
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
box 1.750um 10.280um 2.070um 10.540um
paint metal1
box 1.780um 10.280um 2.040um 10.540um
paint via1
box 1.770um 10.180um 2.050um 10.640um
paint metal2
box 1.770um 10.270um 2.050um 10.550um
paint via2
box 1.740um 10.050um 2.080um 10.770um
paint metal3
box 1.750um 10.250um 2.070um 10.570um
paint via3
box 1.740um 7.105um 2.080um 10.610um
paint metal4
box 1.750um 7.145um 2.070um 7.465um
paint via3
box 24.520um 10.280um 24.840um 10.540um
paint metal1
box 24.550um 10.280um 24.810um 10.540um
paint via1
box 24.540um 10.180um 24.820um 10.640um
paint metal2
box 24.540um 10.270um 24.820um 10.550um
paint via2
box 24.510um 10.050um 24.850um 10.770um
paint metal3
box 24.520um 10.250um 24.840um 10.570um
paint via3
box 24.510um 6.405um 24.850um 10.610um
paint metal4
box 24.520um 6.445um 24.840um 6.765um
paint via3

# xrdb
box 28.940um 10.280um 29.260um 10.540um
paint metal1
box 28.970um 10.280um 29.230um 10.540um
paint via1
box 28.960um 10.180um 29.240um 10.640um
paint metal2
box 28.960um 10.270um 29.240um 10.550um
paint via2
box 28.930um 10.050um 29.270um 10.770um
paint metal3
box 28.940um 10.250um 29.260um 10.570um
paint via3
box 28.930um 7.105um 29.270um 10.610um
paint metal4
box 28.940um 7.145um 29.260um 7.465um
paint via3
box 51.710um 10.280um 52.030um 10.540um
paint metal1
box 51.740um 10.280um 52.000um 10.540um
paint via1
box 51.730um 10.180um 52.010um 10.640um
paint metal2
box 51.730um 10.270um 52.010um 10.550um
paint via2
box 51.700um 10.050um 52.040um 10.770um
paint metal3
box 51.710um 10.250um 52.030um 10.570um
paint via3
box 51.700um 5.705um 52.040um 10.610um
paint metal4
box 51.710um 5.745um 52.030um 6.065um
paint via3

# xsa_1
box 56.485um 9.315um 56.745um 9.635um
paint metal1
box 56.485um 9.345um 56.745um 9.605um
paint via1
box 56.475um 9.245um 56.755um 9.705um
paint metal2
box 56.475um 9.335um 56.755um 9.615um
paint via2
box 56.445um 9.115um 56.785um 9.835um
paint metal3
box 56.455um 9.315um 56.775um 9.635um
paint via3
box 56.445um 6.405um 56.785um 9.675um
paint metal4
box 56.455um 6.445um 56.775um 6.765um
paint via3
box 62.775um 10.095um 63.035um 10.415um
paint metal1
box 62.775um 10.125um 63.035um 10.385um
paint via1
box 62.765um 10.055um 63.045um 11.200um
paint metal2
box 59.600um 8.650um 59.920um 8.910um
paint metal1
box 59.630um 8.650um 59.890um 8.910um
paint via1
box 59.620um 8.550um 59.900um 9.010um
paint metal2
box 59.620um 8.640um 59.900um 8.920um
paint via2
box 59.590um 8.420um 59.930um 9.140um
paint metal3
box 59.600um 8.620um 59.920um 8.940um
paint via3
box 59.590um 7.105um 59.930um 8.980um
paint metal4
box 59.600um 7.145um 59.920um 7.465um
paint via3

# xsb_1
box 63.915um 9.315um 64.175um 9.635um
paint metal1
box 63.915um 9.345um 64.175um 9.605um
paint via1
box 63.905um 9.245um 64.185um 9.705um
paint metal2
box 63.905um 9.335um 64.185um 9.615um
paint via2
box 63.875um 9.115um 64.215um 9.835um
paint metal3
box 63.885um 9.315um 64.205um 9.635um
paint via3
box 63.875um 5.705um 64.215um 9.675um
paint metal4
box 63.885um 5.745um 64.205um 6.065um
paint via3
box 70.205um 10.095um 70.465um 10.415um
paint metal1
box 70.205um 10.125um 70.465um 10.385um
paint via1
box 70.195um 10.055um 70.475um 11.200um
paint metal2
box 67.030um 8.650um 67.350um 8.910um
paint metal1
box 67.060um 8.650um 67.320um 8.910um
paint via1
box 67.050um 8.550um 67.330um 9.010um
paint metal2
box 67.050um 8.640um 67.330um 8.920um
paint via2
box 67.020um 8.420um 67.360um 9.140um
paint metal3
box 67.030um 8.620um 67.350um 8.940um
paint via3
box 67.020um 7.105um 67.360um 8.980um
paint metal4
box 67.030um 7.145um 67.350um 7.465um
paint via3

# xsb_2
box 71.345um 9.315um 71.605um 9.635um
paint metal1
box 71.345um 9.345um 71.605um 9.605um
paint via1
box 71.335um 9.245um 71.615um 9.705um
paint metal2
box 71.335um 9.335um 71.615um 9.615um
paint via2
box 71.305um 9.115um 71.645um 9.835um
paint metal3
box 71.315um 9.315um 71.635um 9.635um
paint via3
box 71.305um 5.705um 71.645um 9.675um
paint metal4
box 71.315um 5.745um 71.635um 6.065um
paint via3
box 77.635um 10.095um 77.895um 10.415um
paint metal1
box 77.635um 10.125um 77.895um 10.385um
paint via1
box 77.625um 10.055um 77.905um 11.200um
paint metal2
box 74.460um 8.650um 74.780um 8.910um
paint metal1
box 74.490um 8.650um 74.750um 8.910um
paint via1
box 74.480um 8.550um 74.760um 9.010um
paint metal2
box 74.480um 8.640um 74.760um 8.920um
paint via2
box 74.450um 8.420um 74.790um 9.140um
paint metal3
box 74.460um 8.620um 74.780um 8.940um
paint via3
box 74.450um 7.105um 74.790um 8.980um
paint metal4
box 74.460um 7.145um 74.780um 7.465um
paint via3

# xsa_2
box 78.775um 9.315um 79.035um 9.635um
paint metal1
box 78.775um 9.345um 79.035um 9.605um
paint via1
box 78.765um 9.245um 79.045um 9.705um
paint metal2
box 78.765um 9.335um 79.045um 9.615um
paint via2
box 78.735um 9.115um 79.075um 9.835um
paint metal3
box 78.745um 9.315um 79.065um 9.635um
paint via3
box 78.735um 6.405um 79.075um 9.675um
paint metal4
box 78.745um 6.445um 79.065um 6.765um
paint via3
box 85.065um 10.095um 85.325um 10.415um
paint metal1
box 85.065um 10.125um 85.325um 10.385um
paint via1
box 85.055um 10.055um 85.335um 11.200um
paint metal2
box 81.890um 8.650um 82.210um 8.910um
paint metal1
box 81.920um 8.650um 82.180um 8.910um
paint via1
box 81.910um 8.550um 82.190um 9.010um
paint metal2
box 81.910um 8.640um 82.190um 8.920um
paint via2
box 81.880um 8.420um 82.220um 9.140um
paint metal3
box 81.890um 8.620um 82.210um 8.940um
paint via3
box 81.880um 7.105um 82.220um 8.980um
paint metal4
box 81.890um 7.145um 82.210um 7.465um
paint via3

# xdummy_1
box 0.865um 13.765um 1.125um 14.085um
paint metal1
box 0.865um 13.795um 1.125um 14.055um
paint via1
box 0.855um 12.800um 1.135um 14.125um
paint metal2
box 2.045um 13.765um 2.305um 14.085um
paint metal1
box 2.045um 13.795um 2.305um 14.055um
paint via1
box 2.035um 12.800um 2.315um 14.125um
paint metal2
box 1.425um 23.930um 1.745um 24.190um
paint metal1
box 1.455um 23.930um 1.715um 24.190um
paint via1
box 1.445um 12.800um 1.725um 24.260um
paint metal2

# xm1_1
box 4.635um 23.205um 4.895um 23.525um
paint metal1
box 4.635um 23.235um 4.895um 23.495um
paint via1
box 4.625um 23.165um 4.905um 30.875um
paint metal2
box 4.625um 30.535um 4.905um 30.815um
paint via2
box 5.815um 23.205um 6.075um 23.525um
paint metal1
box 5.815um 23.235um 6.075um 23.495um
paint via1
box 5.805um 23.165um 6.085um 30.175um
paint metal2
box 5.805um 29.835um 6.085um 30.115um
paint via2
box 5.195um 23.930um 5.515um 24.190um
paint metal1
box 5.225um 23.930um 5.485um 24.190um
paint via1
box 5.215um 23.860um 5.495um 28.075um
paint metal2
box 5.215um 27.735um 5.495um 28.015um
paint via2

# xm2_1
box 8.405um 23.205um 8.665um 23.525um
paint metal1
box 8.405um 23.235um 8.665um 23.495um
paint via1
box 8.395um 23.165um 8.675um 31.575um
paint metal2
box 8.395um 31.235um 8.675um 31.515um
paint via2
box 9.585um 23.205um 9.845um 23.525um
paint metal1
box 9.585um 23.235um 9.845um 23.495um
paint via1
box 9.575um 23.165um 9.855um 30.175um
paint metal2
box 9.575um 29.835um 9.855um 30.115um
paint via2
box 8.965um 23.930um 9.285um 24.190um
paint metal1
box 8.995um 23.930um 9.255um 24.190um
paint via1
box 8.985um 23.860um 9.265um 28.775um
paint metal2
box 8.985um 28.435um 9.265um 28.715um
paint via2

# xm2_2
box 12.175um 23.205um 12.435um 23.525um
paint metal1
box 12.175um 23.235um 12.435um 23.495um
paint via1
box 12.165um 23.165um 12.445um 31.575um
paint metal2
box 12.165um 31.235um 12.445um 31.515um
paint via2
box 13.355um 23.205um 13.615um 23.525um
paint metal1
box 13.355um 23.235um 13.615um 23.495um
paint via1
box 13.345um 23.165um 13.625um 30.175um
paint metal2
box 13.345um 29.835um 13.625um 30.115um
paint via2
box 12.735um 23.930um 13.055um 24.190um
paint metal1
box 12.765um 23.930um 13.025um 24.190um
paint via1
box 12.755um 23.860um 13.035um 28.775um
paint metal2
box 12.755um 28.435um 13.035um 28.715um
paint via2

# xm1_2
box 15.945um 23.205um 16.205um 23.525um
paint metal1
box 15.945um 23.235um 16.205um 23.495um
paint via1
box 15.935um 23.165um 16.215um 30.875um
paint metal2
box 15.935um 30.535um 16.215um 30.815um
paint via2
box 17.125um 23.205um 17.385um 23.525um
paint metal1
box 17.125um 23.235um 17.385um 23.495um
paint via1
box 17.115um 23.165um 17.395um 30.175um
paint metal2
box 17.115um 29.835um 17.395um 30.115um
paint via2
box 16.505um 23.930um 16.825um 24.190um
paint metal1
box 16.535um 23.930um 16.795um 24.190um
paint via1
box 16.525um 23.860um 16.805um 28.075um
paint metal2
box 16.525um 27.735um 16.805um 28.015um
paint via2

# xdummy_2
box 19.715um 13.765um 19.975um 14.085um
paint metal1
box 19.715um 13.795um 19.975um 14.055um
paint via1
box 19.705um 12.800um 19.985um 14.125um
paint metal2
box 20.895um 13.765um 21.155um 14.085um
paint metal1
box 20.895um 13.795um 21.155um 14.055um
paint via1
box 20.885um 12.800um 21.165um 14.125um
paint metal2
box 20.275um 23.930um 20.595um 24.190um
paint metal1
box 20.305um 23.930um 20.565um 24.190um
paint via1
box 20.295um 12.800um 20.575um 24.260um
paint metal2

# xca1_1
box 24.885um 19.675um 25.145um 19.995um
paint metal1
box 24.885um 19.705um 25.145um 19.965um
paint via1
box 24.875um 19.635um 25.155um 26.675um
paint metal2
box 24.875um 26.335um 25.155um 26.615um
paint via2
box 26.075um 19.675um 26.335um 19.995um
paint metal1
box 26.075um 19.705um 26.335um 19.965um
paint via1
box 26.065um 19.635um 26.345um 25.975um
paint metal2
box 26.065um 25.635um 26.345um 25.915um
paint via2
box 25.450um 20.400um 25.770um 20.660um
paint metal1
box 25.480um 20.400um 25.740um 20.660um
paint via1
box 25.470um 20.330um 25.750um 27.375um
paint metal2
box 25.470um 27.035um 25.750um 27.315um
paint via2

# xca1_2
box 28.665um 19.675um 28.925um 19.995um
paint metal1
box 28.665um 19.705um 28.925um 19.965um
paint via1
box 28.655um 19.635um 28.935um 26.675um
paint metal2
box 28.655um 26.335um 28.935um 26.615um
paint via2
box 29.855um 19.675um 30.115um 19.995um
paint metal1
box 29.855um 19.705um 30.115um 19.965um
paint via1
box 29.845um 19.635um 30.125um 25.975um
paint metal2
box 29.845um 25.635um 30.125um 25.915um
paint via2
box 29.230um 20.400um 29.550um 20.660um
paint metal1
box 29.260um 20.400um 29.520um 20.660um
paint via1
box 29.250um 20.330um 29.530um 27.375um
paint metal2
box 29.250um 27.035um 29.530um 27.315um
paint via2

# xca1_3
box 32.445um 19.675um 32.705um 19.995um
paint metal1
box 32.445um 19.705um 32.705um 19.965um
paint via1
box 32.435um 19.635um 32.715um 26.675um
paint metal2
box 32.435um 26.335um 32.715um 26.615um
paint via2
box 33.635um 19.675um 33.895um 19.995um
paint metal1
box 33.635um 19.705um 33.895um 19.965um
paint via1
box 33.625um 19.635um 33.905um 25.975um
paint metal2
box 33.625um 25.635um 33.905um 25.915um
paint via2
box 33.010um 20.400um 33.330um 20.660um
paint metal1
box 33.040um 20.400um 33.300um 20.660um
paint via1
box 33.030um 20.330um 33.310um 27.375um
paint metal2
box 33.030um 27.035um 33.310um 27.315um
paint via2

# xcb2_1
box 36.225um 19.675um 36.485um 19.995um
paint metal1
box 36.225um 19.705um 36.485um 19.965um
paint via1
box 36.215um 19.635um 36.495um 27.375um
paint metal2
box 36.215um 27.035um 36.495um 27.315um
paint via2
box 37.415um 19.675um 37.675um 19.995um
paint metal1
box 37.415um 19.705um 37.675um 19.965um
paint via1
box 37.405um 19.635um 37.685um 30.875um
paint metal2
box 37.405um 30.535um 37.685um 30.815um
paint via2
box 36.790um 20.400um 37.110um 20.660um
paint metal1
box 36.820um 20.400um 37.080um 20.660um
paint via1
box 36.810um 20.330um 37.090um 25.975um
paint metal2
box 36.810um 25.635um 37.090um 25.915um
paint via2

# xcb2_2
box 40.005um 19.675um 40.265um 19.995um
paint metal1
box 40.005um 19.705um 40.265um 19.965um
paint via1
box 39.995um 19.635um 40.275um 27.375um
paint metal2
box 39.995um 27.035um 40.275um 27.315um
paint via2
box 41.195um 19.675um 41.455um 19.995um
paint metal1
box 41.195um 19.705um 41.455um 19.965um
paint via1
box 41.185um 19.635um 41.465um 30.875um
paint metal2
box 41.185um 30.535um 41.465um 30.815um
paint via2
box 40.570um 20.400um 40.890um 20.660um
paint metal1
box 40.600um 20.400um 40.860um 20.660um
paint via1
box 40.590um 20.330um 40.870um 25.975um
paint metal2
box 40.590um 25.635um 40.870um 25.915um
paint via2

# xcb2_3
box 43.785um 19.675um 44.045um 19.995um
paint metal1
box 43.785um 19.705um 44.045um 19.965um
paint via1
box 43.775um 19.635um 44.055um 27.375um
paint metal2
box 43.775um 27.035um 44.055um 27.315um
paint via2
box 44.975um 19.675um 45.235um 19.995um
paint metal1
box 44.975um 19.705um 45.235um 19.965um
paint via1
box 44.965um 19.635um 45.245um 30.875um
paint metal2
box 44.965um 30.535um 45.245um 30.815um
paint via2
box 44.350um 20.400um 44.670um 20.660um
paint metal1
box 44.380um 20.400um 44.640um 20.660um
paint via1
box 44.370um 20.330um 44.650um 25.975um
paint metal2
box 44.370um 25.635um 44.650um 25.915um
paint via2

# xca2_1
box 47.565um 19.675um 47.825um 19.995um
paint metal1
box 47.565um 19.705um 47.825um 19.965um
paint via1
box 47.555um 19.635um 47.835um 27.375um
paint metal2
box 47.555um 27.035um 47.835um 27.315um
paint via2
box 48.755um 19.675um 49.015um 19.995um
paint metal1
box 48.755um 19.705um 49.015um 19.965um
paint via1
box 48.745um 19.635um 49.025um 28.775um
paint metal2
box 48.745um 28.435um 49.025um 28.715um
paint via2
box 48.130um 20.400um 48.450um 20.660um
paint metal1
box 48.160um 20.400um 48.420um 20.660um
paint via1
box 48.150um 20.330um 48.430um 25.975um
paint metal2
box 48.150um 25.635um 48.430um 25.915um
paint via2

# xca2_2
box 51.345um 19.675um 51.605um 19.995um
paint metal1
box 51.345um 19.705um 51.605um 19.965um
paint via1
box 51.335um 19.635um 51.615um 27.375um
paint metal2
box 51.335um 27.035um 51.615um 27.315um
paint via2
box 52.535um 19.675um 52.795um 19.995um
paint metal1
box 52.535um 19.705um 52.795um 19.965um
paint via1
box 52.525um 19.635um 52.805um 28.775um
paint metal2
box 52.525um 28.435um 52.805um 28.715um
paint via2
box 51.910um 20.400um 52.230um 20.660um
paint metal1
box 51.940um 20.400um 52.200um 20.660um
paint via1
box 51.930um 20.330um 52.210um 25.975um
paint metal2
box 51.930um 25.635um 52.210um 25.915um
paint via2

# xca2_3
box 55.125um 19.675um 55.385um 19.995um
paint metal1
box 55.125um 19.705um 55.385um 19.965um
paint via1
box 55.115um 19.635um 55.395um 27.375um
paint metal2
box 55.115um 27.035um 55.395um 27.315um
paint via2
box 56.315um 19.675um 56.575um 19.995um
paint metal1
box 56.315um 19.705um 56.575um 19.965um
paint via1
box 56.305um 19.635um 56.585um 28.775um
paint metal2
box 56.305um 28.435um 56.585um 28.715um
paint via2
box 55.690um 20.400um 56.010um 20.660um
paint metal1
box 55.720um 20.400um 55.980um 20.660um
paint via1
box 55.710um 20.330um 55.990um 25.975um
paint metal2
box 55.710um 25.635um 55.990um 25.915um
paint via2

# xcb1_1
box 58.905um 19.675um 59.165um 19.995um
paint metal1
box 58.905um 19.705um 59.165um 19.965um
paint via1
box 58.895um 19.635um 59.175um 26.675um
paint metal2
box 58.895um 26.335um 59.175um 26.615um
paint via2
box 60.095um 19.675um 60.355um 19.995um
paint metal1
box 60.095um 19.705um 60.355um 19.965um
paint via1
box 60.085um 19.635um 60.365um 28.075um
paint metal2
box 60.085um 27.735um 60.365um 28.015um
paint via2
box 59.470um 20.400um 59.790um 20.660um
paint metal1
box 59.500um 20.400um 59.760um 20.660um
paint via1
box 59.490um 20.330um 59.770um 25.975um
paint metal2
box 59.490um 25.635um 59.770um 25.915um
paint via2

# xcb1_2
box 62.685um 19.675um 62.945um 19.995um
paint metal1
box 62.685um 19.705um 62.945um 19.965um
paint via1
box 62.675um 19.635um 62.955um 26.675um
paint metal2
box 62.675um 26.335um 62.955um 26.615um
paint via2
box 63.875um 19.675um 64.135um 19.995um
paint metal1
box 63.875um 19.705um 64.135um 19.965um
paint via1
box 63.865um 19.635um 64.145um 28.075um
paint metal2
box 63.865um 27.735um 64.145um 28.015um
paint via2
box 63.250um 20.400um 63.570um 20.660um
paint metal1
box 63.280um 20.400um 63.540um 20.660um
paint via1
box 63.270um 20.330um 63.550um 25.975um
paint metal2
box 63.270um 25.635um 63.550um 25.915um
paint via2

# xcb1_3
box 66.465um 19.675um 66.725um 19.995um
paint metal1
box 66.465um 19.705um 66.725um 19.965um
paint via1
box 66.455um 19.635um 66.735um 26.675um
paint metal2
box 66.455um 26.335um 66.735um 26.615um
paint via2
box 67.655um 19.675um 67.915um 19.995um
paint metal1
box 67.655um 19.705um 67.915um 19.965um
paint via1
box 67.645um 19.635um 67.925um 28.075um
paint metal2
box 67.645um 27.735um 67.925um 28.015um
paint via2
box 67.030um 20.400um 67.350um 20.660um
paint metal1
box 67.060um 20.400um 67.320um 20.660um
paint via1
box 67.050um 20.330um 67.330um 25.975um
paint metal2
box 67.050um 25.635um 67.330um 25.915um
paint via2

# xdummy_3
box 0.865um 47.455um 1.125um 47.775um
paint metal1
box 0.865um 47.485um 1.125um 47.745um
paint via1
box 0.855um 47.415um 1.135um 48.740um
paint metal2
box 2.045um 47.455um 2.305um 47.775um
paint metal1
box 2.045um 47.485um 2.305um 47.745um
paint via1
box 2.035um 47.415um 2.315um 48.740um
paint metal2
box 1.425um 37.350um 1.745um 37.610um
paint metal1
box 1.455um 37.350um 1.715um 37.610um
paint via1
box 1.445um 37.280um 1.725um 48.740um
paint metal2

# xm2_3
box 4.635um 42.735um 4.895um 43.055um
paint metal1
box 4.635um 42.765um 4.895um 43.025um
paint via1
box 4.575um 42.665um 4.905um 43.125um
paint metal2
box 4.575um 42.755um 4.855um 43.035um
paint via2
box 4.545um 42.535um 4.885um 43.255um
paint metal3
box 4.555um 42.735um 4.875um 43.055um
paint via3
box 4.545um 31.175um 4.885um 43.095um
paint metal4
box 4.555um 31.215um 4.875um 31.535um
paint via3
box 5.815um 42.735um 6.075um 43.055um
paint metal1
box 5.815um 42.765um 6.075um 43.025um
paint via1
box 5.805um 42.665um 6.135um 43.125um
paint metal2
box 5.855um 42.755um 6.135um 43.035um
paint via2
box 5.825um 42.535um 6.165um 43.255um
paint metal3
box 5.835um 42.735um 6.155um 43.055um
paint via3
box 5.825um 29.775um 6.165um 43.095um
paint metal4
box 5.835um 29.815um 6.155um 30.135um
paint via3
box 5.195um 37.350um 5.515um 37.610um
paint metal1
box 5.225um 37.350um 5.485um 37.610um
paint via1
box 5.215um 37.250um 5.495um 37.710um
paint metal2
box 5.215um 37.340um 5.495um 37.620um
paint via2
box 5.185um 37.120um 5.525um 37.840um
paint metal3
box 5.195um 37.320um 5.515um 37.640um
paint via3
box 5.185um 28.375um 5.525um 37.680um
paint metal4
box 5.195um 28.415um 5.515um 28.735um
paint via3

# xm1_3
box 8.405um 42.735um 8.665um 43.055um
paint metal1
box 8.405um 42.765um 8.665um 43.025um
paint via1
box 8.345um 42.665um 8.675um 43.125um
paint metal2
box 8.345um 42.755um 8.625um 43.035um
paint via2
box 8.315um 42.535um 8.655um 43.255um
paint metal3
box 8.325um 42.735um 8.645um 43.055um
paint via3
box 8.315um 30.475um 8.655um 43.095um
paint metal4
box 8.325um 30.515um 8.645um 30.835um
paint via3
box 9.585um 42.735um 9.845um 43.055um
paint metal1
box 9.585um 42.765um 9.845um 43.025um
paint via1
box 9.575um 42.665um 9.905um 43.125um
paint metal2
box 9.625um 42.755um 9.905um 43.035um
paint via2
box 9.595um 42.535um 9.935um 43.255um
paint metal3
box 9.605um 42.735um 9.925um 43.055um
paint via3
box 9.595um 29.775um 9.935um 43.095um
paint metal4
box 9.605um 29.815um 9.925um 30.135um
paint via3
box 8.965um 37.350um 9.285um 37.610um
paint metal1
box 8.995um 37.350um 9.255um 37.610um
paint via1
box 8.985um 37.250um 9.265um 37.710um
paint metal2
box 8.985um 37.340um 9.265um 37.620um
paint via2
box 8.955um 37.120um 9.295um 37.840um
paint metal3
box 8.965um 37.320um 9.285um 37.640um
paint via3
box 8.955um 27.675um 9.295um 37.680um
paint metal4
box 8.965um 27.715um 9.285um 28.035um
paint via3

# xm1_4
box 12.175um 42.735um 12.435um 43.055um
paint metal1
box 12.175um 42.765um 12.435um 43.025um
paint via1
box 12.115um 42.665um 12.445um 43.125um
paint metal2
box 12.115um 42.755um 12.395um 43.035um
paint via2
box 12.085um 42.535um 12.425um 43.255um
paint metal3
box 12.095um 42.735um 12.415um 43.055um
paint via3
box 12.085um 30.475um 12.425um 43.095um
paint metal4
box 12.095um 30.515um 12.415um 30.835um
paint via3
box 13.355um 42.735um 13.615um 43.055um
paint metal1
box 13.355um 42.765um 13.615um 43.025um
paint via1
box 13.345um 42.665um 13.675um 43.125um
paint metal2
box 13.395um 42.755um 13.675um 43.035um
paint via2
box 13.365um 42.535um 13.705um 43.255um
paint metal3
box 13.375um 42.735um 13.695um 43.055um
paint via3
box 13.365um 29.775um 13.705um 43.095um
paint metal4
box 13.375um 29.815um 13.695um 30.135um
paint via3
box 12.735um 37.350um 13.055um 37.610um
paint metal1
box 12.765um 37.350um 13.025um 37.610um
paint via1
box 12.755um 37.250um 13.035um 37.710um
paint metal2
box 12.755um 37.340um 13.035um 37.620um
paint via2
box 12.725um 37.120um 13.065um 37.840um
paint metal3
box 12.735um 37.320um 13.055um 37.640um
paint via3
box 12.725um 27.675um 13.065um 37.680um
paint metal4
box 12.735um 27.715um 13.055um 28.035um
paint via3

# xm2_4
box 15.945um 42.735um 16.205um 43.055um
paint metal1
box 15.945um 42.765um 16.205um 43.025um
paint via1
box 15.885um 42.665um 16.215um 43.125um
paint metal2
box 15.885um 42.755um 16.165um 43.035um
paint via2
box 15.855um 42.535um 16.195um 43.255um
paint metal3
box 15.865um 42.735um 16.185um 43.055um
paint via3
box 15.855um 31.175um 16.195um 43.095um
paint metal4
box 15.865um 31.215um 16.185um 31.535um
paint via3
box 17.125um 42.735um 17.385um 43.055um
paint metal1
box 17.125um 42.765um 17.385um 43.025um
paint via1
box 17.115um 42.665um 17.445um 43.125um
paint metal2
box 17.165um 42.755um 17.445um 43.035um
paint via2
box 17.135um 42.535um 17.475um 43.255um
paint metal3
box 17.145um 42.735um 17.465um 43.055um
paint via3
box 17.135um 29.775um 17.475um 43.095um
paint metal4
box 17.145um 29.815um 17.465um 30.135um
paint via3
box 16.505um 37.350um 16.825um 37.610um
paint metal1
box 16.535um 37.350um 16.795um 37.610um
paint via1
box 16.525um 37.250um 16.805um 37.710um
paint metal2
box 16.525um 37.340um 16.805um 37.620um
paint via2
box 16.495um 37.120um 16.835um 37.840um
paint metal3
box 16.505um 37.320um 16.825um 37.640um
paint via3
box 16.495um 28.375um 16.835um 37.680um
paint metal4
box 16.505um 28.415um 16.825um 28.735um
paint via3

# xdummy_4
box 19.715um 47.455um 19.975um 47.775um
paint metal1
box 19.715um 47.485um 19.975um 47.745um
paint via1
box 19.705um 47.415um 19.985um 48.740um
paint metal2
box 20.895um 47.455um 21.155um 47.775um
paint metal1
box 20.895um 47.485um 21.155um 47.745um
paint via1
box 20.885um 47.415um 21.165um 48.740um
paint metal2
box 20.275um 37.350um 20.595um 37.610um
paint metal1
box 20.305um 37.350um 20.565um 37.610um
paint via1
box 20.295um 37.280um 20.575um 48.740um
paint metal2

# xmt_1
box 24.725um 33.385um 24.985um 33.705um
paint metal1
box 24.725um 33.415um 24.985um 33.675um
paint via1
box 24.715um 33.315um 24.995um 33.775um
paint metal2
box 24.715um 33.405um 24.995um 33.685um
paint via2
box 24.685um 33.185um 25.025um 33.905um
paint metal3
box 24.695um 33.385um 25.015um 33.705um
paint via3
box 24.685um 29.775um 25.025um 33.745um
paint metal4
box 24.695um 29.815um 25.015um 30.135um
paint via3
box 30.265um 47.635um 30.525um 47.955um
paint metal1
box 30.265um 47.665um 30.525um 47.925um
paint via1
box 30.255um 47.595um 30.535um 48.740um
paint metal2
box 27.465um 32.720um 27.785um 32.980um
paint metal1
box 27.495um 32.720um 27.755um 32.980um
paint via1
box 27.485um 32.620um 27.765um 33.080um
paint metal2
box 27.485um 32.710um 27.765um 32.990um
paint via2
box 27.455um 32.490um 27.795um 33.210um
paint metal3
box 27.465um 32.690um 27.785um 33.010um
paint via3
box 27.455um 31.175um 27.795um 33.050um
paint metal4
box 27.465um 31.215um 27.785um 31.535um
paint via3

# xmt_2
box 31.405um 33.385um 31.665um 33.705um
paint metal1
box 31.405um 33.415um 31.665um 33.675um
paint via1
box 31.395um 33.315um 31.675um 33.775um
paint metal2
box 31.395um 33.405um 31.675um 33.685um
paint via2
box 31.365um 33.185um 31.705um 33.905um
paint metal3
box 31.375um 33.385um 31.695um 33.705um
paint via3
box 31.365um 29.775um 31.705um 33.745um
paint metal4
box 31.375um 29.815um 31.695um 30.135um
paint via3
box 36.945um 47.635um 37.205um 47.955um
paint metal1
box 36.945um 47.665um 37.205um 47.925um
paint via1
box 36.935um 47.595um 37.215um 48.740um
paint metal2
box 34.145um 32.720um 34.465um 32.980um
paint metal1
box 34.175um 32.720um 34.435um 32.980um
paint via1
box 34.165um 32.620um 34.445um 33.080um
paint metal2
box 34.165um 32.710um 34.445um 32.990um
paint via2
box 34.135um 32.490um 34.475um 33.210um
paint metal3
box 34.145um 32.690um 34.465um 33.010um
paint via3
box 34.135um 31.175um 34.475um 33.050um
paint metal4
box 34.145um 31.215um 34.465um 31.535um
paint via3

# xmt_3
box 38.085um 33.385um 38.345um 33.705um
paint metal1
box 38.085um 33.415um 38.345um 33.675um
paint via1
box 38.075um 33.315um 38.355um 33.775um
paint metal2
box 38.075um 33.405um 38.355um 33.685um
paint via2
box 38.045um 33.185um 38.385um 33.905um
paint metal3
box 38.055um 33.385um 38.375um 33.705um
paint via3
box 38.045um 29.775um 38.385um 33.745um
paint metal4
box 38.055um 29.815um 38.375um 30.135um
paint via3
box 43.625um 47.635um 43.885um 47.955um
paint metal1
box 43.625um 47.665um 43.885um 47.925um
paint via1
box 43.615um 47.595um 43.895um 48.740um
paint metal2
box 40.825um 32.720um 41.145um 32.980um
paint metal1
box 40.855um 32.720um 41.115um 32.980um
paint via1
box 40.845um 32.620um 41.125um 33.080um
paint metal2
box 40.845um 32.710um 41.125um 32.990um
paint via2
box 40.815um 32.490um 41.155um 33.210um
paint metal3
box 40.825um 32.690um 41.145um 33.010um
paint via3
box 40.815um 31.175um 41.155um 33.050um
paint metal4
box 40.825um 31.215um 41.145um 31.535um
paint via3

# xmt_4
box 44.765um 33.385um 45.025um 33.705um
paint metal1
box 44.765um 33.415um 45.025um 33.675um
paint via1
box 44.755um 33.315um 45.035um 33.775um
paint metal2
box 44.755um 33.405um 45.035um 33.685um
paint via2
box 44.725um 33.185um 45.065um 33.905um
paint metal3
box 44.735um 33.385um 45.055um 33.705um
paint via3
box 44.725um 29.775um 45.065um 33.745um
paint metal4
box 44.735um 29.815um 45.055um 30.135um
paint via3
box 50.305um 47.635um 50.565um 47.955um
paint metal1
box 50.305um 47.665um 50.565um 47.925um
paint via1
box 50.295um 47.595um 50.575um 48.740um
paint metal2
box 47.505um 32.720um 47.825um 32.980um
paint metal1
box 47.535um 32.720um 47.795um 32.980um
paint via1
box 47.525um 32.620um 47.805um 33.080um
paint metal2
box 47.525um 32.710um 47.805um 32.990um
paint via2
box 47.495um 32.490um 47.835um 33.210um
paint metal3
box 47.505um 32.690um 47.825um 33.010um
paint via3
box 47.495um 31.175um 47.835um 33.050um
paint metal4
box 47.505um 31.215um 47.825um 31.535um
paint via3

# xmb2_1
box 53.975um 35.415um 54.235um 35.735um
paint metal1
box 53.975um 35.445um 54.235um 35.705um
paint via1
box 53.965um 35.345um 54.245um 35.805um
paint metal2
box 53.965um 35.435um 54.245um 35.715um
paint via2
box 53.935um 35.215um 54.275um 35.935um
paint metal3
box 53.945um 35.415um 54.265um 35.735um
paint via3
box 53.935um 30.475um 54.275um 35.775um
paint metal4
box 53.945um 30.515um 54.265um 30.835um
paint via3
box 59.515um 35.415um 59.775um 35.735um
paint metal1
box 59.515um 35.445um 59.775um 35.705um
paint via1
box 59.505um 35.345um 59.785um 35.805um
paint metal2
box 59.505um 35.435um 59.785um 35.715um
paint via2
box 59.475um 35.215um 59.815um 35.935um
paint metal3
box 59.485um 35.415um 59.805um 35.735um
paint via3
box 59.475um 29.075um 59.815um 35.775um
paint metal4
box 59.485um 29.115um 59.805um 29.435um
paint via3
box 56.715um 34.750um 57.035um 35.010um
paint metal1
box 56.745um 34.750um 57.005um 35.010um
paint via1
box 56.735um 34.650um 57.015um 35.110um
paint metal2
box 56.735um 34.740um 57.015um 35.020um
paint via2
box 56.705um 34.520um 57.045um 35.240um
paint metal3
box 56.715um 34.720um 57.035um 35.040um
paint via3
box 56.705um 31.175um 57.045um 35.080um
paint metal4
box 56.715um 31.215um 57.035um 31.535um
paint via3

# xmb2_2
box 60.655um 35.415um 60.915um 35.735um
paint metal1
box 60.655um 35.445um 60.915um 35.705um
paint via1
box 60.645um 35.345um 60.925um 35.805um
paint metal2
box 60.645um 35.435um 60.925um 35.715um
paint via2
box 60.615um 35.215um 60.955um 35.935um
paint metal3
box 60.625um 35.415um 60.945um 35.735um
paint via3
box 60.615um 30.475um 60.955um 35.775um
paint metal4
box 60.625um 30.515um 60.945um 30.835um
paint via3
box 66.195um 35.415um 66.455um 35.735um
paint metal1
box 66.195um 35.445um 66.455um 35.705um
paint via1
box 66.185um 35.345um 66.465um 35.805um
paint metal2
box 66.185um 35.435um 66.465um 35.715um
paint via2
box 66.155um 35.215um 66.495um 35.935um
paint metal3
box 66.165um 35.415um 66.485um 35.735um
paint via3
box 66.155um 29.075um 66.495um 35.775um
paint metal4
box 66.165um 29.115um 66.485um 29.435um
paint via3
box 63.395um 34.750um 63.715um 35.010um
paint metal1
box 63.425um 34.750um 63.685um 35.010um
paint via1
box 63.415um 34.650um 63.695um 35.110um
paint metal2
box 63.415um 34.740um 63.695um 35.020um
paint via2
box 63.385um 34.520um 63.725um 35.240um
paint metal3
box 63.395um 34.720um 63.715um 35.040um
paint via3
box 63.385um 31.175um 63.725um 35.080um
paint metal4
box 63.395um 31.215um 63.715um 31.535um
paint via3

# xmb2_3
box 67.335um 35.415um 67.595um 35.735um
paint metal1
box 67.335um 35.445um 67.595um 35.705um
paint via1
box 67.325um 35.345um 67.605um 35.805um
paint metal2
box 67.325um 35.435um 67.605um 35.715um
paint via2
box 67.295um 35.215um 67.635um 35.935um
paint metal3
box 67.305um 35.415um 67.625um 35.735um
paint via3
box 67.295um 30.475um 67.635um 35.775um
paint metal4
box 67.305um 30.515um 67.625um 30.835um
paint via3
box 72.875um 35.415um 73.135um 35.735um
paint metal1
box 72.875um 35.445um 73.135um 35.705um
paint via1
box 72.865um 35.345um 73.145um 35.805um
paint metal2
box 72.865um 35.435um 73.145um 35.715um
paint via2
box 72.835um 35.215um 73.175um 35.935um
paint metal3
box 72.845um 35.415um 73.165um 35.735um
paint via3
box 72.835um 29.075um 73.175um 35.775um
paint metal4
box 72.845um 29.115um 73.165um 29.435um
paint via3
box 70.075um 34.750um 70.395um 35.010um
paint metal1
box 70.105um 34.750um 70.365um 35.010um
paint via1
box 70.095um 34.650um 70.375um 35.110um
paint metal2
box 70.095um 34.740um 70.375um 35.020um
paint via2
box 70.065um 34.520um 70.405um 35.240um
paint metal3
box 70.075um 34.720um 70.395um 35.040um
paint via3
box 70.065um 31.175um 70.405um 35.080um
paint metal4
box 70.075um 31.215um 70.395um 31.535um
paint via3

# xmb2_4
box 74.015um 35.415um 74.275um 35.735um
paint metal1
box 74.015um 35.445um 74.275um 35.705um
paint via1
box 74.005um 35.345um 74.285um 35.805um
paint metal2
box 74.005um 35.435um 74.285um 35.715um
paint via2
box 73.975um 35.215um 74.315um 35.935um
paint metal3
box 73.985um 35.415um 74.305um 35.735um
paint via3
box 73.975um 30.475um 74.315um 35.775um
paint metal4
box 73.985um 30.515um 74.305um 30.835um
paint via3
box 79.555um 35.415um 79.815um 35.735um
paint metal1
box 79.555um 35.445um 79.815um 35.705um
paint via1
box 79.545um 35.345um 79.825um 35.805um
paint metal2
box 79.545um 35.435um 79.825um 35.715um
paint via2
box 79.515um 35.215um 79.855um 35.935um
paint metal3
box 79.525um 35.415um 79.845um 35.735um
paint via3
box 79.515um 29.075um 79.855um 35.775um
paint metal4
box 79.525um 29.115um 79.845um 29.435um
paint via3
box 76.755um 34.750um 77.075um 35.010um
paint metal1
box 76.785um 34.750um 77.045um 35.010um
paint via1
box 76.775um 34.650um 77.055um 35.110um
paint metal2
box 76.775um 34.740um 77.055um 35.020um
paint via2
box 76.745um 34.520um 77.085um 35.240um
paint metal3
box 76.755um 34.720um 77.075um 35.040um
paint via3
box 76.745um 31.175um 77.085um 35.080um
paint metal4
box 76.755um 31.215um 77.075um 31.535um
paint via3

# xmb2_5
box 80.695um 35.415um 80.955um 35.735um
paint metal1
box 80.695um 35.445um 80.955um 35.705um
paint via1
box 80.685um 35.345um 80.965um 35.805um
paint metal2
box 80.685um 35.435um 80.965um 35.715um
paint via2
box 80.655um 35.215um 80.995um 35.935um
paint metal3
box 80.665um 35.415um 80.985um 35.735um
paint via3
box 80.655um 30.475um 80.995um 35.775um
paint metal4
box 80.665um 30.515um 80.985um 30.835um
paint via3
box 86.235um 35.415um 86.495um 35.735um
paint metal1
box 86.235um 35.445um 86.495um 35.705um
paint via1
box 86.225um 35.345um 86.505um 35.805um
paint metal2
box 86.225um 35.435um 86.505um 35.715um
paint via2
box 86.195um 35.215um 86.535um 35.935um
paint metal3
box 86.205um 35.415um 86.525um 35.735um
paint via3
box 86.195um 29.075um 86.535um 35.775um
paint metal4
box 86.205um 29.115um 86.525um 29.435um
paint via3
box 83.435um 34.750um 83.755um 35.010um
paint metal1
box 83.465um 34.750um 83.725um 35.010um
paint via1
box 83.455um 34.650um 83.735um 35.110um
paint metal2
box 83.455um 34.740um 83.735um 35.020um
paint via2
box 83.425um 34.520um 83.765um 35.240um
paint metal3
box 83.435um 34.720um 83.755um 35.040um
paint via3
box 83.425um 31.175um 83.765um 35.080um
paint metal4
box 83.435um 31.215um 83.755um 31.535um
paint via3

# xm7
box 0.705um 51.995um 0.965um 52.315um
paint metal1
box 0.705um 52.025um 0.965um 52.285um
paint via1
box 0.695um 51.955um 0.975um 65.795um
paint metal2
box 0.695um 65.455um 0.975um 65.735um
paint via2
box 2.125um 51.995um 2.385um 52.315um
paint metal1
box 2.125um 52.025um 2.385um 52.285um
paint via1
box 2.115um 51.955um 2.395um 60.895um
paint metal2
box 2.115um 60.555um 2.395um 60.835um
paint via2
box 1.385um 52.720um 1.705um 52.980um
paint metal1
box 1.415um 52.720um 1.675um 52.980um
paint via1
box 1.405um 52.650um 1.685um 58.795um
paint metal2
box 1.405um 58.455um 1.685um 58.735um
paint via2

# xm8
box 3.265um 51.995um 3.525um 52.315um
paint metal1
box 3.265um 52.025um 3.525um 52.285um
paint via1
box 3.255um 51.955um 3.535um 65.095um
paint metal2
box 3.255um 64.755um 3.535um 65.035um
paint via2
box 4.685um 51.995um 4.945um 52.315um
paint metal1
box 4.685um 52.025um 4.945um 52.285um
paint via1
box 4.675um 51.955um 4.955um 60.195um
paint metal2
box 4.675um 59.855um 4.955um 60.135um
paint via2
box 3.945um 52.720um 4.265um 52.980um
paint metal1
box 3.975um 52.720um 4.235um 52.980um
paint via1
box 3.965um 52.650um 4.245um 58.795um
paint metal2
box 3.965um 58.455um 4.245um 58.735um
paint via2

# xna
box 8.355um 51.835um 8.615um 52.155um
paint metal1
box 8.355um 51.865um 8.615um 52.125um
paint via1
box 8.345um 51.795um 8.625um 63.695um
paint metal2
box 8.345um 63.355um 8.625um 63.635um
paint via2
box 9.775um 51.835um 10.035um 52.155um
paint metal1
box 9.775um 51.865um 10.035um 52.125um
paint via1
box 9.765um 51.795um 10.045um 59.495um
paint metal2
box 9.765um 59.155um 10.045um 59.435um
paint via2
box 9.035um 52.560um 9.355um 52.820um
paint metal1
box 9.065um 52.560um 9.325um 52.820um
paint via1
box 9.055um 52.490um 9.335um 58.795um
paint metal2
box 9.055um 58.455um 9.335um 58.735um
paint via2

# xnb
box 10.915um 51.835um 11.175um 52.155um
paint metal1
box 10.915um 51.865um 11.175um 52.125um
paint via1
box 10.905um 51.795um 11.185um 58.095um
paint metal2
box 10.905um 57.755um 11.185um 58.035um
paint via2
box 12.335um 51.835um 12.595um 52.155um
paint metal1
box 12.335um 51.865um 12.595um 52.125um
paint via1
box 12.325um 51.795um 12.605um 62.995um
paint metal2
box 12.325um 62.655um 12.605um 62.935um
paint via2
box 11.595um 52.560um 11.915um 52.820um
paint metal1
box 11.625um 52.560um 11.885um 52.820um
paint via1
box 11.615um 52.490um 11.895um 58.795um
paint metal2
box 11.615um 58.455um 11.895um 58.735um
paint via2

# xta1
box 16.005um 54.865um 16.265um 55.185um
paint metal1
box 16.005um 54.895um 16.265um 55.155um
paint via1
box 15.995um 54.825um 16.275um 61.595um
paint metal2
box 15.995um 61.255um 16.275um 61.535um
paint via2
box 21.545um 51.125um 21.805um 51.445um
paint metal1
box 21.545um 51.155um 21.805um 51.415um
paint via1
box 21.535um 50.340um 21.815um 51.485um
paint metal2
box 18.745um 55.590um 19.065um 55.850um
paint metal1
box 18.775um 55.590um 19.035um 55.850um
paint via1
box 18.765um 55.520um 19.045um 57.395um
paint metal2
box 18.765um 57.055um 19.045um 57.335um
paint via2

# xtb2
box 22.685um 54.865um 22.945um 55.185um
paint metal1
box 22.685um 54.895um 22.945um 55.155um
paint via1
box 22.675um 54.825um 22.955um 61.595um
paint metal2
box 22.675um 61.255um 22.955um 61.535um
paint via2
box 28.225um 51.125um 28.485um 51.445um
paint metal1
box 28.225um 51.155um 28.485um 51.415um
paint via1
box 28.215um 50.340um 28.495um 51.485um
paint metal2
box 25.425um 55.590um 25.745um 55.850um
paint metal1
box 25.455um 55.590um 25.715um 55.850um
paint via1
box 25.445um 55.520um 25.725um 57.395um
paint metal2
box 25.445um 57.055um 25.725um 57.335um
paint via2

# xta2
box 29.365um 54.865um 29.625um 55.185um
paint metal1
box 29.365um 54.895um 29.625um 55.155um
paint via1
box 29.355um 54.825um 29.635um 62.295um
paint metal2
box 29.355um 61.955um 29.635um 62.235um
paint via2
box 34.905um 51.125um 35.165um 51.445um
paint metal1
box 34.905um 51.155um 35.165um 51.415um
paint via1
box 34.895um 50.340um 35.175um 51.485um
paint metal2
box 32.105um 55.590um 32.425um 55.850um
paint metal1
box 32.135um 55.590um 32.395um 55.850um
paint via1
box 32.125um 55.520um 32.405um 57.395um
paint metal2
box 32.125um 57.055um 32.405um 57.335um
paint via2

# xtb1
box 36.045um 54.865um 36.305um 55.185um
paint metal1
box 36.045um 54.895um 36.305um 55.155um
paint via1
box 36.035um 54.825um 36.315um 60.895um
paint metal2
box 36.035um 60.555um 36.315um 60.835um
paint via2
box 41.585um 51.125um 41.845um 51.445um
paint metal1
box 41.585um 51.155um 41.845um 51.415um
paint via1
box 41.575um 50.340um 41.855um 51.485um
paint metal2
box 38.785um 55.590um 39.105um 55.850um
paint metal1
box 38.815um 55.590um 39.075um 55.850um
paint via1
box 38.805um 55.520um 39.085um 57.395um
paint metal2
box 38.805um 57.055um 39.085um 57.335um
paint via2

# xmb1_1
box 45.255um 54.365um 45.515um 54.685um
paint metal1
box 45.255um 54.395um 45.515um 54.655um
paint via1
box 45.245um 54.325um 45.525um 57.395um
paint metal2
box 45.245um 57.055um 45.525um 57.335um
paint via2
box 50.795um 51.125um 51.055um 51.445um
paint metal1
box 50.795um 51.155um 51.055um 51.415um
paint via1
box 50.785um 50.340um 51.065um 51.485um
paint metal2
box 47.995um 55.090um 48.315um 55.350um
paint metal1
box 48.025um 55.090um 48.285um 55.350um
paint via1
box 48.015um 55.020um 48.295um 57.395um
paint metal2
box 48.015um 57.055um 48.295um 57.335um
paint via2

# xmb1_2
box 51.935um 54.365um 52.195um 54.685um
paint metal1
box 51.935um 54.395um 52.195um 54.655um
paint via1
box 51.925um 54.325um 52.205um 57.395um
paint metal2
box 51.925um 57.055um 52.205um 57.335um
paint via2
box 57.475um 51.125um 57.735um 51.445um
paint metal1
box 57.475um 51.155um 57.735um 51.415um
paint via1
box 57.465um 50.340um 57.745um 51.485um
paint metal2
box 54.675um 55.090um 54.995um 55.350um
paint metal1
box 54.705um 55.090um 54.965um 55.350um
paint via1
box 54.695um 55.020um 54.975um 57.395um
paint metal2
box 54.695um 57.055um 54.975um 57.335um
paint via2

# xmnp
box 59.745um 52.765um 60.005um 53.085um
paint metal1
box 59.745um 52.795um 60.005um 53.055um
paint via1
box 59.735um 52.725um 60.015um 63.695um
paint metal2
box 59.735um 63.355um 60.015um 63.635um
paint via2
box 65.285um 51.125um 65.545um 51.445um
paint metal1
box 65.285um 51.155um 65.545um 51.415um
paint via1
box 65.275um 50.340um 65.555um 51.485um
paint metal2
box 62.485um 53.490um 62.805um 53.750um
paint metal1
box 62.515um 53.490um 62.775um 53.750um
paint via1
box 62.505um 53.420um 62.785um 57.395um
paint metal2
box 62.505um 57.055um 62.785um 57.335um
paint via2

# xms1
box 67.555um 50.915um 67.815um 51.235um
paint metal1
box 67.555um 50.945um 67.815um 51.205um
paint via1
box 67.545um 50.875um 67.825um 65.095um
paint metal2
box 67.545um 64.755um 67.825um 65.035um
paint via2
box 68.845um 50.915um 69.105um 51.235um
paint metal1
box 68.845um 50.945um 69.105um 51.205um
paint via1
box 68.835um 50.340um 69.115um 51.275um
paint metal2
box 68.170um 51.430um 68.490um 51.690um
paint metal1
box 68.200um 51.430um 68.460um 51.690um
paint via1
box 68.190um 51.360um 68.470um 58.095um
paint metal2
box 68.190um 57.755um 68.470um 58.035um
paint via2

# xms3
box 71.115um 52.285um 71.375um 52.605um
paint metal1
box 71.115um 52.315um 71.375um 52.575um
paint via1
box 71.105um 52.245um 71.385um 58.095um
paint metal2
box 71.105um 57.755um 71.385um 58.035um
paint via2
box 72.405um 51.125um 72.665um 51.445um
paint metal1
box 72.405um 51.155um 72.665um 51.415um
paint via1
box 72.395um 50.340um 72.675um 51.485um
paint metal2
box 71.730um 53.010um 72.050um 53.270um
paint metal1
box 71.760um 53.010um 72.020um 53.270um
paint via1
box 71.750um 52.940um 72.030um 57.395um
paint metal2
box 71.750um 57.055um 72.030um 57.335um
paint via2

# xmnc
box 76.075um 50.985um 76.335um 51.305um
paint metal1
box 76.075um 51.015um 76.335um 51.275um
paint via1
box 76.065um 50.945um 76.345um 58.795um
paint metal2
box 76.065um 58.455um 76.345um 58.735um
paint via2
box 92.365um 50.985um 92.625um 51.305um
paint metal1
box 92.365um 51.015um 92.625um 51.275um
paint via1
box 92.355um 50.340um 92.635um 51.345um
paint metal2
box 84.190um 51.570um 84.510um 51.830um
paint metal1
box 84.220um 51.570um 84.480um 51.830um
paint via1
box 84.210um 51.500um 84.490um 58.795um
paint metal2
box 84.210um 58.455um 84.490um 58.735um
paint via2

# xmp1_1
box 0.705um 71.855um 0.965um 72.175um
paint metal1
box 0.705um 71.885um 0.965um 72.145um
paint via1
box 0.695um 71.785um 0.975um 72.245um
paint metal2
box 0.695um 71.875um 0.975um 72.155um
paint via2
box 0.665um 71.655um 1.005um 72.375um
paint metal3
box 0.675um 71.855um 0.995um 72.175um
paint via3
box 0.665um 56.995um 1.005um 72.215um
paint metal4
box 0.675um 57.035um 0.995um 57.355um
paint via3
box 9.035um 77.455um 9.295um 77.775um
paint metal1
box 9.035um 77.485um 9.295um 77.745um
paint via1
box 9.025um 77.415um 9.305um 78.560um
paint metal2
box 4.840um 71.145um 5.160um 71.405um
paint metal1
box 4.870um 71.145um 5.130um 71.405um
paint via1
box 4.860um 71.045um 5.140um 71.505um
paint metal2
box 4.860um 71.135um 5.140um 71.415um
paint via2
box 4.830um 70.915um 5.170um 71.635um
paint metal3
box 4.840um 71.115um 5.160um 71.435um
paint via3
box 4.830um 64.695um 5.170um 71.475um
paint metal4
box 4.840um 64.735um 5.160um 65.055um
paint via3

# xmp2_1
box 10.175um 71.855um 10.435um 72.175um
paint metal1
box 10.175um 71.885um 10.435um 72.145um
paint via1
box 10.165um 71.785um 10.445um 72.245um
paint metal2
box 10.165um 71.875um 10.445um 72.155um
paint via2
box 10.135um 71.655um 10.475um 72.375um
paint metal3
box 10.145um 71.855um 10.465um 72.175um
paint via3
box 10.135um 64.695um 10.475um 72.215um
paint metal4
box 10.145um 64.735um 10.465um 65.055um
paint via3
box 18.505um 77.455um 18.765um 77.775um
paint metal1
box 18.505um 77.485um 18.765um 77.745um
paint via1
box 18.495um 77.415um 18.775um 78.560um
paint metal2
box 14.310um 71.145um 14.630um 71.405um
paint metal1
box 14.340um 71.145um 14.600um 71.405um
paint via1
box 14.330um 71.045um 14.610um 71.505um
paint metal2
box 14.330um 71.135um 14.610um 71.415um
paint via2
box 14.300um 70.915um 14.640um 71.635um
paint metal3
box 14.310um 71.115um 14.630um 71.435um
paint via3
box 14.300um 64.695um 14.640um 71.475um
paint metal4
box 14.310um 64.735um 14.630um 65.055um
paint via3

# xmp2_2
box 19.645um 71.855um 19.905um 72.175um
paint metal1
box 19.645um 71.885um 19.905um 72.145um
paint via1
box 19.635um 71.785um 19.915um 72.245um
paint metal2
box 19.635um 71.875um 19.915um 72.155um
paint via2
box 19.605um 71.655um 19.945um 72.375um
paint metal3
box 19.615um 71.855um 19.935um 72.175um
paint via3
box 19.605um 64.695um 19.945um 72.215um
paint metal4
box 19.615um 64.735um 19.935um 65.055um
paint via3
box 27.975um 77.455um 28.235um 77.775um
paint metal1
box 27.975um 77.485um 28.235um 77.745um
paint via1
box 27.965um 77.415um 28.245um 78.560um
paint metal2
box 23.780um 71.145um 24.100um 71.405um
paint metal1
box 23.810um 71.145um 24.070um 71.405um
paint via1
box 23.800um 71.045um 24.080um 71.505um
paint metal2
box 23.800um 71.135um 24.080um 71.415um
paint via2
box 23.770um 70.915um 24.110um 71.635um
paint metal3
box 23.780um 71.115um 24.100um 71.435um
paint via3
box 23.770um 64.695um 24.110um 71.475um
paint metal4
box 23.780um 64.735um 24.100um 65.055um
paint via3

# xmp1_2
box 29.115um 71.855um 29.375um 72.175um
paint metal1
box 29.115um 71.885um 29.375um 72.145um
paint via1
box 29.105um 71.785um 29.385um 72.245um
paint metal2
box 29.105um 71.875um 29.385um 72.155um
paint via2
box 29.075um 71.655um 29.415um 72.375um
paint metal3
box 29.085um 71.855um 29.405um 72.175um
paint via3
box 29.075um 56.995um 29.415um 72.215um
paint metal4
box 29.085um 57.035um 29.405um 57.355um
paint via3
box 37.445um 77.455um 37.705um 77.775um
paint metal1
box 37.445um 77.485um 37.705um 77.745um
paint via1
box 37.435um 77.415um 37.715um 78.560um
paint metal2
box 33.250um 71.145um 33.570um 71.405um
paint metal1
box 33.280um 71.145um 33.540um 71.405um
paint via1
box 33.270um 71.045um 33.550um 71.505um
paint metal2
box 33.270um 71.135um 33.550um 71.415um
paint via2
box 33.240um 70.915um 33.580um 71.635um
paint metal3
box 33.250um 71.115um 33.570um 71.435um
paint via3
box 33.240um 64.695um 33.580um 71.475um
paint metal4
box 33.250um 64.735um 33.570um 65.055um
paint via3

# xms2
box 41.115um 77.665um 41.375um 77.985um
paint metal1
box 41.115um 77.695um 41.375um 77.955um
paint via1
box 41.105um 77.595um 41.385um 78.055um
paint metal2
box 41.105um 77.685um 41.385um 77.965um
paint via2
box 41.075um 77.465um 41.415um 78.185um
paint metal3
box 41.085um 77.665um 41.405um 77.985um
paint via3
box 41.075um 57.695um 41.415um 78.025um
paint metal4
box 41.085um 57.735um 41.405um 58.055um
paint via3
box 61.405um 77.665um 61.665um 77.985um
paint metal1
box 61.405um 77.695um 61.665um 77.955um
paint via1
box 61.395um 77.625um 61.675um 78.560um
paint metal2
box 51.230um 77.165um 51.550um 77.425um
paint metal1
box 51.260um 77.165um 51.520um 77.425um
paint via1
box 51.250um 77.065um 51.530um 77.525um
paint metal2
box 51.250um 77.155um 51.530um 77.435um
paint via2
box 51.220um 76.935um 51.560um 77.655um
paint metal3
box 51.230um 77.135um 51.550um 77.455um
paint via3
box 51.220um 63.995um 51.560um 77.495um
paint metal4
box 51.230um 64.035um 51.550um 64.355um
paint via3

# xla_1
box 65.075um 67.655um 65.335um 67.975um
paint metal1
box 65.075um 67.685um 65.335um 67.945um
paint via1
box 65.065um 67.585um 65.345um 68.045um
paint metal2
box 65.065um 67.675um 65.345um 67.955um
paint via2
box 65.035um 67.455um 65.375um 68.175um
paint metal3
box 65.045um 67.655um 65.365um 67.975um
paint via3
box 65.035um 65.395um 65.375um 68.015um
paint metal4
box 65.045um 65.435um 65.365um 65.755um
paint via3
box 73.405um 77.455um 73.665um 77.775um
paint metal1
box 73.405um 77.485um 73.665um 77.745um
paint via1
box 73.395um 77.415um 73.675um 78.560um
paint metal2
box 69.210um 66.945um 69.530um 67.205um
paint metal1
box 69.240um 66.945um 69.500um 67.205um
paint via1
box 69.230um 66.845um 69.510um 67.305um
paint metal2
box 69.230um 66.935um 69.510um 67.215um
paint via2
box 69.200um 66.715um 69.540um 67.435um
paint metal3
box 69.210um 66.915um 69.530um 67.235um
paint via3
box 69.200um 64.695um 69.540um 67.275um
paint metal4
box 69.210um 64.735um 69.530um 65.055um
paint via3

# xlb_1
box 74.545um 67.655um 74.805um 67.975um
paint metal1
box 74.545um 67.685um 74.805um 67.945um
paint via1
box 74.535um 67.585um 74.815um 68.045um
paint metal2
box 74.535um 67.675um 74.815um 67.955um
paint via2
box 74.505um 67.455um 74.845um 68.175um
paint metal3
box 74.515um 67.655um 74.835um 67.975um
paint via3
box 74.505um 63.995um 74.845um 68.015um
paint metal4
box 74.515um 64.035um 74.835um 64.355um
paint via3
box 82.875um 77.455um 83.135um 77.775um
paint metal1
box 82.875um 77.485um 83.135um 77.745um
paint via1
box 82.865um 77.415um 83.145um 78.560um
paint metal2
box 78.680um 66.945um 79.000um 67.205um
paint metal1
box 78.710um 66.945um 78.970um 67.205um
paint via1
box 78.700um 66.845um 78.980um 67.305um
paint metal2
box 78.700um 66.935um 78.980um 67.215um
paint via2
box 78.670um 66.715um 79.010um 67.435um
paint metal3
box 78.680um 66.915um 79.000um 67.235um
paint via3
box 78.670um 64.695um 79.010um 67.275um
paint metal4
box 78.680um 64.735um 79.000um 65.055um
paint via3

# xlb_2
box 84.015um 67.655um 84.275um 67.975um
paint metal1
box 84.015um 67.685um 84.275um 67.945um
paint via1
box 84.005um 67.585um 84.285um 68.045um
paint metal2
box 84.005um 67.675um 84.285um 67.955um
paint via2
box 83.975um 67.455um 84.315um 68.175um
paint metal3
box 83.985um 67.655um 84.305um 67.975um
paint via3
box 83.975um 63.995um 84.315um 68.015um
paint metal4
box 83.985um 64.035um 84.305um 64.355um
paint via3
box 92.345um 77.455um 92.605um 77.775um
paint metal1
box 92.345um 77.485um 92.605um 77.745um
paint via1
box 92.335um 77.415um 92.615um 78.560um
paint metal2
box 88.150um 66.945um 88.470um 67.205um
paint metal1
box 88.180um 66.945um 88.440um 67.205um
paint via1
box 88.170um 66.845um 88.450um 67.305um
paint metal2
box 88.170um 66.935um 88.450um 67.215um
paint via2
box 88.140um 66.715um 88.480um 67.435um
paint metal3
box 88.150um 66.915um 88.470um 67.235um
paint via3
box 88.140um 64.695um 88.480um 67.275um
paint metal4
box 88.150um 64.735um 88.470um 65.055um
paint via3

# xla_2
box 93.485um 67.655um 93.745um 67.975um
paint metal1
box 93.485um 67.685um 93.745um 67.945um
paint via1
box 93.475um 67.585um 93.755um 68.045um
paint metal2
box 93.475um 67.675um 93.755um 67.955um
paint via2
box 93.445um 67.455um 93.785um 68.175um
paint metal3
box 93.455um 67.655um 93.775um 67.975um
paint via3
box 93.445um 65.395um 93.785um 68.015um
paint metal4
box 93.455um 65.435um 93.775um 65.755um
paint via3
box 101.815um 77.455um 102.075um 77.775um
paint metal1
box 101.815um 77.485um 102.075um 77.745um
paint via1
box 101.805um 77.415um 102.085um 78.560um
paint metal2
box 97.620um 66.945um 97.940um 67.205um
paint metal1
box 97.650um 66.945um 97.910um 67.205um
paint via1
box 97.640um 66.845um 97.920um 67.305um
paint metal2
box 97.640um 66.935um 97.920um 67.215um
paint via2
box 97.610um 66.715um 97.950um 67.435um
paint metal3
box 97.620um 66.915um 97.940um 67.235um
paint via3
box 97.610um 64.695um 97.950um 67.275um
paint metal4
box 97.620um 64.735um 97.940um 65.055um
paint via3

# xm3_1
box 0.705um 104.315um 0.965um 104.635um
paint metal1
box 0.705um 104.345um 0.965um 104.605um
paint via1
box 0.695um 104.275um 0.975um 107.595um
paint metal2
box 0.695um 107.255um 0.975um 107.535um
paint via2
box 9.035um 80.945um 9.295um 81.265um
paint metal1
box 9.035um 80.975um 9.295um 81.235um
paint via1
box 9.025um 80.160um 9.305um 81.305um
paint metal2
box 4.840um 105.085um 5.160um 105.345um
paint metal1
box 4.870um 105.085um 5.130um 105.345um
paint via1
box 4.860um 105.015um 5.140um 106.895um
paint metal2
box 4.860um 106.555um 5.140um 106.835um
paint via2

# xm4_1
box 10.175um 104.315um 10.435um 104.635um
paint metal1
box 10.175um 104.345um 10.435um 104.605um
paint via1
box 10.165um 104.275um 10.445um 108.295um
paint metal2
box 10.165um 107.955um 10.445um 108.235um
paint via2
box 18.505um 80.945um 18.765um 81.265um
paint metal1
box 18.505um 80.975um 18.765um 81.235um
paint via1
box 18.495um 80.160um 18.775um 81.305um
paint metal2
box 14.310um 105.085um 14.630um 105.345um
paint metal1
box 14.340um 105.085um 14.600um 105.345um
paint via1
box 14.330um 105.015um 14.610um 106.895um
paint metal2
box 14.330um 106.555um 14.610um 106.835um
paint via2

# xm4_2
box 19.645um 104.315um 19.905um 104.635um
paint metal1
box 19.645um 104.345um 19.905um 104.605um
paint via1
box 19.635um 104.275um 19.915um 108.295um
paint metal2
box 19.635um 107.955um 19.915um 108.235um
paint via2
box 27.975um 80.945um 28.235um 81.265um
paint metal1
box 27.975um 80.975um 28.235um 81.235um
paint via1
box 27.965um 80.160um 28.245um 81.305um
paint metal2
box 23.780um 105.085um 24.100um 105.345um
paint metal1
box 23.810um 105.085um 24.070um 105.345um
paint via1
box 23.800um 105.015um 24.080um 106.895um
paint metal2
box 23.800um 106.555um 24.080um 106.835um
paint via2

# xm3_2
box 29.115um 104.315um 29.375um 104.635um
paint metal1
box 29.115um 104.345um 29.375um 104.605um
paint via1
box 29.105um 104.275um 29.385um 107.595um
paint metal2
box 29.105um 107.255um 29.385um 107.535um
paint via2
box 37.445um 80.945um 37.705um 81.265um
paint metal1
box 37.445um 80.975um 37.705um 81.235um
paint via1
box 37.435um 80.160um 37.715um 81.305um
paint metal2
box 33.250um 105.085um 33.570um 105.345um
paint metal1
box 33.280um 105.085um 33.540um 105.345um
paint via1
box 33.270um 105.015um 33.550um 106.895um
paint metal2
box 33.270um 106.555um 33.550um 106.835um
paint via2

# xm3_3
box 38.585um 104.315um 38.845um 104.635um
paint metal1
box 38.585um 104.345um 38.845um 104.605um
paint via1
box 38.575um 104.275um 38.855um 107.595um
paint metal2
box 38.575um 107.255um 38.855um 107.535um
paint via2
box 46.915um 80.945um 47.175um 81.265um
paint metal1
box 46.915um 80.975um 47.175um 81.235um
paint via1
box 46.905um 80.160um 47.185um 81.305um
paint metal2
box 42.720um 105.085um 43.040um 105.345um
paint metal1
box 42.750um 105.085um 43.010um 105.345um
paint via1
box 42.740um 105.015um 43.020um 106.895um
paint metal2
box 42.740um 106.555um 43.020um 106.835um
paint via2

# xm4_3
box 48.055um 104.315um 48.315um 104.635um
paint metal1
box 48.055um 104.345um 48.315um 104.605um
paint via1
box 48.045um 104.275um 48.325um 108.295um
paint metal2
box 48.045um 107.955um 48.325um 108.235um
paint via2
box 56.385um 80.945um 56.645um 81.265um
paint metal1
box 56.385um 80.975um 56.645um 81.235um
paint via1
box 56.375um 80.160um 56.655um 81.305um
paint metal2
box 52.190um 105.085um 52.510um 105.345um
paint metal1
box 52.220um 105.085um 52.480um 105.345um
paint via1
box 52.210um 105.015um 52.490um 106.895um
paint metal2
box 52.210um 106.555um 52.490um 106.835um
paint via2

# xm5_1
box 0.705um 120.180um 0.965um 120.500um
paint metal1
box 0.705um 120.210um 0.965um 120.470um
paint via1
box 0.695um 120.110um 0.975um 120.570um
paint metal2
box 0.695um 120.200um 0.975um 120.480um
paint via2
box 0.665um 119.980um 1.005um 120.700um
paint metal3
box 0.675um 120.180um 0.995um 120.500um
paint via3
box 0.665um 112.795um 1.005um 120.540um
paint metal4
box 0.675um 112.835um 0.995um 113.155um
paint via3
box 2.495um 120.180um 2.755um 120.500um
paint metal1
box 2.495um 120.210um 2.755um 120.470um
paint via1
box 2.485um 120.110um 2.765um 120.570um
paint metal2
box 2.485um 120.200um 2.765um 120.480um
paint via2
box 2.455um 119.980um 2.795um 120.700um
paint metal3
box 2.465um 120.180um 2.785um 120.500um
paint via3
box 2.455um 107.195um 2.795um 120.540um
paint metal4
box 2.465um 107.235um 2.785um 107.555um
paint via3
box 1.570um 119.470um 1.890um 119.730um
paint metal1
box 1.600um 119.470um 1.860um 119.730um
paint via1
box 1.590um 119.370um 1.870um 119.830um
paint metal2
box 1.590um 119.460um 1.870um 119.740um
paint via2
box 1.560um 119.240um 1.900um 119.960um
paint metal3
box 1.570um 119.440um 1.890um 119.760um
paint via3
box 1.560um 111.395um 1.900um 119.800um
paint metal4
box 1.570um 111.435um 1.890um 111.755um
paint via3

# xm6_1
box 3.635um 120.180um 3.895um 120.500um
paint metal1
box 3.635um 120.210um 3.895um 120.470um
paint via1
box 3.625um 120.110um 3.905um 120.570um
paint metal2
box 3.625um 120.200um 3.905um 120.480um
paint via2
box 3.595um 119.980um 3.935um 120.700um
paint metal3
box 3.605um 120.180um 3.925um 120.500um
paint via3
box 3.595um 112.095um 3.935um 120.540um
paint metal4
box 3.605um 112.135um 3.925um 112.455um
paint via3
box 5.425um 120.180um 5.685um 120.500um
paint metal1
box 5.425um 120.210um 5.685um 120.470um
paint via1
box 5.415um 120.110um 5.695um 120.570um
paint metal2
box 5.415um 120.200um 5.695um 120.480um
paint via2
box 5.385um 119.980um 5.725um 120.700um
paint metal3
box 5.395um 120.180um 5.715um 120.500um
paint via3
box 5.385um 107.895um 5.725um 120.540um
paint metal4
box 5.395um 107.935um 5.715um 108.255um
paint via3
box 4.500um 119.470um 4.820um 119.730um
paint metal1
box 4.530um 119.470um 4.790um 119.730um
paint via1
box 4.520um 119.370um 4.800um 119.830um
paint metal2
box 4.520um 119.460um 4.800um 119.740um
paint via2
box 4.490um 119.240um 4.830um 119.960um
paint metal3
box 4.500um 119.440um 4.820um 119.760um
paint via3
box 4.490um 111.395um 4.830um 119.800um
paint metal4
box 4.500um 111.435um 4.820um 111.755um
paint via3

# xm6_2
box 6.565um 120.180um 6.825um 120.500um
paint metal1
box 6.565um 120.210um 6.825um 120.470um
paint via1
box 6.555um 120.110um 6.835um 120.570um
paint metal2
box 6.555um 120.200um 6.835um 120.480um
paint via2
box 6.525um 119.980um 6.865um 120.700um
paint metal3
box 6.535um 120.180um 6.855um 120.500um
paint via3
box 6.525um 112.095um 6.865um 120.540um
paint metal4
box 6.535um 112.135um 6.855um 112.455um
paint via3
box 8.355um 120.180um 8.615um 120.500um
paint metal1
box 8.355um 120.210um 8.615um 120.470um
paint via1
box 8.345um 120.110um 8.625um 120.570um
paint metal2
box 8.345um 120.200um 8.625um 120.480um
paint via2
box 8.315um 119.980um 8.655um 120.700um
paint metal3
box 8.325um 120.180um 8.645um 120.500um
paint via3
box 8.315um 107.895um 8.655um 120.540um
paint metal4
box 8.325um 107.935um 8.645um 108.255um
paint via3
box 7.430um 119.470um 7.750um 119.730um
paint metal1
box 7.460um 119.470um 7.720um 119.730um
paint via1
box 7.450um 119.370um 7.730um 119.830um
paint metal2
box 7.450um 119.460um 7.730um 119.740um
paint via2
box 7.420um 119.240um 7.760um 119.960um
paint metal3
box 7.430um 119.440um 7.750um 119.760um
paint via3
box 7.420um 111.395um 7.760um 119.800um
paint metal4
box 7.430um 111.435um 7.750um 111.755um
paint via3

# xm5_2
box 9.495um 120.180um 9.755um 120.500um
paint metal1
box 9.495um 120.210um 9.755um 120.470um
paint via1
box 9.485um 120.110um 9.765um 120.570um
paint metal2
box 9.485um 120.200um 9.765um 120.480um
paint via2
box 9.455um 119.980um 9.795um 120.700um
paint metal3
box 9.465um 120.180um 9.785um 120.500um
paint via3
box 9.455um 112.795um 9.795um 120.540um
paint metal4
box 9.465um 112.835um 9.785um 113.155um
paint via3
box 11.285um 120.180um 11.545um 120.500um
paint metal1
box 11.285um 120.210um 11.545um 120.470um
paint via1
box 11.275um 120.110um 11.555um 120.570um
paint metal2
box 11.275um 120.200um 11.555um 120.480um
paint via2
box 11.245um 119.980um 11.585um 120.700um
paint metal3
box 11.255um 120.180um 11.575um 120.500um
paint via3
box 11.245um 107.195um 11.585um 120.540um
paint metal4
box 11.255um 107.235um 11.575um 107.555um
paint via3
box 10.360um 119.470um 10.680um 119.730um
paint metal1
box 10.390um 119.470um 10.650um 119.730um
paint via1
box 10.380um 119.370um 10.660um 119.830um
paint metal2
box 10.380um 119.460um 10.660um 119.740um
paint via2
box 10.350um 119.240um 10.690um 119.960um
paint metal3
box 10.360um 119.440um 10.680um 119.760um
paint via3
box 10.350um 111.395um 10.690um 119.800um
paint metal4
box 10.360um 111.435um 10.680um 111.755um
paint via3

# xm5_3
box 12.425um 120.180um 12.685um 120.500um
paint metal1
box 12.425um 120.210um 12.685um 120.470um
paint via1
box 12.415um 120.110um 12.695um 120.570um
paint metal2
box 12.415um 120.200um 12.695um 120.480um
paint via2
box 12.385um 119.980um 12.725um 120.700um
paint metal3
box 12.395um 120.180um 12.715um 120.500um
paint via3
box 12.385um 112.795um 12.725um 120.540um
paint metal4
box 12.395um 112.835um 12.715um 113.155um
paint via3
box 14.215um 120.180um 14.475um 120.500um
paint metal1
box 14.215um 120.210um 14.475um 120.470um
paint via1
box 14.205um 120.110um 14.485um 120.570um
paint metal2
box 14.205um 120.200um 14.485um 120.480um
paint via2
box 14.175um 119.980um 14.515um 120.700um
paint metal3
box 14.185um 120.180um 14.505um 120.500um
paint via3
box 14.175um 107.195um 14.515um 120.540um
paint metal4
box 14.185um 107.235um 14.505um 107.555um
paint via3
box 13.290um 119.470um 13.610um 119.730um
paint metal1
box 13.320um 119.470um 13.580um 119.730um
paint via1
box 13.310um 119.370um 13.590um 119.830um
paint metal2
box 13.310um 119.460um 13.590um 119.740um
paint via2
box 13.280um 119.240um 13.620um 119.960um
paint metal3
box 13.290um 119.440um 13.610um 119.760um
paint via3
box 13.280um 111.395um 13.620um 119.800um
paint metal4
box 13.290um 111.435um 13.610um 111.755um
paint via3

# xm6_3
box 15.355um 120.180um 15.615um 120.500um
paint metal1
box 15.355um 120.210um 15.615um 120.470um
paint via1
box 15.345um 120.110um 15.625um 120.570um
paint metal2
box 15.345um 120.200um 15.625um 120.480um
paint via2
box 15.315um 119.980um 15.655um 120.700um
paint metal3
box 15.325um 120.180um 15.645um 120.500um
paint via3
box 15.315um 112.095um 15.655um 120.540um
paint metal4
box 15.325um 112.135um 15.645um 112.455um
paint via3
box 17.145um 120.180um 17.405um 120.500um
paint metal1
box 17.145um 120.210um 17.405um 120.470um
paint via1
box 17.135um 120.110um 17.415um 120.570um
paint metal2
box 17.135um 120.200um 17.415um 120.480um
paint via2
box 17.105um 119.980um 17.445um 120.700um
paint metal3
box 17.115um 120.180um 17.435um 120.500um
paint via3
box 17.105um 107.895um 17.445um 120.540um
paint metal4
box 17.115um 107.935um 17.435um 108.255um
paint via3
box 16.220um 119.470um 16.540um 119.730um
paint metal1
box 16.250um 119.470um 16.510um 119.730um
paint via1
box 16.240um 119.370um 16.520um 119.830um
paint metal2
box 16.240um 119.460um 16.520um 119.740um
paint via2
box 16.210um 119.240um 16.550um 119.960um
paint metal3
box 16.220um 119.440um 16.540um 119.760um
paint via3
box 16.210um 111.395um 16.550um 119.800um
paint metal4
box 16.220um 111.435um 16.540um 111.755um
paint via3

# xm6_4
box 18.285um 120.180um 18.545um 120.500um
paint metal1
box 18.285um 120.210um 18.545um 120.470um
paint via1
box 18.275um 120.110um 18.555um 120.570um
paint metal2
box 18.275um 120.200um 18.555um 120.480um
paint via2
box 18.245um 119.980um 18.585um 120.700um
paint metal3
box 18.255um 120.180um 18.575um 120.500um
paint via3
box 18.245um 112.095um 18.585um 120.540um
paint metal4
box 18.255um 112.135um 18.575um 112.455um
paint via3
box 20.075um 120.180um 20.335um 120.500um
paint metal1
box 20.075um 120.210um 20.335um 120.470um
paint via1
box 20.065um 120.110um 20.345um 120.570um
paint metal2
box 20.065um 120.200um 20.345um 120.480um
paint via2
box 20.035um 119.980um 20.375um 120.700um
paint metal3
box 20.045um 120.180um 20.365um 120.500um
paint via3
box 20.035um 107.895um 20.375um 120.540um
paint metal4
box 20.045um 107.935um 20.365um 108.255um
paint via3
box 19.150um 119.470um 19.470um 119.730um
paint metal1
box 19.180um 119.470um 19.440um 119.730um
paint via1
box 19.170um 119.370um 19.450um 119.830um
paint metal2
box 19.170um 119.460um 19.450um 119.740um
paint via2
box 19.140um 119.240um 19.480um 119.960um
paint metal3
box 19.150um 119.440um 19.470um 119.760um
paint via3
box 19.140um 111.395um 19.480um 119.800um
paint metal4
box 19.150um 111.435um 19.470um 111.755um
paint via3

# xm5_4
box 21.215um 120.180um 21.475um 120.500um
paint metal1
box 21.215um 120.210um 21.475um 120.470um
paint via1
box 21.205um 120.110um 21.485um 120.570um
paint metal2
box 21.205um 120.200um 21.485um 120.480um
paint via2
box 21.175um 119.980um 21.515um 120.700um
paint metal3
box 21.185um 120.180um 21.505um 120.500um
paint via3
box 21.175um 112.795um 21.515um 120.540um
paint metal4
box 21.185um 112.835um 21.505um 113.155um
paint via3
box 23.005um 120.180um 23.265um 120.500um
paint metal1
box 23.005um 120.210um 23.265um 120.470um
paint via1
box 22.995um 120.110um 23.275um 120.570um
paint metal2
box 22.995um 120.200um 23.275um 120.480um
paint via2
box 22.965um 119.980um 23.305um 120.700um
paint metal3
box 22.975um 120.180um 23.295um 120.500um
paint via3
box 22.965um 107.195um 23.305um 120.540um
paint metal4
box 22.975um 107.235um 23.295um 107.555um
paint via3
box 22.080um 119.470um 22.400um 119.730um
paint metal1
box 22.110um 119.470um 22.370um 119.730um
paint via1
box 22.100um 119.370um 22.380um 119.830um
paint metal2
box 22.100um 119.460um 22.380um 119.740um
paint via2
box 22.070um 119.240um 22.410um 119.960um
paint metal3
box 22.080um 119.440um 22.400um 119.760um
paint via3
box 22.070um 111.395um 22.410um 119.800um
paint metal4
box 22.080um 111.435um 22.400um 111.755um
paint via3

# xm5_5
box 24.145um 120.180um 24.405um 120.500um
paint metal1
box 24.145um 120.210um 24.405um 120.470um
paint via1
box 24.135um 120.110um 24.415um 120.570um
paint metal2
box 24.135um 120.200um 24.415um 120.480um
paint via2
box 24.105um 119.980um 24.445um 120.700um
paint metal3
box 24.115um 120.180um 24.435um 120.500um
paint via3
box 24.105um 112.795um 24.445um 120.540um
paint metal4
box 24.115um 112.835um 24.435um 113.155um
paint via3
box 25.935um 120.180um 26.195um 120.500um
paint metal1
box 25.935um 120.210um 26.195um 120.470um
paint via1
box 25.925um 120.110um 26.205um 120.570um
paint metal2
box 25.925um 120.200um 26.205um 120.480um
paint via2
box 25.895um 119.980um 26.235um 120.700um
paint metal3
box 25.905um 120.180um 26.225um 120.500um
paint via3
box 25.895um 107.195um 26.235um 120.540um
paint metal4
box 25.905um 107.235um 26.225um 107.555um
paint via3
box 25.010um 119.470um 25.330um 119.730um
paint metal1
box 25.040um 119.470um 25.300um 119.730um
paint via1
box 25.030um 119.370um 25.310um 119.830um
paint metal2
box 25.030um 119.460um 25.310um 119.740um
paint via2
box 25.000um 119.240um 25.340um 119.960um
paint metal3
box 25.010um 119.440um 25.330um 119.760um
paint via3
box 25.000um 111.395um 25.340um 119.800um
paint metal4
box 25.010um 111.435um 25.330um 111.755um
paint via3

# xm6_5
box 27.075um 120.180um 27.335um 120.500um
paint metal1
box 27.075um 120.210um 27.335um 120.470um
paint via1
box 27.065um 120.110um 27.345um 120.570um
paint metal2
box 27.065um 120.200um 27.345um 120.480um
paint via2
box 27.035um 119.980um 27.375um 120.700um
paint metal3
box 27.045um 120.180um 27.365um 120.500um
paint via3
box 27.035um 112.095um 27.375um 120.540um
paint metal4
box 27.045um 112.135um 27.365um 112.455um
paint via3
box 28.865um 120.180um 29.125um 120.500um
paint metal1
box 28.865um 120.210um 29.125um 120.470um
paint via1
box 28.855um 120.110um 29.135um 120.570um
paint metal2
box 28.855um 120.200um 29.135um 120.480um
paint via2
box 28.825um 119.980um 29.165um 120.700um
paint metal3
box 28.835um 120.180um 29.155um 120.500um
paint via3
box 28.825um 107.895um 29.165um 120.540um
paint metal4
box 28.835um 107.935um 29.155um 108.255um
paint via3
box 27.940um 119.470um 28.260um 119.730um
paint metal1
box 27.970um 119.470um 28.230um 119.730um
paint via1
box 27.960um 119.370um 28.240um 119.830um
paint metal2
box 27.960um 119.460um 28.240um 119.740um
paint via2
box 27.930um 119.240um 28.270um 119.960um
paint metal3
box 27.940um 119.440um 28.260um 119.760um
paint via3
box 27.930um 111.395um 28.270um 119.800um
paint metal4
box 27.940um 111.435um 28.260um 111.755um
paint via3

# xka_1
box 32.535um 123.200um 32.795um 123.520um
paint metal1
box 32.535um 123.230um 32.795um 123.490um
paint via1
box 32.475um 123.130um 32.805um 123.590um
paint metal2
box 32.475um 123.220um 32.755um 123.500um
paint via2
box 32.445um 123.000um 32.785um 123.720um
paint metal3
box 32.455um 123.200um 32.775um 123.520um
paint via3
box 32.445um 108.595um 32.785um 123.560um
paint metal4
box 32.455um 108.635um 32.775um 108.955um
paint via3
box 33.715um 123.200um 33.975um 123.520um
paint metal1
box 33.715um 123.230um 33.975um 123.490um
paint via1
box 33.705um 123.130um 34.035um 123.590um
paint metal2
box 33.755um 123.220um 34.035um 123.500um
paint via2
box 33.725um 123.000um 34.065um 123.720um
paint metal3
box 33.735um 123.200um 34.055um 123.520um
paint via3
box 33.725um 109.995um 34.065um 123.560um
paint metal4
box 33.735um 110.035um 34.055um 110.355um
paint via3
box 33.095um 117.960um 33.415um 118.220um
paint metal1
box 33.125um 117.960um 33.385um 118.220um
paint via1
box 33.115um 117.860um 33.395um 118.320um
paint metal2
box 33.115um 117.950um 33.395um 118.230um
paint via2
box 33.085um 117.730um 33.425um 118.450um
paint metal3
box 33.095um 117.930um 33.415um 118.250um
paint via3
box 33.085um 111.395um 33.425um 118.290um
paint metal4
box 33.095um 111.435um 33.415um 111.755um
paint via3

# xkb_1
box 34.855um 123.200um 35.115um 123.520um
paint metal1
box 34.855um 123.230um 35.115um 123.490um
paint via1
box 34.795um 123.130um 35.125um 123.590um
paint metal2
box 34.795um 123.220um 35.075um 123.500um
paint via2
box 34.765um 123.000um 35.105um 123.720um
paint metal3
box 34.775um 123.200um 35.095um 123.520um
paint via3
box 34.765um 110.695um 35.105um 123.560um
paint metal4
box 34.775um 110.735um 35.095um 111.055um
paint via3
box 36.035um 123.200um 36.295um 123.520um
paint metal1
box 36.035um 123.230um 36.295um 123.490um
paint via1
box 36.025um 123.130um 36.355um 123.590um
paint metal2
box 36.075um 123.220um 36.355um 123.500um
paint via2
box 36.045um 123.000um 36.385um 123.720um
paint metal3
box 36.055um 123.200um 36.375um 123.520um
paint via3
box 36.045um 109.295um 36.385um 123.560um
paint metal4
box 36.055um 109.335um 36.375um 109.655um
paint via3
box 35.415um 117.960um 35.735um 118.220um
paint metal1
box 35.445um 117.960um 35.705um 118.220um
paint via1
box 35.435um 117.860um 35.715um 118.320um
paint metal2
box 35.435um 117.950um 35.715um 118.230um
paint via2
box 35.405um 117.730um 35.745um 118.450um
paint metal3
box 35.415um 117.930um 35.735um 118.250um
paint via3
box 35.405um 111.395um 35.745um 118.290um
paint metal4
box 35.415um 111.435um 35.735um 111.755um
paint via3

# xkb_2
box 37.175um 123.200um 37.435um 123.520um
paint metal1
box 37.175um 123.230um 37.435um 123.490um
paint via1
box 37.115um 123.130um 37.445um 123.590um
paint metal2
box 37.115um 123.220um 37.395um 123.500um
paint via2
box 37.085um 123.000um 37.425um 123.720um
paint metal3
box 37.095um 123.200um 37.415um 123.520um
paint via3
box 37.085um 110.695um 37.425um 123.560um
paint metal4
box 37.095um 110.735um 37.415um 111.055um
paint via3
box 38.355um 123.200um 38.615um 123.520um
paint metal1
box 38.355um 123.230um 38.615um 123.490um
paint via1
box 38.345um 123.130um 38.675um 123.590um
paint metal2
box 38.395um 123.220um 38.675um 123.500um
paint via2
box 38.365um 123.000um 38.705um 123.720um
paint metal3
box 38.375um 123.200um 38.695um 123.520um
paint via3
box 38.365um 109.295um 38.705um 123.560um
paint metal4
box 38.375um 109.335um 38.695um 109.655um
paint via3
box 37.735um 117.960um 38.055um 118.220um
paint metal1
box 37.765um 117.960um 38.025um 118.220um
paint via1
box 37.755um 117.860um 38.035um 118.320um
paint metal2
box 37.755um 117.950um 38.035um 118.230um
paint via2
box 37.725um 117.730um 38.065um 118.450um
paint metal3
box 37.735um 117.930um 38.055um 118.250um
paint via3
box 37.725um 111.395um 38.065um 118.290um
paint metal4
box 37.735um 111.435um 38.055um 111.755um
paint via3

# xka_2
box 39.495um 123.200um 39.755um 123.520um
paint metal1
box 39.495um 123.230um 39.755um 123.490um
paint via1
box 39.435um 123.130um 39.765um 123.590um
paint metal2
box 39.435um 123.220um 39.715um 123.500um
paint via2
box 39.405um 123.000um 39.745um 123.720um
paint metal3
box 39.415um 123.200um 39.735um 123.520um
paint via3
box 39.405um 108.595um 39.745um 123.560um
paint metal4
box 39.415um 108.635um 39.735um 108.955um
paint via3
box 40.675um 123.200um 40.935um 123.520um
paint metal1
box 40.675um 123.230um 40.935um 123.490um
paint via1
box 40.665um 123.130um 40.995um 123.590um
paint metal2
box 40.715um 123.220um 40.995um 123.500um
paint via2
box 40.685um 123.000um 41.025um 123.720um
paint metal3
box 40.695um 123.200um 41.015um 123.520um
paint via3
box 40.685um 109.995um 41.025um 123.560um
paint metal4
box 40.695um 110.035um 41.015um 110.355um
paint via3
box 40.055um 117.960um 40.375um 118.220um
paint metal1
box 40.085um 117.960um 40.345um 118.220um
paint via1
box 40.075um 117.860um 40.355um 118.320um
paint metal2
box 40.075um 117.950um 40.355um 118.230um
paint via2
box 40.045um 117.730um 40.385um 118.450um
paint metal3
box 40.055um 117.930um 40.375um 118.250um
paint via3
box 40.045um 111.395um 40.385um 118.290um
paint metal4
box 40.055um 111.435um 40.375um 111.755um
paint via3

# xka_3
box 41.815um 123.200um 42.075um 123.520um
paint metal1
box 41.815um 123.230um 42.075um 123.490um
paint via1
box 41.755um 123.130um 42.085um 123.590um
paint metal2
box 41.755um 123.220um 42.035um 123.500um
paint via2
box 41.725um 123.000um 42.065um 123.720um
paint metal3
box 41.735um 123.200um 42.055um 123.520um
paint via3
box 41.725um 108.595um 42.065um 123.560um
paint metal4
box 41.735um 108.635um 42.055um 108.955um
paint via3
box 42.995um 123.200um 43.255um 123.520um
paint metal1
box 42.995um 123.230um 43.255um 123.490um
paint via1
box 42.985um 123.130um 43.315um 123.590um
paint metal2
box 43.035um 123.220um 43.315um 123.500um
paint via2
box 43.005um 123.000um 43.345um 123.720um
paint metal3
box 43.015um 123.200um 43.335um 123.520um
paint via3
box 43.005um 109.995um 43.345um 123.560um
paint metal4
box 43.015um 110.035um 43.335um 110.355um
paint via3
box 42.375um 117.960um 42.695um 118.220um
paint metal1
box 42.405um 117.960um 42.665um 118.220um
paint via1
box 42.395um 117.860um 42.675um 118.320um
paint metal2
box 42.395um 117.950um 42.675um 118.230um
paint via2
box 42.365um 117.730um 42.705um 118.450um
paint metal3
box 42.375um 117.930um 42.695um 118.250um
paint via3
box 42.365um 111.395um 42.705um 118.290um
paint metal4
box 42.375um 111.435um 42.695um 111.755um
paint via3

# xkb_3
box 44.135um 123.200um 44.395um 123.520um
paint metal1
box 44.135um 123.230um 44.395um 123.490um
paint via1
box 44.075um 123.130um 44.405um 123.590um
paint metal2
box 44.075um 123.220um 44.355um 123.500um
paint via2
box 44.045um 123.000um 44.385um 123.720um
paint metal3
box 44.055um 123.200um 44.375um 123.520um
paint via3
box 44.045um 110.695um 44.385um 123.560um
paint metal4
box 44.055um 110.735um 44.375um 111.055um
paint via3
box 45.315um 123.200um 45.575um 123.520um
paint metal1
box 45.315um 123.230um 45.575um 123.490um
paint via1
box 45.305um 123.130um 45.635um 123.590um
paint metal2
box 45.355um 123.220um 45.635um 123.500um
paint via2
box 45.325um 123.000um 45.665um 123.720um
paint metal3
box 45.335um 123.200um 45.655um 123.520um
paint via3
box 45.325um 109.295um 45.665um 123.560um
paint metal4
box 45.335um 109.335um 45.655um 109.655um
paint via3
box 44.695um 117.960um 45.015um 118.220um
paint metal1
box 44.725um 117.960um 44.985um 118.220um
paint via1
box 44.715um 117.860um 44.995um 118.320um
paint metal2
box 44.715um 117.950um 44.995um 118.230um
paint via2
box 44.685um 117.730um 45.025um 118.450um
paint metal3
box 44.695um 117.930um 45.015um 118.250um
paint via3
box 44.685um 111.395um 45.025um 118.290um
paint metal4
box 44.695um 111.435um 45.015um 111.755um
paint via3

# xmpc
box 48.985um 127.910um 49.245um 128.230um
paint metal1
box 48.985um 127.940um 49.245um 128.200um
paint via1
box 48.975um 127.840um 49.255um 128.300um
paint metal2
box 48.975um 127.930um 49.255um 128.210um
paint via2
box 48.945um 127.710um 49.285um 128.430um
paint metal3
box 48.955um 127.910um 49.275um 128.230um
paint via3
box 48.945um 111.395um 49.285um 128.270um
paint metal4
box 48.955um 111.435um 49.275um 111.755um
paint via3
box 52.275um 127.910um 52.535um 128.230um
paint metal1
box 52.275um 127.940um 52.535um 128.200um
paint via1
box 52.265um 127.870um 52.545um 128.835um
paint metal2
box 50.600um 127.380um 50.920um 127.640um
paint metal1
box 50.630um 127.380um 50.890um 127.640um
paint via1
box 50.620um 127.280um 50.900um 127.740um
paint metal2
box 50.620um 127.370um 50.900um 127.650um
paint via2
box 50.590um 127.150um 50.930um 127.870um
paint metal3
box 50.600um 127.350um 50.920um 127.670um
paint via3
box 50.590um 111.395um 50.930um 127.710um
paint metal4
box 50.600um 111.435um 50.920um 111.755um
paint via3

# xmpn
box 54.545um 125.180um 54.805um 125.500um
paint metal1
box 54.545um 125.210um 54.805um 125.470um
paint via1
box 54.535um 125.110um 54.815um 125.570um
paint metal2
box 54.535um 125.200um 54.815um 125.480um
paint via2
box 54.505um 124.980um 54.845um 125.700um
paint metal3
box 54.515um 125.180um 54.835um 125.500um
paint via3
box 54.505um 107.195um 54.845um 125.540um
paint metal4
box 54.515um 107.235um 54.835um 107.555um
paint via3
box 62.875um 127.730um 63.135um 128.050um
paint metal1
box 62.875um 127.760um 63.135um 128.020um
paint via1
box 62.865um 127.690um 63.145um 128.835um
paint metal2
box 58.680um 124.470um 59.000um 124.730um
paint metal1
box 58.710um 124.470um 58.970um 124.730um
paint via1
box 58.700um 124.370um 58.980um 124.830um
paint metal2
box 58.700um 124.460um 58.980um 124.740um
paint via2
box 58.670um 124.240um 59.010um 124.960um
paint metal3
box 58.680um 124.440um 59.000um 124.760um
paint via3
box 58.670um 106.495um 59.010um 124.800um
paint metal4
box 58.680um 106.535um 59.000um 106.855um
paint via3

# xcca
box 72.865um 112.095um 73.205um 121.790um
paint metal4
box 72.875um 112.135um 73.195um 112.455um
paint via3
box 81.260um 109.295um 81.600um 121.790um
paint metal4
box 81.270um 109.335um 81.590um 109.655um
paint via3

# xccb
box 89.915um 112.795um 90.255um 121.790um
paint metal4
box 89.925um 112.835um 90.245um 113.155um
paint via3
box 98.310um 109.295um 98.650um 121.790um
paint metal4
box 98.320um 109.335um 98.640um 109.655um
paint via3

# spines
box -0.020um 31.175um 0.320um 108.295um
paint metal4
box -0.010um 31.215um 0.310um 31.535um
paint via3
box -0.010um 107.935um 0.310um 108.255um
paint via3
box 11.380um 30.475um 11.720um 107.595um
paint metal4
box 11.390um 30.515um 11.710um 30.835um
paint via3
box 11.390um 107.235um 11.710um 107.555um
paint via3
box 37.080um 3.605um 37.420um 111.095um
paint metal4
box 37.090um 3.645um 37.410um 3.965um
paint via3
box 37.090um 57.735um 37.410um 58.055um
paint via3
box 37.090um 110.735um 37.410um 111.055um
paint via3
box 9.330um 65.395um 9.670um 113.195um
paint metal4
box 9.340um 65.435um 9.660um 65.755um
paint via3
box 9.340um 112.835um 9.660um 113.155um
paint via3
box 3.580um 64.695um 3.920um 112.495um
paint metal4
box 3.590um 64.735um 3.910um 65.055um
paint via3
box 3.590um 112.135um 3.910um 112.455um
paint via3
box 55.180um 30.475um 55.520um 106.895um
paint metal4
box 55.190um 30.515um 55.510um 30.835um
paint via3
box 55.190um 64.735um 55.510um 65.055um
paint via3
box 55.190um 106.535um 55.510um 106.855um
paint via3
box 45.830um 31.175um 46.170um 57.395um
paint metal4
box 45.840um 31.215um 46.160um 31.535um
paint via3
box 45.840um 57.035um 46.160um 57.355um
paint via3
box 51.880um 63.295um 52.220um 111.795um
paint metal4
box 51.890um 63.335um 52.210um 63.655um
paint via3
box 51.890um 111.435um 52.210um 111.755um
paint via3
box 53.280um 26.275um 53.620um 110.395um
paint metal4
box 53.290um 26.315um 53.610um 26.635um
paint via3
box 53.290um 65.435um 53.610um 65.755um
paint via3
box 53.290um 110.035um 53.610um 110.355um
paint via3
box 52.630um 26.975um 52.970um 109.695um
paint metal4
box 52.640um 27.015um 52.960um 27.335um
paint via3
box 52.640um 64.035um 52.960um 64.355um
paint via3
box 52.640um 109.335um 52.960um 109.655um
paint via3
box 39.280um 7.105um 39.620um 108.995um
paint metal4
box 39.290um 7.145um 39.610um 7.465um
paint via3
box 39.290um 63.335um 39.610um 63.655um
paint via3
box 39.290um 108.635um 39.610um 108.955um
paint via3
box 54.480um 58.395um 54.820um 107.595um
paint metal4
box 54.490um 58.435um 54.810um 58.755um
paint via3
box 54.490um 107.235um 54.810um 107.555um
paint via3
box 36.430um 5.705um 36.770um 29.475um
paint metal4
box 36.440um 5.745um 36.760um 6.065um
paint via3
box 36.440um 29.115um 36.760um 29.435um
paint via3
box 64.030um 5.705um 64.370um 109.695um
paint metal4
box 64.040um 5.745um 64.360um 6.065um
paint via3
box 64.040um 62.635um 64.360um 62.955um
paint via3
box 64.040um 109.335um 64.360um 109.655um
paint via3
box 15.180um 7.105um 15.520um 61.595um
paint metal4
box 15.190um 7.145um 15.510um 7.465um
paint via3
box 15.190um 25.615um 15.510um 25.935um
paint via3
box 15.190um 61.235um 15.510um 61.555um
paint via3
box 29.730um 6.405um 30.070um 62.295um
paint metal4
box 29.740um 6.445um 30.060um 6.765um
paint via3
box 29.740um 28.415um 30.060um 28.735um
paint via3
box 29.740um 61.935um 30.060um 62.255um
paint via3
box 35.780um 7.105um 36.120um 60.895um
paint metal4
box 35.790um 7.145um 36.110um 7.465um
paint via3
box 35.790um 27.715um 36.110um 28.035um
paint via3
box 35.790um 60.535um 36.110um 60.855um
paint via3
box 39.930um 5.705um 40.270um 61.595um
paint metal4
box 39.940um 5.745um 40.260um 6.065um
paint via3
box 39.940um 30.515um 40.260um 30.835um
paint via3
box 39.940um 61.235um 40.260um 61.555um
paint via3
box 30.680um 5.005um 31.020um 60.895um
paint metal4
box 30.690um 5.045um 31.010um 5.365um
paint via3
box 30.690um 60.535um 31.010um 60.855um
paint via3
box 34.930um 4.305um 35.270um 60.195um
paint metal4
box 34.940um 4.345um 35.260um 4.665um
paint via3
box 34.940um 59.835um 35.260um 60.155um
paint via3
box 41.730um 6.405um 42.070um 59.495um
paint metal4
box 41.740um 6.445um 42.060um 6.765um
paint via3
box 41.740um 59.135um 42.060um 59.455um
paint via3

# taps
box -0.840um 50.340um -0.560um 64.395um
paint metal2
box -0.840um 64.055um -0.560um 64.335um
paint via2

# PORTS
box 5.155um 27.775um 5.355um 27.975um
label VINP c metal3
port make 1
box 5.155um 28.475um 5.355um 28.675um
label VINN c metal3
port make 2
box 3.195um 64.795um 3.395um 64.995um
label VOUTP c metal3
port make 3
box 0.635um 65.495um 0.835um 65.695um
label VOUTN c metal3
port make 4
box 25.410um 27.075um 25.610um 27.275um
label CMSENSEP c metal3
port make 5
box 59.430um 25.675um 59.630um 25.875um
label CMSENSEN c metal3
port make 6
box 36.750um 25.675um 36.950um 25.875um
label VCM c metal3
port make 7
box -2.300um 129.535um -2.100um 129.735um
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
