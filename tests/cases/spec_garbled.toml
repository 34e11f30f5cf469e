cell = "gmc_cell"
corners = ["tt", "ss_cold", "ff_hot"

[[row]]
name = "dc_gain"
margin = 6
