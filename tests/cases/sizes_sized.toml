# Trial 182 of keigm size, 200 trials with seed 7, before the area precheck; keigm layout drew it
# at 232.94 x 137.83 um on 2026-12-22.
cell = "gmc_cell"
topology = "folded-cascode"

[device]
m1 = { w = 62.76, l = 0.86, nf = 12 }
m2 = { w = 62.76, l = 0.86, nf = 12 }
mt = { w = 66.28, l = 7.68, nf = 4 }
m3 = { w = 194.88, l = 9.47, nf = 7 }
m4 = { w = 194.88, l = 9.47, nf = 7 }
m5 = { w = 19.32, l = 1.25, nf = 4 }
m6 = { w = 19.32, l = 1.25, nf = 4 }
m7 = { w = 2.37, l = 1.98, nf = 1 }
m8 = { w = 2.37, l = 1.98, nf = 1 }
m9 = { w = 3.28, l = 3.81, nf = 2 }
m10 = { w = 3.28, l = 3.81, nf = 2 }
mb1 = { w = 5.14, l = 7.68, nf = 1 }
mb2 = { w = 61.68, l = 7.68, nf = 12 }
rb = { w = 0.35, l = 75.16 }
mp1 = { w = 21.88, l = 9.47, nf = 2 }
mp2 = { w = 21.88, l = 9.47, nf = 2 }
mpn = { w = 7.88, l = 9.47, nf = 1 }
mnc = { w = 0.52, l = 20.0, nf = 1 }
mnp = { w = 2.06, l = 7.68, nf = 1 }
mpc = { w = 0.48, l = 3.0, nf = 1 }
ms1 = { w = 0.42, l = 1.0, nf = 1 }
ms2 = { w = 0.42, l = 20.0, nf = 1 }
ms3 = { w = 2.0, l = 1.0, nf = 1 }
ca1 = { w = 3.81, l = 0.72, nf = 1 }
ca2 = { w = 3.81, l = 0.72, nf = 1 }
cb1 = { w = 3.81, l = 0.72, nf = 1 }
cb2 = { w = 3.81, l = 0.72, nf = 1 }
rda = { w = 0.35, l = 25.5 }
rdb = { w = 0.35, l = 25.5 }
ta1 = { w = 2.2, l = 7.68, nf = 1 }
ta2 = { w = 2.2, l = 7.68, nf = 1 }
tb1 = { w = 2.2, l = 7.68, nf = 1 }
tb2 = { w = 2.2, l = 7.68, nf = 1 }
la = { w = 28.02, l = 9.47, nf = 2 }
lb = { w = 28.02, l = 9.47, nf = 2 }
ka = { w = 28.08, l = 1.25, nf = 6 }
kb = { w = 28.08, l = 1.25, nf = 6 }
na = { w = 1.99, l = 1.98, nf = 1 }
nb = { w = 1.99, l = 1.98, nf = 1 }
sa = { w = 1.38, l = 5.24, nf = 1 }
sb = { w = 1.38, l = 5.24, nf = 1 }
cca = { w = 14.91, l = 14.91 }
ccb = { w = 14.91, l = 14.91 }
