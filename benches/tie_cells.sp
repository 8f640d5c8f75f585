* supply current of the cells with no logic
Vtap vdd_tap 0 {vdd}
Vfill vdd_fill 0 {vdd}
Xtap vdd_tap 0 yo_tap
Xfill vdd_fill 0 yo_fill

.control
op
rusage time
let tap = abs(i(Vtap)) * 1e9
let fill = abs(i(Vfill)) * 1e9
echo "tap_current_na = $&tap"
echo "fill_current_na = $&fill"
.endc
.end
