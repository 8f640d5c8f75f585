* one switching yo_cvsl_and2 on a SENSE net loaded with 15 idle gates, into yo_cscd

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

* SWITCHING GATE
* Reset token with the others, token A=1 B=1 at 40 ns (Z rises), spacer at 60 ns,
* token A=0 B=1 at 80 ns (Z falls), spacer at 100 ns.
Va1 a1 0 pwl(0 0 40n 0 40.1n {vdd} 60n {vdd} 60.1n 0)
Va_b1 a_b1 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 80n 0 80.1n {vdd} 100n {vdd} 100.1n 0)
Vb1 b1 0 pwl(0 0 40n 0 40.1n {vdd} 60n {vdd} 60.1n 0 80n 0 80.1n {vdd} 100n {vdd} 100.1n 0)
Vb_b1 b_b1 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0)
X1 a1 a_b1 b1 b_b1 z1 zb1 sense vdd 0 yo_cvsl_and2
Cz1 z1 0 12.3f
Czb1 zb1 0 12.3f

* IDLE GATES
* X2 stands for the fifteen idle gates. They share every node, so Fidle adds fourteen copies of its
* current into SENSE. In a mismatch sample the copies carry X2's own mismatch.
X2 0 a_b 0 b_b z2 zb2 idle_idd vdd 0 yo_cvsl_and2
Vidle idle_idd sense 0
Fidle 0 sense Vidle 14
Cz2 z2 0 12.3f
Czb2 zb2 0 12.3f

* IDEAL CURRENT INTO SENSE
* A ramp up over 0.3 us and down over 0.3 us gives the DC trip that the peak is compared with.
Vramp_shape ramp_shape 0 pwl(0 0 120n 0 420n 1 720n 0)
Bramp 0 sense I = 24u * v(ramp_shape)

* TIME STEP
* Every edge and BUSY flip sets its own step, so the limit of 1 ns only holds on the slow ramp.
* Keep it at 1 ns. With 5 ns, mismatch sample 3 stopped with "timestep too small" as BUSY fell on the ramp.

.control
set wr_singlescale
set wr_vecnames
tran 0.1n 750n 0 1n
rusage time
wrdata one_gate.txt i(Vpin) v(xsensor.busy) v(vdd) v(ramp_shape) v(a1) v(a_b1) v(z1)
.endc
.end
