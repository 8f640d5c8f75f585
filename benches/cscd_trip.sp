* trip current of yo_cscd by a slow ramp and by ideal steps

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
Vreq req 0 0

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

* IDEAL CURRENTS INTO SENSE
* The first run ramps the current up over 1.5 us and down over 1.5 us. The second run applies steps of
* 97% to 104% of the mean of the two ramp trips, each for 100 ns and 40 ns apart.
.param ramp=24u step=0
Vramp_shape ramp_shape 0 pwl(0 0 100n 0 1600n 1 3100n 0)
Bramp 0 sense I = {ramp} * v(ramp_shape)
Vstep_shape step_shape 0 pwl(0 0 100n 0 100.1n 0.97 200n 0.97 200.1n 0
+ 240n 0 240.1n 0.98 340n 0.98 340.1n 0
+ 380n 0 380.1n 0.99 480n 0.99 480.1n 0
+ 520n 0 520.1n 1.0 620n 1.0 620.1n 0
+ 660n 0 660.1n 1.01 760n 1.01 760.1n 0
+ 800n 0 800.1n 1.02 900n 1.02 900.1n 0
+ 940n 0 940.1n 1.04 1040n 1.04 1040.1n 0)
Bstep 0 sense I = {step} * v(step_shape)

.control
set wr_singlescale
set wr_vecnames
tran 0.1n 3150n 0 5n
rusage time
meas tran ramp_up_trip find i(Vpin) when v(xsensor.busy)={vdd/2} rise=1 from=100n
meas tran ramp_down_trip find i(Vpin) when v(xsensor.busy)={vdd/2} fall=1 from=1600n
wrdata ramp.txt i(Vpin) v(xsensor.busy) v(vdd) v(ramp_shape)
let ramp_trip = (ramp_up_trip + ramp_down_trip) / 2
alterparam ramp = 0
alterparam step = $&ramp_trip
reset
tran 0.1n 1080n 0 2n
rusage time
wrdata step.txt i(Vpin) v(xsensor.busy) v(vdd) v(step_shape)
.endc
.end
