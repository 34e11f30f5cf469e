# Trial 160 of keigm size specs/gmc_cell.toml --sampler pymoo-nsga2 --trials 200 --seed 11 (studies/search_attempts/pymoo_seed11),
# drawn from its variables by the topology at tt. Its common mode oscillates near 10 MHz at tt without mismatch.
cell = "gmc_cell"
topology = "folded-cascode"

[device]
m1 = { w = 57.9, l = 0.825, nf = 6 }
m2 = { w = 57.9, l = 0.825, nf = 6 }
mt = { w = 28.72, l = 6.48, nf = 2 }
m3 = { w = 85.32, l = 7.24, nf = 3 }
m4 = { w = 85.32, l = 7.24, nf = 3 }
m5 = { w = 11.4, l = 0.91, nf = 3 }
m6 = { w = 11.4, l = 0.91, nf = 3 }
m7 = { w = 2.49, l = 1.28, nf = 1 }
m8 = { w = 2.49, l = 1.28, nf = 1 }
m9 = { w = 5.28, l = 3.8, nf = 3 }
m10 = { w = 5.28, l = 3.8, nf = 3 }
mb1 = { w = 4.18, l = 6.48, nf = 1 }
mb2 = { w = 41.79, l = 6.48, nf = 3 }
rb = { w = 0.35, l = 56.81 }
mp1 = { w = 16.26, l = 7.24, nf = 2 }
mp2 = { w = 16.26, l = 7.24, nf = 2 }
mpn = { w = 4.41, l = 7.24, nf = 1 }
mnc = { w = 0.58, l = 20.0, nf = 1 }
mnp = { w = 1.38, l = 6.48, nf = 1 }
mpc = { w = 0.57, l = 4.0, nf = 1 }
ms1 = { w = 0.42, l = 1.0, nf = 1 }
ms2 = { w = 0.42, l = 20.0, nf = 1 }
ms3 = { w = 2.0, l = 1.0, nf = 1 }
ca1 = { w = 14.9, l = 0.895, nf = 2 }
ca2 = { w = 14.9, l = 0.895, nf = 2 }
cb1 = { w = 14.9, l = 0.895, nf = 2 }
cb2 = { w = 14.9, l = 0.895, nf = 2 }
rda = { w = 0.35, l = 20.77 }
rdb = { w = 0.35, l = 20.77 }
ta1 = { w = 1.97, l = 6.48, nf = 1 }
ta2 = { w = 1.97, l = 6.48, nf = 1 }
tb1 = { w = 1.97, l = 6.48, nf = 1 }
tb2 = { w = 1.97, l = 6.48, nf = 1 }
la = { w = 22.3, l = 7.24, nf = 2 }
lb = { w = 22.3, l = 7.24, nf = 2 }
ka = { w = 29.49, l = 0.91, nf = 3 }
kb = { w = 29.49, l = 0.91, nf = 3 }
na = { w = 1.74, l = 1.28, nf = 1 }
nb = { w = 1.74, l = 1.28, nf = 1 }
sa = { w = 3.22, l = 6.0, nf = 2 }
sb = { w = 3.22, l = 6.0, nf = 2 }
cca = { w = 13.99, l = 13.99 }
ccb = { w = 13.99, l = 13.99 }
