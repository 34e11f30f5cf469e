include = "signoff/gmc_cell.limits.toml"

[[cell]]
name = "corner_point"
layout = ""
schematic = "tests/cases/corner_point.spice"
ports = "D G S B RP RN"

[[bench]]
name = "point"
deck = "tests/cases/corner_point.sp"
