[[bench]]
name = "probe_level"
deck = "benches/probe_level.sp"

[[bench]]
name = "probe_sense"
deck = "benches/probe_sense.sp"
post = "python3 benches/probe_sense.py $SIGNOFF_DIR/sense.txt"

[[spec]]
name = "probe_swing"
cell = "yo_probe_cvsl"
figure = "probe_level.swing_v"
min = 2.5
unit = "V"
about = "least output swing of yo_probe_cvsl"

[[spec]]
name = "probe_charge"
cell = "yo_probe_cvsl"
figure = "probe_sense.charge_pc"
max = 0.05
unit = "pC"
about = "charge out of IDD in one output transition"

[[spec]]
name = "probe_count"
cell = "yo_probe_cvsl"
figure = "probe_sense.pulses"
min = 1

[[spec]]
name = "probe_area"
figure = "yo_probe_cvsl.area_um2"
max = 40
unit = "um^2"
