include = "signoff/gmc_cell.limits.toml"

[[cell]]
name = "gmc_cell"
schematic = "gmc_cell.spice"
ports = "VINP VINN VOUTP VOUTN CMSENSEP CMSENSEN VCM VDDA VSSA"

[[bench]]
name = "diff_loop"
deck = "benches/diff_loop.sp"

[[bench]]
name = "cmfb_loop"
deck = "benches/cmfb_loop.sp"

[[spec]]
name = "current_margin"
figure = "op.total_ua"
max = 46
unit = "uA"
samples = 2
corners = ["tt", "ss"]
about = "Total supply current with design margin: under the locked 60 uA"

[[spec]]
name = "aggressor_disturbance"
figure = "aggressor.diff_peak_mv"
max = 0.002
unit = "mV"
samples = 2
corners = ["tt", "ss"]
about = "Peak differential output disturbance beside a toggling inverter chain"
