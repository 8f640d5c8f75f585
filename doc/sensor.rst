==================
Current sensor
==================

yo_cscd raises DONE when the CVSL logic on its SENSE net has stopped drawing current. It follows the
current-sensing completion detector of the thesis (*A Novel Current-Sensing Completion-Detection Circuit
Adapted to the Micropipeline Methodology*, chapter 3.1 and figures 3.1 and 3.3), built from sg13_hv_nmos and
sg13_hv_pmos alone, with no resistor, ideal source or bias pin. The cell is double height, 56.16 by 15.12 um, and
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

Every device has the template's length of 0.45 um. Where a part needs a longer channel for matching, it is built of
branches of two devices in series with one gate. The schematic is ``yo_cscd`` in yokedrail/schematics/cells.py and
has 120 devices.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Part
     - Devices (um)
     - Role
   * - Bias branch
     - PMOS diode of two branches of 1.2, two in series; NMOS diodes 1.2 over 1.2
     - A diode stack from VDD to VSS. From each corner's own temperature to -55 C its current changes by 14% or
       less, about as the current that a gate's diode PMOS lets through, so the trip changes little at -55 C.
   * - Pre-bias
     - two branches of PMOS 1.5, two in series, from the bias
     - A standing current into SENSE, which keeps the input diode conducting and SENSE at a low impedance.
   * - Input mirror
     - NMOS diode and mirror, five branches of 1.2 each, two in series
     - SENSE enters the diode, and the mirror copies pre-bias plus sensed current 1:1 into the comparison node.
   * - Reference
     - four branches of PMOS 1.2, two in series, from the bias
     - Pre-bias plus trip current into the comparison node.
   * - Clamped comparator
     - inverter 2.0 / 0.4, NMOS follower 1.6, PMOS follower 2.0
     - A Traff-style current comparator. Source followers driven by the inverter output hold the comparison node
       near the inverter threshold, so a burst of 16 gates cannot pull it to a rail. The skewed inverter puts its
       threshold near the level at which the PMOS follower holds the node with no sensed current, so a short
       pulse need not first pull the node across a dead band.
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
     - one stage of NOR and inverter, 1.0 / 0.5
     - A high BUSY clears it at once, and a low BUSY ripples through it.
   * - Arm and DONE latches
     - NOR latches, 1.0 / 0.5
     - The pulse sets the arm latch. DONE sets once the arm latch is set, the delayed REQ is high (so the pulse is
       over) and the hold-off has run out. CLR or a low REQ resets both latches.

The trip current is the difference between the reference and the pre-bias, about 41 and 26 uA at tt in a DC run
of the schematic's bias, mirrors and reference. The series branches give the mirrors and the bias twice the
template's channel length and four times a single device's area, so the trip spreads over 8.8 to 15.2 uA in 30
mismatch samples at tt. With no sensed current the comparison node rests 0.12 to 0.14 V above the level at which the
inverter output crosses VDD/2, at both corners and at -55 C, in a slow current ramp into the bare extracted sensor
that is not committed (design review, case M3).

The comparator recovers about 1.2 ns at tt after the sensed current falls below the trip, and that recovery already
covers the end of an edge that the current no longer shows, so one hold-off stage suffices. DONE rises at least
1.38 ns after the last output of the chain in every run below, and a 16-gate burst keeps 0.53 ns of its 3 ns lag
at tt. A wide input diode keeps SENSE from rising towards VDD in a burst, which shortens its tail, and the high
slicer threshold lets BUSY fall earlier.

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
     - Bias NMOS diodes, bias PMOS diode, reference, pre-bias, input mirror, clamp, comparator inverter, slicer,
       buffer and the BUSY gates, the empty stretch where two nets cross to the top row, then the hold-off.
   * - Top
     - Request inverter, delay chain, request pulse, enable, arm latch, the empty stretch, set gate and DONE
       latch.

- The generator places groups of devices that share poly columns from left to right. It turns a group so that its
  supply contact is shared with the next group where it can.
- Metal1 runs horizontally on the tracks between the NMOS and PMOS devices of each row, tracks 5 to 12 in the
  bottom row and 23 to 32 in the top row. Metal2 straps run vertically from each drain or source contact to its
  net's track, and gate contacts sit on the net's track. pulse and idle_b cross between the rows on Metal2 in the
  empty stretch.
- Devices in the bottom row are at most 1.2 um (NMOS) and 1.5 um (PMOS) wide, because a wider device raises the
  lowest or lowers the highest free track for the whole row.
- A search picks each net's track, most constrained net first, in a fixed order and within a fixed count of steps.
  It keeps M1.b to the next track beside each via pad, which stands 0.175 um from a wire on the next track, and
  M2.b between straps of different nets.
- The input diode and mirror are five branches each of two 1.2 um devices in series, in the order diode, mirror,
  mirror, diode, twice, then diode and mirror, so that they share every source contact and match. The node inside a
  branch needs no contact, so the two devices of a branch sit at the plain poly pitch.
- The clamp NMOS drains to VDD and the clamp PMOS to VSS. Their contacts reach the rail on Metal2 straps, since a
  Metal1 bar across the other band would cut every track. Every strap to a rail ends 0.55 um off it, because the
  power grid lands its own Via1 and Metal2 on the middle of each rail.
- A substrate tie runs along each VSS rail and a well tie along the VDD rail (design review R12). The block flow
  removes the taps under the placed sensor.
- SENSE has its pin in the bottom row, and REQ, CLR and DONE in the top row, each on a Metal2 track crossing. BUSY
  has a label.
- The last P+ active stands NW.c1 (0.62 um) inside the right edge, so the cell's own NWell encloses it with nothing
  beside it. That sets the width at 117 sites.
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

Every bench loads each gate output with 12.3 fF. A lone gate with 2 fF on each output gives a shorter pulse, and
the comparator misses it at both corners, at 25/125 C and at -55 C. A chain of such gates still holds BUSY
through its ripple, because each stage's pulse begins before the last one ends. signoff/pending lists the lone gate
as ``plan:miss:one_gate_light_load`` (design review, case X2).

A pipeline must hold CLR for longer than the completion path of the stage that drives REQ, so that REQ is low
before CLR ends. The sensor itself needs CLR for the CLR-to-DONE delay in the table below. A CLR pulse shorter
than the completion path can end with REQ still high, and then DONE stays low until the next rising REQ.

yo_cvsl_and2's mirror is assumed at its drawn 2:1 ratio (diode 1.2 um, mirror 2.4 um). The cvsl_sense bench
still sets that gate, into a stand-in for the sensor's input, against the schematic prototype's trip (5.8 uA at tt
and 3.2 uA at ss). The cscd_one_gate bench judges one gate against this sensor's own trip.

Figures
=======

Every figure below comes from one ``signoff run signoff/yokedrail.toml`` of 2026-12-21, the sign-off step of
``make test``, on the extracted yo_cscd and yo_cvsl_and2. Figures without a row are those that the benches print
beside their row figures. Every row of the sensor is met, at both corners, at -55 C and over the mismatch samples.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (bench)
     - tt_3p30V_25C
     - ss_3p00V_125C
     - Row
   * - DC trip current, mean of a 1.5 us ramp up and down (cscd_trip)
     - 12.12 uA
     - 5.19 uA
     -
   * - Smallest step that raises BUSY within 100 ns, in steps of 1% (cscd_trip)
     - 12.12 uA
     - 5.19 uA
     -
   * - step_vs_dc_pct (cscd_trip)
     - 0.0002
     - 0.012
     - trip_agreement, at most 5
   * - One gate's sensed peak (cscd_one_gate)
     - 33.9 uA
     - 17.8 uA
     -
   * - peak_over_trip (cscd_one_gate)
     - 2.79
     - 3.42
     - one_gate_peak, at least 2
   * - busy_pulses (cscd_one_gate)
     - 1
     - 1
     - one_gate_busy, at least 1
   * - Longest delay from a gate's input edge to BUSY (cscd_one_gate)
     - 1.39 ns
     - 2.18 ns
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
     - 0.71 ns
     - 1.12 ns
     -
   * - REQ rise to DONE rise with no logic activity (cscd_req_only)
     - 3.30 ns
     - 5.36 ns
     -
   * - CLR rise to DONE fall (cscd_req_only)
     - 0.29 ns
     - 0.45 ns
     -
   * - false_done over 1 us of idle logic (cscd_idle)
     - 0
     - 0
     - idle_false_done, at most 0
   * - quiescent_over_trip, 1 us after the last transition (cscd_idle)
     - 1.9e-7
     - 1.2e-4
     - idle_quiescent, at most 0.25
   * - Sensor supply current, idle (cscd_idle)
     - 140 uA
     - 66 uA
     -

The step and the DC trip agree to within the step size. At both corners the step of 100% of the ramp trip raised
BUSY within its 100 ns window and the step of 99% did not, so the figure resolves the trip to 1%. The two ramp
crossings lie 3.1% (tt) and 9.2% (ss) apart, so a single ramp of this speed would read a few percent off. The
request pulse ends 2.37 ns (tt) and 3.90 ns (ss) after REQ rises, 0.98 ns and 1.72 ns after BUSY has risen from the
slowest gate edge.

Every pipeline stage pays the sensor's supply current. It is lower than the first prototype's 182 uA (tt) and
102 uA (ss). The bias branch, the pre-bias, the reference and the comparator's inverter, which sits near its
threshold by design, carry nearly all of it.

At -55 C the same runs give these figures, on the rows that end in ``_cold``.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (bench), -55 C
     - tt_3p30V_25C
     - ss_3p00V_125C
     - Row
   * - DC trip current (cscd_trip)
     - 13.48 uA
     - 4.16 uA
     -
   * - step_vs_dc_pct (cscd_trip)
     - 0.0003
     - 0.00006
     - trip_agreement_cold, at most 5
   * - One gate's sensed peak (cscd_one_gate)
     - 37.0 uA
     - 17.5 uA
     -
   * - peak_over_trip (cscd_one_gate)
     - 2.74
     - 4.17
     -
   * - busy_pulses (cscd_one_gate)
     - 1
     - 1
     - one_gate_busy_cold, at least 1
   * - Longest delay from a gate's input edge to BUSY (cscd_one_gate)
     - 1.19 ns
     - 1.69 ns
     -
   * - false_done over 1 us of idle logic (cscd_idle)
     - 0
     - 0
     - idle_false_done_cold, at most 0
   * - Sensor supply current, idle (cscd_idle)
     - 160 uA
     - 68 uA
     -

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
     - 1.86
     - 3.56
     - done_after_outputs, at least 0
   * - margin_current_ns, DONE rise after the current's last fall below the trip (cscd_chain)
     - 2.02
     - 3.59
     - done_after_current, at least 0
   * - lag_ns, DONE rise after the last of 32 outputs (cscd_burst)
     - 2.47
     - 4.64
     - burst_lag_typical, at most 3 at tt, and burst_lag_slow, at most 6 at ss
   * - early_done over 13 leads (cscd_skew)
     - 0
     - 0
     - skew_early_done, at most 0
   * - Least margin of DONE over the last output (cscd_skew)
     - 1.93 ns
     - 3.55 ns
     -
   * - Leads at which x's BUSY fell before REQ rose, and at which BUSY was still high as REQ rose (cscd_skew)
     - 8 and 2
     - 4 and 4
     -
   * - margin_output_ns at -55 C (cscd_chain)
     - 1.50
     - 2.74
     - done_after_outputs_cold, at least 0
   * - margin_current_ns at -55 C (cscd_chain)
     - 1.68
     - 2.76
     - done_after_current_cold, at least 0
   * - early_done over 13 leads at -55 C (cscd_skew)
     - 0
     - 0
     - skew_early_done_cold, at most 0
   * - Least margin of DONE over the last output at -55 C (cscd_skew)
     - 1.55 ns
     - 2.76 ns
     -
   * - Leads at which x's BUSY fell before REQ rose, and at which BUSY was still high as REQ rose, at -55 C
       (cscd_skew)
     - 9 and 1
     - 6 and 3
     -

The hold-off and the request pulse are those of the first benches (0.71 and 1.88 ns at tt, 1.12 and 3.16 ns at
ss). The chain shows what the hold-off and the comparator's recovery cover. With the trip at about a third of one
gate's peak, the sensed current falls below the trip late in the edge, 0.16 ns (tt) and 0.03 ns (ss) before the
last output reaches 90%. DONE rises 2.02 ns (tt) and 3.59 ns (ss) after that fall, the comparator's recovery plus
the hold-off, which leaves 1.86 ns and 3.56 ns after the last output. The burst lag keeps 0.53 ns of its 3 ns at tt.
At -55 C the first operand of the skew sweep raises BUSY on its own at both corners, so completion there rests on
sensing and not only on the request pulse.

Mismatch
========

Three rows run benches over 30 mismatch samples with fixed seeds, and every sample must hold: one_gate_mismatch
runs cscd_one_gate at tt, and done_after_outputs_mismatch_cold and done_after_current_mismatch_cold run cscd_chain
at -55 C at both corners. signoff samples the typical corner unless a row names its corners, so the two chain rows
name both. In the sign-off run above every sample held.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure over 30 samples
     - cscd_one_gate, tt, 25 C
     - cscd_chain, tt, -55 C
     - cscd_chain, ss, -55 C
   * - dc_trip_ua
     - 8.79 to 15.19
     - 9.02 to 17.53
     - 1.89 to 6.16
   * - peak_over_trip
     - 2.28 to 3.80
     -
     -
   * - busy_pulses
     - 1 in every sample
     -
     -
   * - margin_output_ns
     -
     - 1.38 to 1.73
     - 2.36 to 3.83
   * - margin_current_ns
     -
     - 1.61 to 1.81
     - 2.55 to 3.45

Cost
====

Each sensor deck ends its analyses with ``rusage time``, and ``make test`` prints the sum of ngspice's analysis
times of each bench (Characterisation, section CI budget). ``python -m yokedrail.benchcost
build/signoff/yokedrail/spec BENCH ...`` splits the same time by corner and mismatch samples. ngspice counts this
time on the clock, so it grows when other jobs share the cores.

Most of a run goes to evaluating the device models, so a deck costs its transistor count times its Newton
iterations. The extracted sensor holds 130 transistors and each yo_cvsl_and2 15. The iterations gather at input
edges, BUSY flips and the supply ramp, and on the slow current ramps the step limit sets the time points.

- Where idle gates serve only as load on SENSE (cscd_one_gate, cscd_chain and cscd_skew), one of them stands in
  for all. A 0 V source meters its IDD current into SENSE, and a current-controlled source, Fidle, adds that
  current once for each of the others. Every idle gate sees the same nodes, so in a nominal run this is the full
  net. In a mismatch sample the copies carry the mismatch of the gate that stands in, not their own.
  tests/test_cscd.py checks that the stand-in counts every idle gate of each deck.
- The step limits are 1 ns in cscd_one_gate and cscd_idle, 0.5 ns in cscd_chain, 2 ns in cscd_skew, 5 ns and
  2 ns in the two runs of cscd_trip, and 0.5 ns in cscd_req_only and cscd_burst. Edges and BUSY flips set their
  own steps. The comparator's slow flip on a ramp stops a run with "timestep too small" at a longer limit:
  cscd_idle at tt and -55 C with 2 ns, cscd_chain at tt and 25 C with 5 ns, and one of its 60 mismatch samples at
  -55 C with 1 ns.

We compared the decks as they stand with the full decks of sixteen gates and with the longer step limits, on the
extracted sensor at both corners, at 25/125 C and at -55 C, in ngspice runs with sign-off's model header that are
not committed. Every figure agreed within 1% or 0.02 ns where both runs converged, and counts agreed exactly.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Deck compared
     - Figures compared
     - Largest difference
     - Runs not compared
   * - cscd_one_gate with sixteen gates
     - dc_trip_ua, peak_ua, peak_over_trip, busy_pulses, busy_delay_ns
     - peak_ua 0.44% (tt)
     -
   * - cscd_chain with sixteen gates
     - dc_trip_ua, margin_output_ns, margin_current_ns
     - margin_current_ns 0.006 ns (ss)
     -
   * - cscd_skew with sixteen gates
     - all five
     - least_margin_ns 0.0006 ns (ss -55 C)
     - tt at 25 C, where the post script refused the full deck's table for a repeated time point
   * - cscd_chain at a 5 ns limit
     - dc_trip_ua, margin_output_ns, margin_current_ns
     - margin_current_ns 0.006 ns (ss)
     - tt at 25 C, which stopped
   * - cscd_idle at a 2 ns limit
     - dc_trip_ua, false_done, quiescent_ua, quiescent_over_trip
     - quiescent_ua 0.016% (ss -55 C)
     - tt at -55 C, which stopped

In the two-core ``.ci/run`` of commit 76688c6 the sensor benches took 24.0 core-minutes, of which the 64 runs of
cscd_chain took 14.1 and the 34 of cscd_one_gate 3.9 (*Characterisation*, section CI budget). signoff/pending lists
the excess over the budget as plan:budget:sensor_benches.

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
