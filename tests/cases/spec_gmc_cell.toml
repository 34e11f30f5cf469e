cell = "gmc_cell"
topology = "folded-cascode"
cmfb = "diff-pair"
limits = "signoff/gmc_cell.limits.toml"   # from the project root
load_pf = 1.0                             # per output
vdd = 1.2                                 # the lock's tt supply
corners = ["tt", "ss_cold", "ff_hot"]     # run by every trial

# ROWS
# The limits come from the lock. margin is in the row's unit, on the safe side of the limit.

[[row]]
name = "dc_gain"
margin = 6

[[row]]
name = "unity_gain_frequency"
margin = 1.5

[[row]]
name = "phase_margin"
margin = 10

[[row]]
name = "cmfb_phase_margin"
margin = 15

[[row]]
name = "total_current"
margin = 6

# PRECHECK
# rejects a seed before any simulation

[precheck]
headroom_v = 0.1          # least Vds - Vdsat of every CMFB device at ss_cold
current_sigma_pct = 2.5   # most hand estimate of the supply current's mismatch sigma
offset_sigma_mv = 2.0     # most hand estimate of the input offset sigma
area_um2 = 15000          # most cell area estimated from the floorplan rows (the lock's stretch row)
cm_sigma_mv = 4.5         # most hand estimate of the output common-mode sigma at ss_cold, so that 15 mV lies past three sigma
