name = "yo_inv_x1"
ports = ["A", "Y", "IDD", "VDD", "VSS"]
bias = { IDD = "open" }

[state]
IQ = { set = "A & IDD", reset = "!A" }

[function]
Y = "IQ"
