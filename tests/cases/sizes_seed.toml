# The seed of keigm size (specs/gmc_cell.toml, seed 7) on 2026-12-22; keigm layout drew it at
# 211.04 x 136.15 um.
cell = "gmc_cell"
topology = "folded-cascode"

[device.mb1]
w = 9.9
l = 6.0
nf = 2

[device.m3]
w = 107.44
l = 8.0
nf = 4

[device.m4]
w = 107.44
l = 8.0
nf = 4

[device.mp2]
w = 26.91
l = 8.0
nf = 3

[device.mp1]
w = 26.91
l = 8.0
nf = 3

[device.m9]
w = 4.62
l = 4.0
nf = 3

[device.m10]
w = 4.62
l = 4.0
nf = 3

[device.m7]
w = 2.37
l = 1.0
nf = 1

[device.m8]
w = 2.37
l = 1.0
nf = 1

[device.m5]
w = 24.45
l = 1.0
nf = 5

[device.m6]
w = 24.45
l = 1.0
nf = 5

[device.mpn]
w = 27.18
l = 8.0
nf = 3

[device.mnc]
w = 0.64
l = 4.0
nf = 1

[device.mnp]
w = 10.59
l = 6.0
nf = 3

[device.mpc]
w = 0.65
l = 1.0
nf = 1

[device.m1]
w = 38.96
l = 0.9
nf = 8

[device.m2]
w = 38.96
l = 0.9
nf = 8

[device.mt]
w = 53.73
l = 6.0
nf = 3

[device.mb2]
w = 79.2
l = 6.0
nf = 16

[device.ca1]
w = 2.46
l = 0.9
nf = 1

[device.ca2]
w = 2.46
l = 0.9
nf = 1

[device.cb1]
w = 2.46
l = 0.9
nf = 1

[device.cb2]
w = 2.46
l = 0.9
nf = 1

[device.ta1]
w = 3.51
l = 6.0
nf = 1

[device.ta2]
w = 3.51
l = 6.0
nf = 1

[device.tb1]
w = 3.51
l = 6.0
nf = 1

[device.tb2]
w = 3.51
l = 6.0
nf = 1

[device.sa]
w = 1.97
l = 4.0
nf = 1

[device.na]
w = 2.6
l = 1.0
nf = 1

[device.nb]
w = 2.6
l = 1.0
nf = 1

[device.sb]
w = 1.97
l = 4.0
nf = 1

[device.ka]
w = 114.31
l = 1.0
nf = 23

[device.kb]
w = 114.31
l = 1.0
nf = 23

[device.la]
w = 29.68
l = 8.0
nf = 2

[device.lb]
w = 29.68
l = 8.0
nf = 2

[device.ms1]
w = 0.42
l = 1.0
nf = 1

[device.ms2]
w = 0.42
l = 20.0
nf = 1

[device.ms3]
w = 2.0
l = 1.0
nf = 1

[device.rb]
w = 0.35
l = 30.88

[device.rda]
w = 0.35
l = 16.3

[device.rdb]
w = 0.35
l = 16.3

[device.cca]
w = 12.1
l = 12.1

[device.ccb]
w = 12.1
l = 12.1
