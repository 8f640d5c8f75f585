name = "yo_inv_x1"
ports = ["A", "Y", "VDD", "VSS"]
drawn = "yes"

[function]
Y = "!A"
