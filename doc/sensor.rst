==================
Current sensor
==================

yo_cscd raises DONE when the CVSL logic on its SENSE net has stopped drawing current. It follows the
current-sensing completion detector of the thesis (*A Novel Current-Sensing Completion-Detection Circuit
Adapted to the Micropipeline Methodology*, chapter 3.1 and figures 3.1 and 3.3), built from sg13_hv_nmos and
sg13_hv_pmos alone, with no resistor, ideal source or bias pin. The cell is double height, 46.08 by 15.12 um, and
every bench below runs on the netlist that ``signoff extract`` writes from its layout.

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
layout labels it, and the benches probe it as ``v(xsensor.busy)``.

Circuit
=======

Every device has the template's length of 0.45 um. The schematic is ``yo_cscd`` in yokedrail/schematics/cells.py
and has 107 devices.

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
     - six inverters of two 0.3 PMOS and two 0.3 NMOS in series, NOR
     - A pulse on each rising REQ, as long as the delay chain.
   * - BUSY
     - NOR and inverter of 2.0 / 1.0
     - BUSY is the comparator output or the request pulse.
   * - Hold-off
     - three stages of NOR and inverter, 1.0 / 0.5
     - A high BUSY clears every stage at once, and a low BUSY ripples through them.
   * - Arm and DONE latches
     - NOR latches, 1.0 / 0.5
     - The pulse sets the arm latch. DONE sets once the arm latch is set, the delayed REQ is high (so the pulse is
       over) and the hold-off has run out. CLR or a low REQ resets both latches.

The trip current is the difference between the reference and the pre-bias, both about 30 to 50 uA. We chose the
input, comparator and buffer sizes in schematic what-ifs of a 16-gate burst at both corners, which are not
committed. A wide input diode keeps SENSE from rising towards VDD in a burst, which shortens its tail, and the
high slicer threshold lets BUSY fall earlier.

The chain and hold-off lengths were set on the first extracted layout. With ten delay stages and five hold-off
stages, as in the schematic what-ifs, extraction made the 0.3 um delay chain about 2.3 times slower, the request
pulse outlasted a 16-gate burst, and the burst lag came to 4.3 ns at tt. Six delay stages and three hold-off stages
bring it within its row. These were ``signoff sim`` runs of the seven sensor benches while designing, and are not
committed.

Layout
======

cells/yo_cscd/yo_cscd.py writes the stick file cells/yo_cscd/yo_cscd.stick, and tests/test_cscd_layout.py checks
that the committed file is its output. The cell is double height with rails VSS, VDD and VSS.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Row
     - Devices, left to right
   * - Bottom
     - Bias stack, bias diode and pre-bias, input mirror, reference, clamp, comparator inverter, slicer, buffer
       and the BUSY gates, then an empty stretch where two nets cross to the top row.
   * - Top
     - Request inverter, delay chain, request pulse, enable, arm latch, hold-off, the empty stretch, set gate and
       DONE latch.

- The generator places groups of devices that share poly columns from left to right. It turns a group so that its
  supply contact is shared with the next group where it can.
- Metal1 runs horizontally on the tracks between the NMOS and PMOS devices of each row, tracks 4 to 12 in the
  bottom row and 23 to 32 in the top row. Metal2 straps run vertically from each drain or source contact to its
  net's track, and gate contacts sit on the net's track. pulse and idle_b cross between the rows on Metal2 in the
  empty stretch.
- A search picks each net's track, most constrained net first, in a fixed order and within a fixed count of steps.
  It keeps M1.b to the next track beside each via pad, which stands 0.175 um from a wire on the next track, and
  M2.b between straps of different nets.
- The input diode and mirror are four 0.8 um fingers each, in the order diode, mirror, mirror, diode twice, so that
  they share every source contact and match.
- The clamp NMOS drains to VDD and the clamp PMOS to VSS. Their contacts reach the rail on Metal2 straps, since a
  Metal1 bar across the other band would cut every track. Every strap to a rail ends 0.55 um off it, because the
  power grid lands its own Via1 and Metal2 on the middle of each rail.
- A substrate tie runs along each VSS rail and a well tie along the VDD rail (design review R12). The block flow
  removes the taps under the placed sensor.
- SENSE has its pin in the bottom row, and REQ, CLR and DONE in the top row, each on a Metal2 track crossing. BUSY
  has a label.
- The LEF puts every Via1 and all inner Metal1 and Metal2 under OBS. The two VSS rails meet only in the block's
  power grid, so the cell's entry in signoff/yokedrail.toml states ``joined = ["VSS"]``.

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
the extracted yo_cscd and yo_cvsl_and2, whose lines ended SIGNOFF FAIL only because signoff/pending still held the
rows of the sensor's views that this run passed. Figures without a row are those that the benches print beside their
row figures. Every row of the sensor is met.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (bench)
     - tt_3p30V_25C
     - ss_3p00V_125C
     - Row
   * - DC trip current, mean of a 1.5 us ramp up and down (cscd_trip)
     - 11.55 uA
     - 6.46 uA
     -
   * - Smallest step that raises BUSY within 100 ns, in steps of 1% (cscd_trip)
     - 11.55 uA
     - 6.47 uA
     -
   * - step_vs_dc_pct (cscd_trip)
     - 0.000006
     - 0.0096
     - trip_agreement, at most 5
   * - One gate's sensed peak (cscd_one_gate)
     - 35.2 uA
     - 19.1 uA
     -
   * - peak_over_trip (cscd_one_gate)
     - 3.03
     - 2.91
     - one_gate_peak, at least 2
   * - busy_pulses (cscd_one_gate)
     - 1
     - 1
     - one_gate_busy, at least 1
   * - Longest delay from a gate's input edge to BUSY (cscd_one_gate)
     - 1.52 ns
     - 2.41 ns
     -
   * - missed_done over 4 requests (cscd_req_only)
     - 0
     - 0
     - req_only, at most 0
   * - Request pulse width (cscd_req_only)
     - 1.88 ns
     - 3.16 ns
     -
   * - Hold-off, BUSY fall to DONE rise (cscd_req_only)
     - 1.18 ns
     - 1.86 ns
     -
   * - REQ rise to DONE rise with no logic activity (cscd_req_only)
     - 3.76 ns
     - 6.08 ns
     -
   * - CLR rise to DONE fall (cscd_req_only)
     - 0.28 ns
     - 0.43 ns
     -
   * - false_done over 1 us of idle logic (cscd_idle)
     - 0
     - 0
     - idle_false_done, at most 0
   * - quiescent_over_trip, 1 us after the last transition (cscd_idle)
     - 2.0e-7
     - 9.6e-5
     - idle_quiescent, at most 0.25
   * - Sensor supply current, idle (cscd_idle)
     - 147 uA
     - 80 uA
     -

The step and the DC trip agree to within the step size. At both corners the step of 100% of the ramp trip raised
BUSY within its 100 ns window and the step of 99% did not, so the figure resolves the trip to 1%. The two ramp
crossings lie 2.5% (tt) and 6.1% (ss) apart, so a single ramp of this speed would read a few percent off. The
request pulse ends 2.32 ns (tt) and 3.83 ns (ss) after REQ rises, 0.80 ns and 1.42 ns after BUSY has risen from the
slowest gate edge. The trip is 8% higher than on the schematic (10.65 uA at tt), since the extracted comparison node
and SENSE carry wiring and junction capacitance.

Every pipeline stage pays the sensor's supply current. It is lower than the first prototype's 182 uA (tt) and
102 uA (ss). The bias branch, the pre-bias, the reference and the comparator's inverter, which sits at its
threshold by design, carry nearly all of it.

Timing after a chain, a burst and a skewed operand
===================================================

Three benches check the promise of the scheme: DONE never rises while the logic still switches, and rises soon
after it stops. Each starts from a ramped supply, CLR and the reset token, and judges DONE against the moment the
last output crosses 90% of its settled swing.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Bench
     - Stimulus
   * - cscd_chain
     - Eight yo_cvsl_and2 in a chain, one sensed gate a stage, and eight idle gates. The token A=1 B=1 enters the
       first stage as REQ rises, and Z ripples down the chain. A ramp afterwards gives the DC trip, so the bench
       also finds the last moment the sensed current falls below it.
   * - cscd_burst
     - Sixteen gates take the token A=1 B=1 as REQ rises, so sixteen Z rise and sixteen ZB fall together.
   * - cscd_skew
     - The high bit x1 & y1 and the low bit x0 & y0 of two operands, and fourteen idle gates. After the reset
       token 10+10 the operands alternate between 01+01 and 10+10 (design review S1). Operand x arrives first,
       and y follows by the lead as REQ rises. The 13 leads run from 0 to 6 ns in steps of 0.5 ns, past the
       longest data-to-BUSY delay at ss, so x's BUSY pulse falls before REQ rises at some leads and after it at
       others. benches/cscd_skew.py writes the deck.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure (bench)
     - tt_3p30V_25C
     - ss_3p00V_125C
     - Row
   * - margin_output_ns, DONE rise after the last output of the chain (cscd_chain)
     - 2.12
     - 3.45
     - done_after_outputs, at least 0
   * - margin_current_ns, DONE rise after the current's last fall below the trip (cscd_chain)
     - 2.25
     - 3.64
     - done_after_current, at least 0
   * - lag_ns, DONE rise after the last of 32 outputs (cscd_burst)
     - 2.59
     - 4.22
     - burst_lag_typical, at most 3 at tt, and burst_lag_slow, at most 6 at ss
   * - early_done over 13 leads (cscd_skew)
     - 0
     - 0
     - skew_early_done, at most 0
   * - Least margin of DONE over the last output (cscd_skew)
     - 2.38 ns
     - 3.91 ns
     -
   * - Leads at which x's BUSY fell before REQ rose, and at which BUSY was still high as REQ rose (cscd_skew)
     - 8 and 2
     - 5 and 3
     -

The hold-off and the request pulse are those of the first benches (1.18 and 1.88 ns at tt, 1.86 and 3.16 ns at
ss). The chain shows what the hold-off covers. With the trip at about a third of one gate's peak, the sensed
current falls below the trip late in the edge, only 0.13 ns (tt) and 0.19 ns (ss) before the last output reaches
90%. The schematic what-ifs of design review V1 timed the unsensed tail from the fall below half the peak, which
comes earlier. DONE rises 2.25 ns (tt) and 3.64 ns (ss) after the fall below the trip, the comparator's recovery
plus the hold-off, which leaves 2.12 ns and 3.45 ns after the last output. The burst lag keeps 0.41 ns of its
3 ns at tt, so the hold-off cannot grow by much without a faster comparator.

Mismatch
========

The row one_gate_mismatch runs cscd_one_gate in 30 mismatch samples at tt, and every sample must hold. In the
sign-off run above, 28 samples gave one BUSY pulse, and samples 8 and 12 gave none: their DC trips were 16.3 and
15.5 uA against a spread of 7.2 to 16.3 uA, because the trip is the small difference of the reference and the
pre-bias. The row stands in signoff/pending. Two ways to narrow the spread are not tried yet: longer
devices, as series stacks, in the pre-bias and reference mirrors, and a smaller pre-bias at the cost of a slower
SENSE node.

Cost
====

Each sensor deck ends its analyses with ``rusage time``, and ``make test`` prints the sum of ngspice's analysis
times of each bench (Characterisation, section CI budget). ``python -m yokedrail.benchcost
build/signoff/yokedrail/spec BENCH ...`` splits the same time by corner and mismatch samples. ngspice counts this
time on the clock, so it grows when other jobs share the cores.

Most of a run goes to evaluating the device models. In one cscd_req_only run they took 57 of the 68 s, so a deck
costs its transistor count times its Newton iterations. The extracted sensor holds 125 transistors and each
yo_cvsl_and2 15, so sixteen gates carry two thirds of them. The iterations gather at input edges, BUSY flips and
the supply ramp. On the slow current ramps only the step limit sets the time points.

We cut the cost in two ways.

- Where idle gates serve only as load on SENSE (cscd_one_gate, cscd_chain and cscd_skew), one of them stands in
  for all. A 0 V source meters its IDD current into SENSE, and a current-controlled source, Fidle, adds that
  current once for each of the others. Every idle gate sees the same nodes, so in a nominal run this is the full
  net. In a mismatch sample the copies carry the mismatch of the gate that stands in, not their own. The sensor and
  the switching gate come before it in the deck and draw the same mismatch as before, which the unchanged DC trip
  of every sample confirms. tests/test_cscd.py checks that the stand-in counts every idle gate of each deck.
- The step limit is raised from 0.5 ns to 1 ns in cscd_one_gate, to 5 ns in cscd_chain and to 2 ns in cscd_skew,
  and from 1 ns to 2 ns in cscd_idle. Edges and BUSY flips still set their own steps. With 5 ns, mismatch sample 3
  of cscd_one_gate stopped with "timestep too small" as BUSY fell on the ramp, so that deck keeps 1 ns. With 5 ns,
  cscd_idle took more iterations than with 1 ns.

cscd_idle keeps its sixteen gates, since its figure is their own current.

Three decks stay as they were.

- cscd_trip. Its step_vs_dc_pct compares two readings of the same current and is 6e-6 % at tt. The stand-in
  moved it to 2.3e-4 %, and a 20 ns limit on the ramp run to 1.4e-4 %, through a change of 1 part in 10^5 in the DC
  trip. A 5 ns limit on the step run kept every figure but saved only 6 to 7% of that run's iterations.
- cscd_req_only. With the stand-in every timing held within 0.0003 ns, but done_after_clear, the highest DONE
  level between 110 and 112 ns (0.14 mV at tt), moved by 6%. It is read at the first time point after 110 ns, so
  any change of the time steps moves it.
- cscd_burst. All sixteen gates switch and none is idle. Ending the run 15 ns earlier removed 3% of its time points.

We compared every figure of the changed decks with the old decks at both corners, at 25 C and 125 C and at
-55 C, and over the 30 mismatch samples. Counts and 0/1 figures had to agree exactly, and every other figure
within 1% or 0.02 ns. Every figure agreed. The failures of the circuit at -55 C stay as they were. At tt the trip
ramp stops with "timestep too small" at 1.0853 us, and one gate raises no BUSY pulse at either corner.

The runs are ``signoff sim signoff/yokedrail.toml BENCH --corner CORNER --samples 0``, one for each bench and
corner, which also runs the -55 C rows of the bench, and ``signoff sim signoff/yokedrail.toml cscd_one_gate
--corner tt_3p30V_25C --samples 30`` for the mismatch samples. Each ran on the old decks (commit 8a8ddc2) and on
the new ones, two or three at a time on a machine that other jobs shared. The old and new runs of each bench ran
side by side, and the two sets of mismatch samples one after the other. Repeated runs of one deck differed by up
to 0.18 core-minutes. The table gives a deck that stayed as it was the same cost after as before.

.. list-table::
   :header-rows: 1
   :widths: 28 9 9 9 9 9 9 9 9

   * - Core-minutes
     - tt before
     - tt after
     - tt -55 C before
     - tt -55 C after
     - ss before
     - ss after
     - ss -55 C before
     - ss -55 C after
   * - cscd_trip
     - 0.39
     - 0.39
     - 0.21
     - 0.21
     - 0.45
     - 0.45
     - 0.48
     - 0.48
   * - cscd_one_gate
     - 0.38
     - 0.10
     - 0.26
     - 0.08
     - 0.30
     - 0.08
     - 0.24
     - 0.05
   * - cscd_req_only
     - 0.36
     - 0.36
     -
     -
     - 0.39
     - 0.39
     -
     -
   * - cscd_idle
     - 0.28
     - 0.21
     - 0.25
     - 0.23
     - 0.27
     - 0.23
     - 0.33
     - 0.19
   * - cscd_chain
     - 0.31
     - 0.18
     - 0.41
     - 0.23
     - 0.29
     - 0.19
     - 0.34
     - 0.26
   * - cscd_burst
     - 0.25
     - 0.25
     -
     -
     - 0.14
     - 0.14
     -
     -
   * - cscd_skew
     - 1.46
     - 0.66
     - 1.46
     - 0.60
     - 1.59
     - 0.46
     - 1.16
     - 0.51
   * - all seven
     - 3.42
     - 2.15
     - 2.58
     - 1.34
     - 3.43
     - 1.95
     - 2.55
     - 1.49
   * - cscd_one_gate, 30 mismatch samples
     - 15.47
     - 3.03
     -
     -
     -
     -
     -
     -

The seven benches now take 6.92 core-minutes at both corners and both temperatures, against 11.98 before, and the
mismatch samples 3.03 against 15.47. The 9.96 core-minutes in all miss the 5 set for the benches and the samples
together. The three decks left as they were take 2.67 of it and cscd_skew 2.23, whose thirteen handshakes are all
edges. In the whole ``make test`` run of 49705b9 on eight cores with nothing else running, the same benches and
samples took 8.49 core-minutes. signoff/pending lists the excess as plan:budget:sensor_benches.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure (bench)
     - tt before
     - tt after
     - ss before
     - ss after
   * - dc_trip_ua (cscd_trip)
     - 11.553
     - 11.553
     - 6.4648
     - 6.4648
   * - ramp_up_ua (cscd_trip)
     - 11.696
     - 11.696
     - 6.6619
     - 6.6619
   * - ramp_down_ua (cscd_trip)
     - 11.411
     - 11.411
     - 6.2678
     - 6.2678
   * - step_trip_ua (cscd_trip)
     - 11.553
     - 11.553
     - 6.4655
     - 6.4655
   * - step_vs_dc_pct (cscd_trip)
     - 5.9607e-6
     - 5.9607e-6
     - 0.0096438
     - 0.0096438
   * - steps_raising_busy (cscd_trip)
     - 4 of 7
     - 4 of 7
     - 4 of 7
     - 4 of 7
   * - dc_trip_ua (cscd_one_gate)
     - 11.624
     - 11.624
     - 6.5487
     - 6.5488
   * - peak_ua (cscd_one_gate)
     - 35.186
     - 35.023
     - 19.074
     - 18.993
   * - peak_over_trip (cscd_one_gate)
     - 3.027
     - 3.0129
     - 2.9127
     - 2.9002
   * - busy_pulses (cscd_one_gate)
     - 1
     - 1
     - 1
     - 1
   * - busy_delay_ns (cscd_one_gate)
     - 1.5172
     - 1.5166
     - 2.4138
     - 2.4134
   * - pulse_rise (ns) (cscd_req_only)
     - 40.496
     - 40.496
     - 40.723
     - 40.723
   * - pulse_fall (ns) (cscd_req_only)
     - 42.374
     - 42.374
     - 43.879
     - 43.879
   * - busy_fall (ns) (cscd_req_only)
     - 42.626
     - 42.626
     - 44.267
     - 44.267
   * - done_rise (ns) (cscd_req_only)
     - 43.81
     - 43.81
     - 46.127
     - 46.127
   * - clear_rise (ns) (cscd_req_only)
     - 108.05
     - 108.05
     - 108.05
     - 108.05
   * - done_fall (ns) (cscd_req_only)
     - 108.33
     - 108.33
     - 108.48
     - 108.48
   * - done_after_clear (cscd_req_only)
     - 1.3542e-4
     - 1.3542e-4
     - 4.9297e-4
     - 4.9297e-4
   * - pulse_ns (cscd_req_only)
     - 1.8781
     - 1.8781
     - 3.1559
     - 3.1559
   * - hold_off_ns (cscd_req_only)
     - 1.1842
     - 1.1842
     - 1.8607
     - 1.8607
   * - clear_ns (cscd_req_only)
     - 0.2806
     - 0.2806
     - 0.4262
     - 0.4262
   * - missed_done (cscd_req_only)
     - 0
     - 0
     - 0
     - 0
   * - requests (cscd_req_only)
     - 4
     - 4
     - 4
     - 4
   * - done_delay_ns (cscd_req_only)
     - 3.7603
     - 3.7603
     - 6.0775
     - 6.0775
   * - sensor_supply_ua (cscd_idle)
     - 147.46
     - 147.46
     - 80.478
     - 80.478
   * - dc_trip_ua (cscd_idle)
     - 11.624
     - 11.625
     - 6.5487
     - 6.5502
   * - false_done (cscd_idle)
     - 0
     - 0
     - 0
     - 0
   * - quiescent_ua (cscd_idle)
     - 2.3323e-6
     - 2.3323e-6
     - 6.2703e-4
     - 6.2703e-4
   * - quiescent_over_trip (cscd_idle)
     - 2.0064e-7
     - 2.0063e-7
     - 9.5749e-5
     - 9.5727e-5
   * - dc_trip_ua (cscd_chain)
     - 11.624
     - 11.627
     - 6.5487
     - 6.5517
   * - margin_output_ns (cscd_chain)
     - 2.1219
     - 2.1192
     - 3.4461
     - 3.4461
   * - margin_current_ns (cscd_chain)
     - 2.2549
     - 2.2579
     - 3.6373
     - 3.6375
   * - lag_ns (cscd_burst)
     - 2.5916
     - 2.5916
     - 4.2206
     - 4.2206
   * - early_done (cscd_skew)
     - 0
     - 0
     - 0
     - 0
   * - points (cscd_skew)
     - 13
     - 13
     - 13
     - 13
   * - least_margin_ns (cscd_skew)
     - 2.3778
     - 2.3783
     - 3.9054
     - 3.9051
   * - busy_fell_before_request (cscd_skew)
     - 8
     - 8
     - 5
     - 5
   * - busy_high_at_request (cscd_skew)
     - 2
     - 2
     - 3
     - 3

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure (bench), -55 C
     - tt before
     - tt after
     - ss before
     - ss after
   * - timestep too small at (us) (cscd_trip)
     - 1.0853
     - 1.0853
     - no
     - no
   * - dc_trip_ua (cscd_trip)
     - no figure
     - no figure
     - 12.441
     - 12.441
   * - ramp_up_ua (cscd_trip)
     - no figure
     - no figure
     - 12.605
     - 12.605
   * - ramp_down_ua (cscd_trip)
     - no figure
     - no figure
     - 12.278
     - 12.278
   * - step_trip_ua (cscd_trip)
     - no figure
     - no figure
     - 12.441
     - 12.441
   * - step_vs_dc_pct (cscd_trip)
     - no figure
     - no figure
     - 3.3485e-4
     - 3.3485e-4
   * - steps_raising_busy (cscd_trip)
     - no figure
     - no figure
     - 4 of 7
     - 4 of 7
   * - dc_trip_ua (cscd_one_gate)
     - 15.729
     - 15.728
     - 12.493
     - 12.493
   * - peak_ua (cscd_one_gate)
     - 38.108
     - 38.072
     - 19.068
     - 19.082
   * - peak_over_trip (cscd_one_gate)
     - 2.4229
     - 2.4206
     - 1.5263
     - 1.5274
   * - busy_pulses (cscd_one_gate)
     - 0
     - 0
     - 0
     - 0
   * - busy_delay_ns (cscd_one_gate)
     - 1.4957
     - 1.4953
     - no figure
     - no figure
   * - sensor_supply_ua (cscd_idle)
     - 185.95
     - 185.95
     - 126.44
     - 126.44
   * - dc_trip_ua (cscd_idle)
     - 15.728
     - 15.73
     - 12.493
     - 12.493
   * - false_done (cscd_idle)
     - 0
     - 0
     - 0
     - 0
   * - quiescent_ua (cscd_idle)
     - 8.2314e-8
     - 8.2307e-8
     - 6.6843e-8
     - 6.6843e-8
   * - quiescent_over_trip (cscd_idle)
     - 5.2335e-9
     - 5.2326e-9
     - 5.3505e-9
     - 5.3505e-9
   * - dc_trip_ua (cscd_chain)
     - 15.729
     - 15.731
     - 12.493
     - 12.497
   * - margin_output_ns (cscd_chain)
     - 1.6782
     - 1.6782
     - 2.0352
     - 2.0295
   * - margin_current_ns (cscd_chain)
     - 1.8693
     - 1.8693
     - 2.4542
     - 2.4531
   * - early_done (cscd_skew)
     - 0
     - 0
     - 0
     - 0
   * - points (cscd_skew)
     - 13
     - 13
     - 13
     - 13
   * - least_margin_ns (cscd_skew)
     - 1.9226
     - 1.9229
     - 2.507
     - 2.507
   * - busy_fell_before_request (cscd_skew)
     - 0
     - 0
     - 0
     - 0
   * - busy_high_at_request (cscd_skew)
     - 0
     - 0
     - 0
     - 0

Over the 30 mismatch samples of cscd_one_gate, samples 8 and 12 raise no BUSY pulse on both decks, and the others
one each.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure over 30 samples at tt (cscd_one_gate)
     - Before
     - After
     - Largest difference in one sample
   * - dc_trip_ua
     - 7.247 to 16.34
     - 7.247 to 16.34
     - 0.004%
   * - peak_ua
     - 33.30 to 36.47
     - 33.08 to 36.62
     - 0.69% (sample 2)
   * - peak_over_trip
     - 2.038 to 4.920
     - 2.024 to 4.920
     - 0.69% (sample 2)
   * - busy_delay_ns, in the 29 samples that print it
     - 1.382 to 1.792
     - 1.382 to 1.794
     - 0.0018 ns
   * - busy_pulses
     - 0 in samples 8 and 12, else 1
     - 0 in samples 8 and 12, else 1
     - none


Second simulation
=================

tests/test_cscd.py compares each figure once with a second simulation or a second measure.

- The DC trip and the step trip at tt against a true DC sweep of the bare sensor, within 2%.
- One gate's peak and BUSY pulse against ngspice measures of a second run of the bench.
- Each DONE of cscd_req_only, the idle current and the absence of DONE in cscd_idle against ngspice measures of
  second runs.
- The burst lag and both chain margins against ngspice measures of second runs, with 90% of the supply standing
  for 90% of the settled swing.
- Three leads of the skew sweep (0, 3 and 6 ns), written by the same generator, against ngspice measures of the
  run that the script reads.
- The committed skew deck against its generator's output.

Liberty and Verilog
===================

The Liberty arcs and the Verilog model describe the sensor of a block with no logic activity. The characteriser
and signoff's logic and arcs checks leave SENSE open, so the pre-bias holds it at its idle level, no current is
sensed, and DONE rises after the request pulse and the hold-off alone. In a handshake DONE also waits until the
sensed current has stayed below the trip for the hold-off, so the REQ to DONE rise in Liberty is the least that a
stage sees. The benches above bound the rest, and a stage's timing through DONE comes from them, not from static
timing.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Arc
     - DONE
     - When
   * - REQ to DONE
     - rises
     - REQ rises while CLR is low
   * - REQ to DONE
     - falls
     - REQ falls
   * - CLR to DONE
     - falls
     - CLR rises while DONE is high

The cell description holds two nodes (Characterisation, States that read other nodes). READY is set while REQ is
low and cleared by CLR while REQ is high, and DONE sets only while REQ is high, CLR is low and READY is set. A CLR
that ends while REQ stays high therefore leaves DONE low, as the arm latch does (review case V2). The Verilog model
keeps the same two levels in two user-defined primitives and does not read SENSE.

SENSE's capacitance in Liberty is its small-signal capacitance at that idle level (Characterisation, Figures). The
sensor's supply current appears in Liberty as leakage, and each arc's internal energy is what the supply gives
beyond it.
