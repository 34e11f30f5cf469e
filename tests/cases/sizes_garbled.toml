cell = "gmc_cell"
topology = "folded-cascode"
[device
m1 = { w = 20.0, l = 0.9 }
