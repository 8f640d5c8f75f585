name = "yo_inv_x1"
ports = ["A", "Y", "VDD", "VSS"]

[state]
READY = { set = "!A", reset = "0" }
IQ = { set = "A & ready", reset = "!A" }

[function]
Y = "IQ"
