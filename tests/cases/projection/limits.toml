[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 25

[[corner]]
name = "ss"
process = "ss"
vdd = 3.0
temp = 125
