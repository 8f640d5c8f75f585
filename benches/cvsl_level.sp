* CVSL high level 1 ns after a rising edge

* SUPPLY
* IDD follows the supply ramp to the sensor's input voltage, so the mirror drain never forward-biases its well.
Vdd vdd 0 pwl(0 0 10n {vdd})
Vidd idd 0 pwl(0 0 10n 0.8)

* INPUT WORDS
* The words 00 (reset), 11, 01, 11, 10, 11 and 00 start at 20 ns, last 100 ns each and are 100 ns of spacer apart.
* Longer holds move the level at ss by less than 1 mV.
* Keep every word. ZB rises lowest after 10, when it also charges the node between the two series devices.
Va a 0 pwl(0 0 220n 0 220.1n {vdd} 320n {vdd} 320.1n 0
+ 620n 0 620.1n {vdd} 720n {vdd} 720.1n 0
+ 820n 0 820.1n {vdd} 920n {vdd} 920.1n 0
+ 1020n 0 1020.1n {vdd} 1120n {vdd} 1120.1n 0)
Va_b a_b 0 pwl(0 0 20n 0 20.1n {vdd} 120n {vdd} 120.1n 0
+ 420n 0 420.1n {vdd} 520n {vdd} 520.1n 0
+ 1220n 0 1220.1n {vdd})
Vb b 0 pwl(0 0 220n 0 220.1n {vdd} 320n {vdd} 320.1n 0
+ 420n 0 420.1n {vdd} 520n {vdd} 520.1n 0
+ 620n 0 620.1n {vdd} 720n {vdd} 720.1n 0
+ 1020n 0 1020.1n {vdd} 1120n {vdd} 1120.1n 0)
Vb_b b_b 0 pwl(0 0 20n 0 20.1n {vdd} 120n {vdd} 120.1n 0
+ 820n 0 820.1n {vdd} 920n {vdd} 920.1n 0
+ 1220n 0 1220.1n {vdd})

* CELLS UNDER TEST
.subckt load z zb
Cz z 0 12.3f
Czb zb 0 12.3f
.ends
Xyo_cvsl_and2 a a_b b b_b yo_cvsl_and2_z yo_cvsl_and2_zb idd vdd 0 yo_cvsl_and2
Xload_yo_cvsl_and2 yo_cvsl_and2_z yo_cvsl_and2_zb load

* The ramp and the reset word stay out of the written data, so every edge in it starts from a settled state.
.control
set wr_singlescale
set wr_vecnames
tran 5p 1240n 200n
rusage time
wrdata cvsl_level.txt v(vdd) v(yo_cvsl_and2_z) v(yo_cvsl_and2_zb)
.endc
.end
