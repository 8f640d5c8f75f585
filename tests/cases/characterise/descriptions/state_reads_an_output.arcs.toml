name = "yo_inv_x1"
ports = ["A", "Y", "VDD", "VSS"]

[state]
IQ = { set = "A & !Y", reset = "!A" }

[function]
Y = "IQ"
