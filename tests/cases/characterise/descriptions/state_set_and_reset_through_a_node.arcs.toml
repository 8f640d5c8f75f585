name = "yo_inv_x1"
ports = ["A", "Y", "VDD", "VSS"]

[state]
P = { set = "A", reset = "!A" }
Q = { set = "P", reset = "A" }

[function]
Y = "Q"
