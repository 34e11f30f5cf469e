# Trial 0, the seed, of the three search attempts (studies/search_attempts/), drawn by the topology at tt.
cell = "gmc_cell"
topology = "folded-cascode"

[device]
m1 = { w = 40.88, l = 0.9, nf = 4 }
m2 = { w = 40.88, l = 0.9, nf = 4 }
mt = { w = 54.84, l = 6.0, nf = 3 }
m3 = { w = 97.76, l = 7.0, nf = 4 }
m4 = { w = 97.76, l = 7.0, nf = 4 }
m5 = { w = 24.45, l = 1.0, nf = 5 }
m6 = { w = 24.45, l = 1.0, nf = 5 }
m7 = { w = 2.37, l = 1.0, nf = 1 }
m8 = { w = 2.37, l = 1.0, nf = 1 }
m9 = { w = 4.62, l = 4.0, nf = 3 }
m10 = { w = 4.62, l = 4.0, nf = 3 }
mb1 = { w = 8.24, l = 6.0, nf = 2 }
mb2 = { w = 65.9, l = 6.0, nf = 5 }
rb = { w = 0.35, l = 39.7 }
mp1 = { w = 19.6, l = 7.0, nf = 2 }
mp2 = { w = 19.6, l = 7.0, nf = 2 }
mpn = { w = 7.94, l = 7.0, nf = 1 }
mnc = { w = 0.62, l = 12.0, nf = 1 }
mnp = { w = 3.44, l = 6.0, nf = 1 }
mpc = { w = 0.5, l = 2.0, nf = 1 }
ms1 = { w = 0.42, l = 1.0, nf = 1 }
ms2 = { w = 0.42, l = 20.0, nf = 1 }
ms3 = { w = 2.0, l = 1.0, nf = 1 }
ca1 = { w = 20.25, l = 0.9, nf = 3 }
ca2 = { w = 20.25, l = 0.9, nf = 3 }
cb1 = { w = 20.25, l = 0.9, nf = 3 }
cb2 = { w = 20.25, l = 0.9, nf = 3 }
rda = { w = 0.35, l = 20.77 }
rdb = { w = 0.35, l = 20.77 }
ta1 = { w = 4.28, l = 6.0, nf = 1 }
ta2 = { w = 4.28, l = 6.0, nf = 1 }
tb1 = { w = 4.28, l = 6.0, nf = 1 }
tb2 = { w = 4.28, l = 6.0, nf = 1 }
la = { w = 29.22, l = 7.0, nf = 2 }
lb = { w = 29.22, l = 7.0, nf = 2 }
ka = { w = 33.56, l = 1.0, nf = 4 }
kb = { w = 33.56, l = 1.0, nf = 4 }
na = { w = 1.39, l = 1.0, nf = 1 }
nb = { w = 1.39, l = 1.0, nf = 1 }
sa = { w = 3.24, l = 6.0, nf = 2 }
sb = { w = 3.24, l = 6.0, nf = 2 }
cca = { w = 13.99, l = 13.99 }
ccb = { w = 13.99, l = 13.99 }
