cell = "gmc_cell"
topology = "folded-cascode"
cmfb = "diff-pair"
limits = "signoff/gmc_cell.limits.toml"
load_pf = 1.0
vdd = 1.2
corners = ["tt", "ss_cold", "ff_hot"]

[[row]]
name = "dc_gain"
margn = 6

[precheck]
headroom_v = 0.1
current_sigma_pct = 2.5
offset_sigma_mv = 2.0
area_um2 = 15000
cm_sigma_mv = 4.5
