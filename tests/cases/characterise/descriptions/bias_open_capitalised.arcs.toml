name = "yo_inv_x1"
ports = ["A", "Y", "IDD", "VDD", "VSS"]
bias = { IDD = "Open" }

[function]
Y = "!A"
