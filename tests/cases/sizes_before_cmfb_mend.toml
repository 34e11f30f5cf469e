# Test case: design/gmc_cell/sizes.toml as it stood before the CMFB loop mend (commit 2975de2), kept because
# its CMFB loop peaks back through 0 dB near 11 MHz at 1 pF, which the hand model's peaking tests and the settling test need.
# Sizes of gmc_cell from keigm size, trial 14; generated, do not edit.
# Rewritten on 2026-12-23 through keigm size's writer (keigm/sizing/reporting.py, write_sizes), which rounds to the nanometre; the netlist is unchanged.
# One change by hand after the run: the PMOS cascodes m5 and m6 from L 0.89 to 1.5 um and W 24.9 to
# 41.95 um at the same gm/ID, for the gain at ff, 1.08 V, 85 C (doc/gmc_cell.md, Crossings).
# Run: keigm size specs/gmc_cell.toml --topology folded-cascode --cmfb diff-pair --sampler tpe --trials 200 --seed 7
# Started 2026-12-22 07:00 UTC on vm, 8 cores (AMD EPYC).
cell = "gmc_cell"
topology = "folded-cascode"

[device]
m1 = { w = 41.12, l = 0.89, nf = 4 }
m2 = { w = 41.12, l = 0.89, nf = 4 }
mt = { w = 60.36, l = 5.25, nf = 4 }
m3 = { w = 72.63, l = 8.04, nf = 3 }
m4 = { w = 72.63, l = 8.04, nf = 3 }
m5 = { w = 41.95, l = 1.5, nf = 5 }
m6 = { w = 41.95, l = 1.5, nf = 5 }
m7 = { w = 1.71, l = 1.13, nf = 1 }
m8 = { w = 1.71, l = 1.13, nf = 1 }
m9 = { w = 4.74, l = 3.66, nf = 3 }
m10 = { w = 4.74, l = 3.66, nf = 3 }
mb1 = { w = 8.16, l = 5.25, nf = 2 }
mb2 = { w = 65.3, l = 5.25, nf = 5 }
rb = { w = 0.35, l = 41.51 }
mp1 = { w = 12.88, l = 8.04, nf = 2 }
mp2 = { w = 12.88, l = 8.04, nf = 2 }
mpn = { w = 3.39, l = 8.04, nf = 1 }
mnc = { w = 0.56, l = 16.0, nf = 1 }
mnp = { w = 2.48, l = 5.25, nf = 1 }
mpc = { w = 0.48, l = 3.0, nf = 1 }
ms1 = { w = 0.42, l = 1.0, nf = 1 }
ms2 = { w = 0.42, l = 20.0, nf = 1 }
ms3 = { w = 2.0, l = 1.0, nf = 1 }
ca1 = { w = 20.25, l = 0.9, nf = 3 }
ca2 = { w = 20.25, l = 0.9, nf = 3 }
cb1 = { w = 20.25, l = 0.9, nf = 3 }
cb2 = { w = 20.25, l = 0.9, nf = 3 }
rda = { w = 0.35, l = 20.77 }
rdb = { w = 0.35, l = 20.77 }
ta1 = { w = 4.58, l = 5.25, nf = 1 }
ta2 = { w = 4.58, l = 5.25, nf = 1 }
tb1 = { w = 4.58, l = 5.25, nf = 1 }
tb2 = { w = 4.58, l = 5.25, nf = 1 }
la = { w = 21.28, l = 8.04, nf = 2 }
lb = { w = 21.28, l = 8.04, nf = 2 }
ka = { w = 29.7, l = 0.89, nf = 3 }
kb = { w = 29.7, l = 0.89, nf = 3 }
na = { w = 1.55, l = 1.13, nf = 1 }
nb = { w = 1.55, l = 1.13, nf = 1 }
sa = { w = 3.24, l = 6.0, nf = 2 }
sb = { w = 3.24, l = 6.0, nf = 2 }
cca = { w = 13.99, l = 13.99 }
ccb = { w = 13.99, l = 13.99 }
