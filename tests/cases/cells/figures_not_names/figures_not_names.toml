name = "figures_not_names"
ports = ["VDD", "VSS"]
characterised = false

[datasheet]
kit = "sg13g2_inv_1"
bench = ["probe_swing"]
figures = { probe_level = "low_v" }
