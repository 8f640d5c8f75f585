* CVSL outputs held through a 1 us spacer

* SUPPLY
* IDD follows the supply ramp to the sensor's input voltage, so the mirror drain never forward-biases its well.
Vdd vdd 0 pwl(0 0 10n {vdd})
Vidd idd 0 pwl(0 0 10n 0.8)

* INPUT WORDS
* The reset word 00 lasts 100 ns from 20 ns and a 100 ns spacer follows it.
* Then 11, 01, 10 and 00 last 100 ns each, and each is followed by a 1 us spacer.
Va a 0 pwl(0 0 220n 0 220.1n {vdd} 320n {vdd} 320.1n 0
+ 2420n 0 2420.1n {vdd} 2520n {vdd} 2520.1n 0)
Va_b a_b 0 pwl(0 0 20n 0 20.1n {vdd} 120n {vdd} 120.1n 0
+ 1320n 0 1320.1n {vdd} 1420n {vdd} 1420.1n 0
+ 3520n 0 3520.1n {vdd} 3620n {vdd} 3620.1n 0)
Vb b 0 pwl(0 0 220n 0 220.1n {vdd} 320n {vdd} 320.1n 0
+ 1320n 0 1320.1n {vdd} 1420n {vdd} 1420.1n 0)
Vb_b b_b 0 pwl(0 0 20n 0 20.1n {vdd} 120n {vdd} 120.1n 0
+ 2420n 0 2420.1n {vdd} 2520n {vdd} 2520.1n 0
+ 3520n 0 3520.1n {vdd} 3620n {vdd} 3620.1n 0)

* CELLS UNDER TEST
.subckt load z zb
Cz z 0 12.3f
Czb zb 0 12.3f
.ends
Xyo_cvsl_and2 a a_b b b_b yo_cvsl_and2_z yo_cvsl_and2_zb idd vdd 0 yo_cvsl_and2
Xload_yo_cvsl_and2 yo_cvsl_and2_z yo_cvsl_and2_zb load

* The ramp and the reset stay out of the written data, so every spacer in it follows a settled valid word.
.control
set wr_singlescale
set wr_vecnames
tran 50p 4620n 200n
rusage time
wrdata cvsl_spacer.txt v(vdd) v(a) v(a_b) v(b) v(b_b) v(yo_cvsl_and2_z) v(yo_cvsl_and2_zb)
.endc
.end
