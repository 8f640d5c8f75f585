* an eight-stage chain of yo_cvsl_and2, one gate a stage, and eight idle gates into yo_cscd

* SOLVER
* Gear integration, with the charge tolerance of characterisation. Looser settings stall at the comparator's flip.
.option klu method=gear reltol=1e-3 chgtol=1e-16

* SUPPLY AND RESET
* CLR rises with the supply and falls after the reset token has reached every gate.
Vdd vdd 0 pwl(0 0 5n {vdd})
Vclr clr 0 pwl(0 0 5n {vdd} 30n {vdd} 30.1n 0)
Va_b a_b 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0)
Vb_b b_b 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0)

* SENSOR
* Vpin meters the current that reaches the SENSE pin.
Xsensor pin req clr done vdd 0 yo_cscd
Vpin sense pin 0
Cwire sense 0 50f

* REQUEST AND TOKEN
* The token A=1 B=1 enters the first stage as REQ rises at 40 ns. Every stage takes B, so Z ripples down the chain.
Vreq req 0 pwl(0 0 40n 0 40.1n {vdd} 80n {vdd} 80.1n 0)
Va a 0 pwl(0 0 40n 0 40.1n {vdd})
Vb b 0 pwl(0 0 40n 0 40.1n {vdd})

* CHAIN
X1 a a_b b b_b z1 zb1 sense vdd 0 yo_cvsl_and2
X2 z1 zb1 b b_b z2 zb2 sense vdd 0 yo_cvsl_and2
X3 z2 zb2 b b_b z3 zb3 sense vdd 0 yo_cvsl_and2
X4 z3 zb3 b b_b z4 zb4 sense vdd 0 yo_cvsl_and2
X5 z4 zb4 b b_b z5 zb5 sense vdd 0 yo_cvsl_and2
X6 z5 zb5 b b_b z6 zb6 sense vdd 0 yo_cvsl_and2
X7 z6 zb6 b b_b z7 zb7 sense vdd 0 yo_cvsl_and2
X8 z7 zb7 b b_b z8 zb8 sense vdd 0 yo_cvsl_and2
Cz1 z1 0 12.3f
Cz2 z2 0 12.3f
Cz3 z3 0 12.3f
Cz4 z4 0 12.3f
Cz5 z5 0 12.3f
Cz6 z6 0 12.3f
Cz7 z7 0 12.3f
Cz8 z8 0 12.3f
Czb1 zb1 0 12.3f
Czb2 zb2 0 12.3f
Czb3 zb3 0 12.3f
Czb4 zb4 0 12.3f
Czb5 zb5 0 12.3f
Czb6 zb6 0 12.3f
Czb7 zb7 0 12.3f
Czb8 zb8 0 12.3f

* IDLE GATES
* They take the reset token and hold it through the spacer.
* X9 stands for the eight idle gates. They share every node, so Fidle adds seven copies of its current
* into SENSE.
X9 0 a_b 0 b_b z9 zb9 idle_idd vdd 0 yo_cvsl_and2
Vidle idle_idd sense 0
Fidle 0 sense Vidle 7
Cz9 z9 0 12.3f
Czb9 zb9 0 12.3f

* IDEAL CURRENT INTO SENSE
* After the token a ramp up over 0.3 us and down over 0.3 us gives the DC trip.
Vramp_shape ramp_shape 0 pwl(0 0 100n 0 400n 1 700n 0)
Bramp 0 sense I = 24u * v(ramp_shape)

* TIME STEP
* Every edge and BUSY flip sets its own step, so the limit of 0.5 ns only holds on the slow ramp.
* Keep it at 0.5 ns. With 1 ns, one of the 60 mismatch samples at -55 C stopped with "timestep too small" as the
* comparator flipped on the ramp.

.control
set wr_singlescale
set wr_vecnames
tran 0.1n 730n 0 0.5n
rusage time
wrdata chain.txt i(Vpin) v(xsensor.busy) v(req) v(done) v(clr) v(vdd) v(ramp_shape) v(z1) v(z2) v(z3) v(z4) v(z5) v(z6) v(z7) v(z8) v(zb1) v(zb2) v(zb3) v(zb4) v(zb5) v(zb6) v(zb7) v(zb8)
.endc
.end
