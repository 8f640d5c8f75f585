name = "figures_without_bench"
ports = ["VDD", "VSS"]
characterised = false

[datasheet]
kit = "sg13g2_inv_1"
figures = { probe_level = ["low_v"] }
