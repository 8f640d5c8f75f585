name = "yo_inv_x1"
ports = ["A", "Y", "VDD", "VSS"]

# A ring of two nodes that A lets run.
[state]
P = { set = "A & !Q", reset = "!A | Q" }
Q = { set = "A & P", reset = "!A | !P" }

[function]
Y = "Q"
