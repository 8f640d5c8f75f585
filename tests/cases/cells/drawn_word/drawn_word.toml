name = "drawn_word"
ports = ["A", "Y", "VDD", "VSS"]
characterised = false
drawn = "no"
