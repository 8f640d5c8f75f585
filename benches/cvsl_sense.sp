* one yo_cvsl_and2 switching into a SENSE net loaded with 15 idle gates

* SUPPLY
Vdd vdd 0 pwl(0 0 5n {vdd})

* SENSOR INPUT
* The pre-bias and the 0.8 um diode stand in for the input of yo_cscd, which sits near 0.8 V at tt.
* The pre-bias follows the supply ramp, so it never forward-biases the mirror drains into their unpowered well.
Ipre vdd sense pwl(0 0 5n 5u)
Cwire sense 0 50f
Vsensed sense diode 0
Xdiode diode diode 0 0 sg13_hv_nmos w=0.8u l=0.45u

* SWITCHING GATE
* Reset token A=0 B=0, spacer, token A=1 B=1 (Z rises on A), spacer, token A=0 B=1 (Z falls on A_B).
Va a 0 pwl(0 0 80n 0 80.1n {vdd} 130n {vdd} 130.1n 0)
Va_b a_b 0 pwl(0 0 10n 0 10.1n {vdd} 40n {vdd} 40.1n 0 170n 0 170.1n {vdd})
Vb b 0 pwl(0 0 50n 0 50.1n {vdd} 130n {vdd} 130.1n 0 140n 0 140.1n {vdd})
Vb_b b_b 0 pwl(0 0 10n 0 10.1n {vdd} 40n {vdd} 40.1n 0)
X1 a a_b b b_b z zb sense vdd 0 yo_cvsl_and2
Cz z 0 12.3f
Czb zb 0 12.3f

* IDLE GATES
* Each takes a valid token at the reset and holds it, eight with Z high and seven with Z low.
Vhold hold 0 pwl(0 0 10n 0 10.1n {vdd})
X2 hold 0 hold 0 z2 zb2 sense vdd 0 yo_cvsl_and2
X3 hold 0 hold 0 z3 zb3 sense vdd 0 yo_cvsl_and2
X4 hold 0 hold 0 z4 zb4 sense vdd 0 yo_cvsl_and2
X5 hold 0 hold 0 z5 zb5 sense vdd 0 yo_cvsl_and2
X6 hold 0 hold 0 z6 zb6 sense vdd 0 yo_cvsl_and2
X7 hold 0 hold 0 z7 zb7 sense vdd 0 yo_cvsl_and2
X8 hold 0 hold 0 z8 zb8 sense vdd 0 yo_cvsl_and2
X9 hold 0 hold 0 z9 zb9 sense vdd 0 yo_cvsl_and2
X10 0 hold 0 hold z10 zb10 sense vdd 0 yo_cvsl_and2
X11 0 hold 0 hold z11 zb11 sense vdd 0 yo_cvsl_and2
X12 0 hold 0 hold z12 zb12 sense vdd 0 yo_cvsl_and2
X13 0 hold 0 hold z13 zb13 sense vdd 0 yo_cvsl_and2
X14 0 hold 0 hold z14 zb14 sense vdd 0 yo_cvsl_and2
X15 0 hold 0 hold z15 zb15 sense vdd 0 yo_cvsl_and2
X16 0 hold 0 hold z16 zb16 sense vdd 0 yo_cvsl_and2
Cz2 z2 0 12.3f
Czb2 zb2 0 12.3f
Cz3 z3 0 12.3f
Czb3 zb3 0 12.3f
Cz4 z4 0 12.3f
Czb4 zb4 0 12.3f
Cz5 z5 0 12.3f
Czb5 zb5 0 12.3f
Cz6 z6 0 12.3f
Czb6 zb6 0 12.3f
Cz7 z7 0 12.3f
Czb7 zb7 0 12.3f
Cz8 z8 0 12.3f
Czb8 zb8 0 12.3f
Cz9 z9 0 12.3f
Czb9 zb9 0 12.3f
Cz10 z10 0 12.3f
Czb10 zb10 0 12.3f
Cz11 z11 0 12.3f
Czb11 zb11 0 12.3f
Cz12 z12 0 12.3f
Czb12 zb12 0 12.3f
Cz13 z13 0 12.3f
Czb13 zb13 0 12.3f
Cz14 z14 0 12.3f
Czb14 zb14 0 12.3f
Cz15 z15 0 12.3f
Czb15 zb15 0 12.3f
Cz16 z16 0 12.3f
Czb16 zb16 0 12.3f

.control
tran 5p 195n 0 10p
rusage time
set wr_singlescale
set wr_vecnames
wrdata sense.txt i(Vsensed) v(a) v(a_b) v(z)
.endc
.end
