==================
Current sensor
==================

yo_cscd raises DONE when the CVSL logic on its SENSE net has stopped drawing current. It follows the
current-sensing completion detector of the thesis (*A Novel Current-Sensing Completion-Detection Circuit
Adapted to the Micropipeline Methodology*, chapter 3.1 and figures 3.1 and 3.3), built from sg13_hv_nmos and
sg13_hv_pmos alone, with no resistor, ideal source or bias pin. So far the cell has its Hdl21 schematic and the
benches below. Its layout, Liberty and Verilog model come later, and signoff/pending lists them.

.. list-table::
   :header-rows: 1
   :widths: 15 20 65

   * - Port
     - Direction
     - Meaning
   * - SENSE
     - input (current)
     - The summed IDD current of up to 16 sensed CVSL gates.
   * - REQ
     - input
     - Four-phase request from the stage's completion logic.
   * - CLR
     - input
     - Forces DONE low and disarms the sensor.
   * - DONE
     - output
     - Set once the sensor is armed and BUSY has stayed low for the hold-off time. Cleared while REQ is low or
       CLR is high.
   * - VDD, VSS
     - supply
     -

BUSY is an internal net, high while the sensed current is above the trip or the request pulse is on. The
benches probe it as ``v(xsensor.busy)``.

Circuit
=======

Every device has the template's length of 0.45 um. The schematic is ``yo_cscd`` in yokedrail/schematics/cells.py
and has 135 devices.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Part
     - Devices (um)
     - Role
   * - Bias branch
     - PMOS diode 1.2, eight NMOS 0.3 in series with gates on VDD
     - A copy of yo_cvsl_and2's diode PMOS carries the current of a narrow pull-down stack, so the bias follows
       the current that a switching gate draws over process, voltage and temperature.
   * - Pre-bias
     - PMOS 1.2 from the bias
     - A standing current into SENSE, which keeps the input diode conducting and SENSE at a low impedance.
   * - Input mirror
     - NMOS diode 3.2, NMOS mirror 3.2
     - SENSE enters the diode, and the mirror copies pre-bias plus sensed current 1:1 into the comparison node.
   * - Reference
     - PMOS 1.8 from the bias
     - Pre-bias plus trip current into the comparison node.
   * - Clamped comparator
     - inverter 1.0 / 0.5, NMOS follower 4.0, PMOS follower 1.0
     - A Traff-style current comparator. Source followers driven by the inverter output hold the comparison node
       near the inverter threshold, so a burst of 16 gates cannot pull it to a rail.
   * - Slicer and buffer
     - PMOS 2.0 with NMOS 0.3, then 1.0 / 0.5
     - The first buffer switches high on the amplified node, so BUSY falls as soon as the upper follower lets go.
   * - Request pulse
     - ten inverters of two 0.3 PMOS and two 0.3 NMOS in series, NOR
     - A pulse on each rising REQ, as long as the delay chain.
   * - BUSY
     - NOR and inverter of 2.0 / 1.0
     - BUSY is the comparator output or the request pulse.
   * - Hold-off
     - five stages of NOR and inverter, 1.0 / 0.5
     - A high BUSY clears every stage at once, and a low BUSY ripples through them.
   * - Arm and DONE latches
     - NOR latches, 1.0 / 0.5
     - The pulse sets the arm latch. DONE sets once the arm latch is set, the delayed REQ is high (so the pulse is
       over) and the hold-off has run out. CLR or a low REQ resets both latches.

The trip current is the difference between the reference and the pre-bias, both about 30 to 50 uA. We chose the
input, comparator and buffer sizes in schematic what-ifs of a 16-gate burst at both corners, which are not
committed. A wide input diode keeps SENSE from rising towards VDD in a burst, which shortens its tail, and the
high slicer threshold lets BUSY fall earlier.

Operation
=========

In a handshake the stage's data arrives at the sensed gates no later than REQ rises. The rising REQ fires the
request pulse, which holds BUSY high and sets the arm latch. While the gates switch, their mirrored current holds
BUSY high through the comparator. Once the current has fallen below the trip and the pulse has ended, BUSY falls,
and DONE rises after the hold-off. DONE stays high until REQ falls, and CLR clears it at any time. A rising REQ
with no logic activity still gives one BUSY pulse from the request stage, so DONE follows it (design review R2).

The pulse outlasts the longest delay from a gate's input edge to BUSY, so a BUSY fall that belongs to earlier,
partial operand activity cannot set DONE (review case S1). A REQ held high through a reset never sets DONE when
CLR falls, because no rising REQ has armed the sensor (review case V2).

A pipeline must hold CLR for longer than the completion path of the stage that drives REQ, so that REQ is low
before CLR ends. The sensor itself needs CLR for the CLR-to-DONE delay in the table below. A CLR pulse shorter
than the completion path can end with REQ still high, and then DONE stays low until the next rising REQ.

yo_cvsl_and2's mirror is assumed at its drawn 2:1 ratio (diode 1.2 um, mirror 2.4 um). The cvsl_sense bench
still sets that gate against the trip of the first prototype (5.8 uA at tt and 3.2 uA at ss). The cscd_one_gate
bench judges one gate against this sensor's own trip.

Figures
=======

Every figure below comes from one ``signoff run signoff/yokedrail.toml`` of 2026-12-20 (``make signoff``), on
the schematic of yo_cscd and the extracted yo_cvsl_and2. Figures without a row are those that the benches print
beside their row figures. The sign-off run holds each row to the schematic (ROW/schematic), and each row stays
open in signoff/pending until the layout exists.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (bench)
     - tt_3p30V_25C
     - ss_3p00V_125C
     - Row
   * - DC trip current, mean of a 2 us ramp up and down (cscd_trip)
     - 10.65 uA
     - 6.51 uA
     -
   * - Smallest step that raises BUSY within 100 ns, in steps of 1% (cscd_trip)
     - 10.65 uA
     - 6.51 uA
     -
   * - step_vs_dc_pct (cscd_trip)
     - 0.0001
     - 0.0096
     - trip_agreement, at most 5
   * - One gate's sensed peak (cscd_one_gate)
     - 35.5 uA
     - 19.2 uA
     -
   * - peak_over_trip (cscd_one_gate)
     - 3.31
     - 2.91
     - one_gate_peak, at least 2
   * - busy_pulses (cscd_one_gate)
     - 1
     - 1
     - one_gate_busy, at least 1
   * - Longest delay from a gate's input edge to BUSY (cscd_one_gate)
     - 1.30 ns
     - 2.07 ns
     -
   * - missed_done over 4 requests (cscd_req_only)
     - 0
     - 0
     - req_only, at most 0
   * - Request pulse width (cscd_req_only)
     - 1.66 ns
     - 2.73 ns
     -
   * - Hold-off, BUSY fall to DONE rise (cscd_req_only)
     - 1.28 ns
     - 1.99 ns
     -
   * - REQ rise to DONE rise with no logic activity (cscd_req_only)
     - 3.49 ns
     - 5.54 ns
     -
   * - CLR rise to DONE fall (cscd_req_only)
     - 0.20 ns
     - 0.29 ns
     -
   * - false_done over 1 us of idle logic (cscd_idle)
     - 0
     - 0
     - idle_false_done, at most 0
   * - quiescent_over_trip, 1 us after the last transition (cscd_idle)
     - 2.0e-7
     - 9.5e-5
     - idle_quiescent, at most 0.25
   * - Sensor supply current, idle (cscd_idle)
     - 147 uA
     - 80 uA
     -

The step and the DC trip agree to within the step size, because the clamped comparator flips within 100 ns once
the current is 1% above the trip. The two ramp crossings lie 2.1% (tt) and 4.7% (ss) apart, so a single ramp of
this speed would read a few percent off. The request pulse ends 1.97 ns (tt) and 3.19 ns (ss) after REQ rises,
0.67 ns and 1.12 ns after BUSY has risen from the slowest gate edge.

Every pipeline stage pays the sensor's supply current. It is lower than the first prototype's 182 uA (tt) and
102 uA (ss). The bias branch, the pre-bias, the reference and the comparator's inverter, which sits at its
threshold by design, carry nearly all of it.

Mismatch
========

The stretch row one_gate_mismatch runs cscd_one_gate in 30 mismatch samples at tt. In the sign-off run above,
29 samples gave one BUSY pulse and sample 24 gave none: its DC trip was 18.8 uA against a spread of 5.6 to
18.8 uA, because the trip is the small difference of the reference and the pre-bias. The row stands in
signoff/pending as plan:stretch:one_gate_mismatch. Longer devices in the bias mirrors, or a smaller pre-bias
at the cost of a slower SENSE node, would narrow the spread.

Cost
====

Each sensor deck ends its analyses with ``rusage time``, and ``make signoff`` prints the sum of ngspice's
analysis times over the four benches with ``python -m yokedrail.benchcost``. In the sign-off run above they took
3.73 core-minutes at tt and 3.69 at ss, within the 4 core-minutes a corner that the sensor benches are allowed.
The 30 mismatch samples of the stretch row took another 22.60 core-minutes at tt, which that budget does not
cover, and signoff/pending lists it as plan:budget:one_gate_mismatch.

Second simulation
=================

tests/test_cscd.py compares each figure once with a second simulation or a second measure.

- The DC trip and the step trip at tt against a true DC sweep of the bare sensor, within 2%.
- One gate's peak and BUSY pulse against ngspice measures of a second run of the bench.
- Each DONE of cscd_req_only, the idle current and the absence of DONE in cscd_idle against ngspice measures of
  second runs.

Not yet built
=============

The chain, burst and skew benches (rows done_after_outputs, done_after_current, burst_lag_typical,
burst_lag_slow and skew_early_done), the layout of height 2 with its own ties, the Liberty and Verilog views,
the routed block and the SENSE and DONE swap fault come in later issues.
