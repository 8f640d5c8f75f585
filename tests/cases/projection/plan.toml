[budget]
views = 3
characterisation = 15
benches = 3.5
upset = 1
demonstrator = 6
block = 3
pytest = 5
whole = 90
serial_wall = 10

[[cell]]
name = "yo_n"
like = "yo_a"
devices = 4
ports = ["A", "B", "Y", "VDD", "VSS"]
function = { Y = "!(A | B)" }

[[runs]]
stage = "benches"
name = "more of bench a"
count = 3
like = "bench_a"
reason = "a case"

[[runs]]
stage = "upset"
name = "strikes"
count = 10
seconds = 6
reason = "a case"
