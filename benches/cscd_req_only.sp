* four rising REQ edges into yo_cscd with no logic activity

* SOLVER
* Gear integration, with the charge tolerance of characterisation. Looser settings stall at the comparator's flip.
.option klu method=gear reltol=1e-3 chgtol=1e-16

* SUPPLY AND RESET
* CLR rises with the supply and falls after the reset token has reached every gate.
* A second CLR pulse of 1 ns comes after DONE has risen in the last request, while REQ stays high.
Vdd vdd 0 pwl(0 0 5n {vdd})
Vclr clr 0 pwl(0 0 5n {vdd} 30n {vdd} 30.1n 0 108n 0 108.1n {vdd} 109n {vdd} 109.1n 0)
Va_b a_b 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0)
Vb_b b_b 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0)

* SENSOR
* Vpin meters the current that reaches the SENSE pin.
Xsensor pin req clr done vdd 0 yo_cscd
Vpin sense pin 0
Cwire sense 0 50f

* REQUESTS
* REQ rises every 20 ns from 40 ns and stays high for 12 ns.
Vreq req 0 pulse(0 {vdd} 40n 0.1n 0.1n 12n 20n 4)

* SENSED GATES
* All sixteen take the reset token and hold it through the spacer.
X1 0 a_b 0 b_b z1 zb1 sense vdd 0 yo_cvsl_and2
X2 0 a_b 0 b_b z2 zb2 sense vdd 0 yo_cvsl_and2
X3 0 a_b 0 b_b z3 zb3 sense vdd 0 yo_cvsl_and2
X4 0 a_b 0 b_b z4 zb4 sense vdd 0 yo_cvsl_and2
X5 0 a_b 0 b_b z5 zb5 sense vdd 0 yo_cvsl_and2
X6 0 a_b 0 b_b z6 zb6 sense vdd 0 yo_cvsl_and2
X7 0 a_b 0 b_b z7 zb7 sense vdd 0 yo_cvsl_and2
X8 0 a_b 0 b_b z8 zb8 sense vdd 0 yo_cvsl_and2
X9 0 a_b 0 b_b z9 zb9 sense vdd 0 yo_cvsl_and2
X10 0 a_b 0 b_b z10 zb10 sense vdd 0 yo_cvsl_and2
X11 0 a_b 0 b_b z11 zb11 sense vdd 0 yo_cvsl_and2
X12 0 a_b 0 b_b z12 zb12 sense vdd 0 yo_cvsl_and2
X13 0 a_b 0 b_b z13 zb13 sense vdd 0 yo_cvsl_and2
X14 0 a_b 0 b_b z14 zb14 sense vdd 0 yo_cvsl_and2
X15 0 a_b 0 b_b z15 zb15 sense vdd 0 yo_cvsl_and2
X16 0 a_b 0 b_b z16 zb16 sense vdd 0 yo_cvsl_and2
Cz1 z1 0 12.3f
Czb1 zb1 0 12.3f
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
set wr_singlescale
set wr_vecnames
tran 0.1n 125n 0 0.5n
rusage time
meas tran pulse_rise when v(xsensor.pulse)={vdd/2} rise=1 from=35n
meas tran pulse_fall when v(xsensor.pulse)={vdd/2} fall=1 from=35n
meas tran busy_fall when v(xsensor.busy)={vdd/2} fall=1 from=35n
meas tran done_rise when v(done)={vdd/2} rise=1 from=35n
meas tran clear_rise when v(clr)={vdd/2} rise=1 from=90n
meas tran done_fall when v(done)={vdd/2} fall=1 from=107n
meas tran done_after_clear max v(done) from=110n to=112n
let pulse_ns = (pulse_fall - pulse_rise) * 1e9
let hold_off_ns = (done_rise - busy_fall) * 1e9
let clear_ns = (done_fall - clear_rise) * 1e9
print pulse_ns hold_off_ns clear_ns
wrdata req_only.txt v(req) v(done) v(vdd)
.endc
.end
