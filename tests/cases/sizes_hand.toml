# The hand sizes of the second pass (design/gmc_cell/sizes.toml before keigm size); keigm layout drew
# them at 100.86 x 146.485 um on 2026-12-22.
cell = "gmc_cell"
topology = "folded-cascode"

[device]
m1 = { w = 20.0, l = 0.9, nf = 4 }
m2 = { w = 20.0, l = 0.9, nf = 4 }
mt = { w = 72.0, l = 6.0, nf = 4 }
m3 = { w = 144.0, l = 7.0, nf = 5 }
m4 = { w = 144.0, l = 7.0, nf = 5 }
m5 = { w = 16.0, l = 1.0, nf = 4 }
m6 = { w = 16.0, l = 1.0, nf = 4 }
m7 = { w = 8.0, l = 1.0, nf = 2 }
m8 = { w = 8.0, l = 1.0, nf = 2 }
m9 = { w = 5.0, l = 2.0, nf = 5 }
m10 = { w = 5.0, l = 2.0, nf = 5 }
mb1 = { w = 8.0, l = 6.0, nf = 1 }
mb2 = { w = 64.0, l = 6.0, nf = 4 }
rb = { w = 0.35, l = 43.0 }
mp1 = { w = 24.0, l = 7.0, nf = 2 }
mp2 = { w = 24.0, l = 7.0, nf = 2 }
mpn = { w = 12.0, l = 7.0, nf = 1 }
mnc = { w = 0.5, l = 3.0, nf = 1 }
mnp = { w = 4.0, l = 6.0, nf = 1 }
mpc = { w = 1.25, l = 4.0, nf = 1 }
ms1 = { w = 0.42, l = 1.0, nf = 1 }
ms2 = { w = 0.42, l = 20.0, nf = 1 }
ms3 = { w = 2.0, l = 1.0, nf = 1 }
ca1 = { w = 16.0, l = 0.9, nf = 4 }
ca2 = { w = 16.0, l = 0.9, nf = 4 }
cb1 = { w = 16.0, l = 0.9, nf = 4 }
cb2 = { w = 16.0, l = 0.9, nf = 4 }
rda = { w = 0.35, l = 20.0 }
rdb = { w = 0.35, l = 20.0 }
ta1 = { w = 4.0, l = 6.0, nf = 1 }
ta2 = { w = 4.0, l = 6.0, nf = 1 }
tb1 = { w = 4.0, l = 6.0, nf = 1 }
tb2 = { w = 4.0, l = 6.0, nf = 1 }
la = { w = 36.0, l = 7.0, nf = 2 }
lb = { w = 36.0, l = 7.0, nf = 2 }
ka = { w = 16.0, l = 1.0, nf = 4 }
kb = { w = 16.0, l = 1.0, nf = 4 }
na = { w = 4.0, l = 1.0, nf = 1 }
nb = { w = 4.0, l = 1.0, nf = 1 }
sa = { w = 4.0, l = 4.0, nf = 2 }
sb = { w = 4.0, l = 4.0, nf = 2 }
cca = { w = 12.0, l = 12.0 }
ccb = { w = 12.0, l = 12.0 }
