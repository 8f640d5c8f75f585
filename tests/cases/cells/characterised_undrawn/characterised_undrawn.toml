name = "characterised_undrawn"
ports = ["A", "Y", "VDD", "VSS"]
characterised = true
drawn = false

[function]
Y = "!A"
