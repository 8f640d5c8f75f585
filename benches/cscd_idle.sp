* yo_cscd with REQ held high through the reset and 1 us of idle logic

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
* Vpin meters the current that reaches the SENSE pin, and Vsupply the sensor's own supply current.
Xsensor pin req clr done supply 0 yo_cscd
Vsupply vdd supply 0
Vpin sense pin 0
Cwire sense 0 50f

* REQUEST
* REQ rises while CLR is high and stays high.
Vreq req 0 pwl(0 0 15n 0 15.1n {vdd})

* SENSED GATES
* All sixteen take the reset token and hold it through the spacer, their last transition at 20 ns.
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

* IDEAL CURRENT INTO SENSE
* After the idle microsecond a ramp up over 0.3 us and down over 0.3 us gives the DC trip.
Vramp_shape ramp_shape 0 pwl(0 0 1100n 0 1400n 1 1700n 0)
Bramp 0 sense I = 24u * v(ramp_shape)

* TIME STEP
* The limit of 1 ns sets the steps over the idle microsecond and the ramp. With 2 ns the run at tt and -55 C stopped
* with "timestep too small" as the comparator flipped on the ramp. A limit of 5 ns made the run slower, since it
* took more iterations.

.control
set wr_singlescale
set wr_vecnames
tran 0.1n 1750n 0 1n
rusage time
meas tran sensor_supply avg i(Vsupply) from=900n to=1000n
let sensor_supply_ua = sensor_supply * 1e6
print sensor_supply_ua
wrdata idle.txt i(Vpin) v(xsensor.busy) v(done) v(clr) v(a_b) v(b_b) v(vdd) v(ramp_shape)
.endc
.end
