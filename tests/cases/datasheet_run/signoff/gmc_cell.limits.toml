# hand-made lock for the datasheet tests: two corners, a min row, a max row and a stretch row
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.08
temp = 85
res = "high"
cap = "high"

[[spec]]
name = "dc_gain"
figure = "diff_loop.dc_gain_db"
min = 40
unit = "dB"
samples = 2
corners = ["tt", "ss"]
about = "Differential DC gain, worst of 2 mismatch samples"

[[spec]]
name = "total_current"
figure = "op.total_ua"
max = 60
unit = "uA"
samples = 2
corners = ["tt", "ss"]
about = "Total supply current, worst of 2 mismatch samples"

[[spec]]
name = "input_noise"
figure = "noise.input_nv"
max = 30
unit = "nV/rtHz"
stretch = true
about = "Input-referred noise density at 1 MHz"
