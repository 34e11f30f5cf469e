# The op bench on the design in place, for the hand estimate of the current's mismatch sigma.
# tests/test_sizing.py writes the schematic before it runs signoff sim.
include = "signoff/gmc_cell.limits.toml"
name = "sizing_op"

[[cell]]
name = "gmc_cell"
schematic = "build/tests/sizing_op/gmc_cell.spice"
ports = "VINP VINN VOUTP VOUTN CMSENSEP CMSENSEN VCM VDDA VSSA"

[[bench]]
name = "op"
deck = "benches/op.sp"
