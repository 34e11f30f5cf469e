# specs/gmc_cell.toml as it stood for the first sizing runs, with the first margins; the sizer and study tests follow its targets
cell = "gmc_cell"
topology = "folded-cascode"
cmfb = "diff-pair"
limits = "signoff/gmc_cell.limits.toml"   # from the project root
load_pf = 1.0                             # per output
vdd = 1.2                                 # the lock's tt supply
corners = ["tt", "ss", "ss_cold", "ff_hot"]  # run by every trial; ss is where the hand design had its least gain and UGF

# ROWS
# The limits come from the lock. margin is in the row's unit, on the safe side of the limit.
# Trials run without mismatch on the schematic, so the margins hold what mismatch and
# extraction take. The hand design's worst extracted sample over the seven corners (the
# signoff run of the design in place) read 16 % under its nominal schematic UGF at ss_cold,
# 3.1 dB under its gain there, and 11 and 14 deg under its nominal differential and CMFB
# phase margins at ff_hot and ff.

[[row]]
name = "dc_gain"
margin = 10

[[row]]
name = "unity_gain_frequency"
margin = 3.5

[[row]]
name = "phase_margin"
margin = 18

[[row]]
name = "cmfb_phase_margin"
margin = 22

[[row]]
name = "total_current"
margin = 8

# PRECHECK
# rejects a seed before any simulation

[precheck]
headroom_v = 0.1          # least Vds - Vdsat of every CMFB device at ss_cold
current_sigma_pct = 2.5   # most hand estimate of the supply current's mismatch sigma
offset_sigma_mv = 2.5     # most hand estimate of the input offset sigma, under the hand design's 2.8
area_um2 = 15000          # most cell area estimated from the floorplan rows (the lock's stretch row)
cm_sigma_mv = 4.5         # most hand estimate of the output common-mode sigma at ss_cold, so that 15 mV lies past three sigma
