=============
Design review
=============

This table keeps the findings of the review of the architecture, as listed in
*Design review of the architecture*, sections "Serious findings" and "Minor
findings". Each row gives the failing case, its severity, the fix we made in
*yokedrail architecture*, and the test or run that covers it. A row whose test
is not built yet names the part that will carry it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - One switching gate gives about 9 fC of mirrored charge in a 0.4 ns
       pulse, and a SENSE node of about 100 fF filters it below a 10 uA trip.
       A ripple of lone gates (00 + 00 then 01 + 01) never raises BUSY, so
       DONE follows the request alone and a stale sum is captured.
     - serious
     - We pre-bias SENSE and add the same current to the reference, clamp the
       comparison node and size the mirror ratio so that one gate on a fully
       loaded SENSE net raises BUSY. DONE is also judged against the logic
       outputs.
     - The cvsl_sense bench sets yo_cvsl_and2's mirror against the schematic
       prototype's trip (row cvsl_sense_peak, at least 2). The cscd_one_gate
       bench of yo_cscd (rows one_gate_peak and one_gate_busy) passes on the
       extracted sensor, and so does its cscd_chain bench. Single-bit
       ripple vectors at ss in the demonstrator bench yo_demo_add2 are not
       built yet and are listed in signoff/pending.
   * - R2
     - In the return to zero the CVSL logic holds and draws no current, so
       DONE could fall only through a request stage too small to trip the
       sensor. The second register never clears and the pipeline stops after
       one result.
     - serious
     - DONE is cleared as soon as REQ falls, so nothing is sensed in the
       return to zero. The request stage fires on a rising REQ only and
       injects a stated charge.
     - The cscd_req_only bench of yo_cscd (row req_only), which passes on the
       extracted sensor.
   * - R3
     - CVSL outputs hold through the spacer, so the carry C-element of the
       second register keeps its value and the second vector is never
       captured. The zero-delay Verilog model hides this.
     - serious
     - Every rail pair entering the second register (S0, S1 and the carry)
       passes a DONE gate, six gates in all.
     - The ``[[fault]]`` entry for the carry bypass, which the demonstrator
       bench yo_demo_add2 must catch. Neither is built yet, and both are
       listed in signoff/pending.
   * - R4
     - With 32 gates on one sensor the summed 1/t tail falls below the trip
       only after 1.3 ns, and a comparison node pulled to 0 V needs about
       16 fC to recover. DONE lag comes to about 4.5 to 4.8 ns at tt and
       10 ns at ss, against limits of 3 ns and 6 ns.
     - serious
     - The design point is 16 sensed gates a sensor, and the comparison node
       is clamped. The lag row is stated for a burst of that many gates
       switching together, and idle is measured 1 us after the last
       transition.
     - The cscd_burst bench (rows burst_lag_typical and burst_lag_slow) and
       the cscd_idle bench (row idle_quiescent) of yo_cscd pass on the
       extracted sensor.
   * - R5
     - A trip band of 5 to 20 uA allows a trip above one gate's peak current.
       The comparator integrates charge, so a step bench with a 10 ns window
       reads 17% high and a 200 ns ramp reads 38% high.
     - serious
     - The reference is a replica of one CVSL mirror branch, so the trip
       tracks gate current, and the one-gate ratio row replaces the band. The
       trip is the DC transfer point of a slow sweep, and the step bench uses
       a window of at least 100 ns.
     - The cscd_trip bench of yo_cscd, which compares the two trips within
       5% (row trip_agreement) and passes on the extracted sensor.
   * - R6
     - In every held state of the sensor DONE already equals REQ, so a strike
       flips nothing and a fixed bisection returns its upper bound. The kit
       latch at 1.2 V, searched over a range chosen for 3.3 V nodes, returns
       its lower bound.
     - serious
     - Both bounds are simulated first, and a node outside them is recorded
       as above or below, never as a value. Each cell has its own bounds, and
       sensor strikes also land inside the evaluation window, where a DONE
       rise before the logic current ends is a failure.
     - The upset study and its own tests, which cover both end cases and the
       least-charge pick in both orders. The study is not built yet and is
       listed in signoff/pending.
   * - R7
     - The stage budgets add to at least 65 minutes on a 2-core machine,
       which is over the CI limit.
     - serious
     - Budgets are stated in core-minutes of CPU for each stage, from counts
       of runs, with a serial part in wall minutes (*yokedrail architecture*,
       section Budgets). CVSL arcs measure both outputs in one run, and CI
       prints each stage's wall and CPU time.
     - Partly covered. ``.ci/run`` of commit 76688c6 on a clean clone,
       pinned to two cores, passed in 28.2 minutes and 51.9 core-minutes
       (*Characterisation*, section CI budget). One ngspice run measures
       every output that an input edge moves, so a CVSL arc measures Z and
       ZB together. The projection of the complete library breaks 60
       minutes on two cores through the upset study, which is not built
       yet, so the row stays in signoff/pending.
   * - R8
     - With 20% and 80% slew thresholds the upper point (2.64 V at tt,
       2.40 V at ss) lies on the part of a CVSL rising edge that creeps as
       VDDV recharges. There a 5% change in time is a 2 mV change in level,
       so slews cannot re-simulate within tolerance.
     - serious
     - Slew thresholds are 30% and 70%, and arcs start from a settled
       operating point. The cvsl_level row keeps the CVSL high level 1 ns
       after an edge at least 0.3 V above the upper threshold at every corner.
     - The characteriser and our Liberty use 30% and 70%, and every arc
       starts from a settled operating point. The cvsl_level bench serves the
       row cvsl_high_margin, and tests/test_level.py compares its figure with
       a plain ngspice measure. The first-size yo_cvsl_and2 misses the row,
       which stands in signoff/pending until the restorer lands.
   * - R9
     - CVSL outputs drive static C-elements and completion gates, whose PMOS
       then sit at a Vsg of about 0.6 V. The library also has no OR cell for
       the rail-pair tests.
     - minor
     - The DONE gates are yo_dcvs_and2 cells, which are CVSL without the
       mirror and swing fully, so the second register sees full swing. A
       static yo_nor2 tests the rail pairs.
     - The logic benches of yo_dcvs_and2 and yo_nor2 and the demonstrator
       bench yo_demo_add2. They are not built yet and are listed in
       signoff/pending.
   * - R10
     - A CVSL gate fed with spacer inputs at power-up, or at a DC operating
       point, can sit in its symmetric state. The next level then conducts
       through both trees, about 66 uA a gate.
     - minor
     - Benches start from a ramped supply, the reset sequence and one valid
       token. Cell vectors hold the spacer for a long time at ss.
     - The CVSL benches cvsl_level, cvsl_spacer and cvsl_sense ramp the
       supply and set a valid token before they measure. cvsl_spacer holds
       both pairs in the spacer for 1 us after each valid word (row
       cvsl_spacer_hold). Sign-off's logic check walks valid, spacer and
       valid vectors. The benches of yo_cscd ramp the supply and set the
       reset token too. The demonstrator bench yo_demo_add2 is not built yet
       and is listed in signoff/pending.
   * - R11
     - Sign-off would not judge yo_fill, yet the template acceptance needs the
       abutment array of inverter, tap and fill clean in the kit's DRC.
     - minor
     - yo_fill is listed as a cell with no logic, and the abutment array is
       listed as a cell of its own.
     - Sign-off lists yo_fill and yo_tap with the bench tie_cells as their
       reason. It lists yo_abut_array as a cell of its own with
       ``row = false``, so the kit's DRC judges it.
   * - R12
     - The tap checkerboard can leave no two-row gap wide enough for the
       double-height sensor.
     - minor
     - yo_cscd carries its own ties, and the tap distance is derived from
       LU.a and LU.b.
     - yo_tap ends a row on its own because its ties sit 0.62 um (NW.e1)
       inside its sides, and template/template.toml sets the tap distance to
       36 um. yo_cscd has a substrate tie along each VSS rail and a well tie
       along its VDD rail. The flow removes the taps under the placed sensor,
       and sign-off's routed check passes on the block that holds it.
   * - R13
     - The ORFS platform's track file swaps the Metal1 and Metal2 pitches, the
       tracks next to the rails cannot hold a pin, and a contacted poly pitch
       of about 0.83 um does not land gate contacts on Metal2 tracks.
     - minor
     - template/tracks.tcl states the tracks, and the platform file is never
       sourced. Gates with a pin sit on a 0.96 um pitch.
     - tests/test_template.py reads template/tracks.tcl in OpenROAD and checks
       the Metal1 and Metal2 pitch and offset. The stick compiler rejects a
       pin statement that does not name a Metal2 track crossing on the Metal1
       pin tracks, so gate pins sit on Metal2 tracks.

Open
====

Each finding whose test or run is not built yet, R1, R3, R6, R7, R9 and R10,
has a row of its own in signoff/pending, named ``plan:review:`` followed by
the finding. Of the cases of the second review, S2 stands there as
``plan:review:S2``, and S1 is met.

Second review of the plan
=========================

A second reading of the plan and the specification found three more cases.
Nothing was simulated for them. By our reading, each case holds for the plan as written. Every
part that a case concerns is still unbuilt, so we state the rule that the part
must follow and keep the case open in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 34 26

   * - Case
     - Failing case
     - Rule for the part
     - Covered by
   * - S1
     - Operands that arrive apart let a BUSY fall from the first operand's
       activity set DONE after REQ rises, before the second operand's current
       has reached the comparator. R2 then takes a partial sum.
     - DONE sets only from an armed state, which the end of the request
       pulse sets, and that pulse outlasts the worst delay from data to BUSY.
       A bench of yo_cscd sweeps the second operand's arrival across the BUSY
       fall.
     - The cscd_skew bench of yo_cscd (row skew_early_done), which passes on
       the extracted sensor.
   * - S2
     - A strike with REQ and DONE low can raise a false DONE pulse that opens
       the DONE gates while R2 is empty, and the upset study counts a false
       DONE only inside the evaluation window.
     - The study also strikes every sensor node with REQ low and DONE low,
       counts any DONE pulse there as a failure, and includes that charge in
       the least charge of the row cscd_false_done.
     - The upset study, not built yet.
   * - S3
     - A CVSL cell holds its outputs in the spacer, but a model that names
       only the true inputs computes new outputs there, and a legal key that
       makes each pair switch together hides the difference.
     - The CVSL Verilog models read both rails of each pair and hold when
       neither tree conducts. The legal key excludes only both rails high, and
       the vectors run valid, spacer and valid in turn on the extracted cell.
     - The Verilog model of yo_cvsl_and2 holds in a user-defined primitive,
       and the Liberty holds in a statetable. tests/test_models.py runs the
       model in Icarus over every legal move from every held state and
       compares it with the cell description. Sign-off's logic check walks
       valid, spacer and valid vectors on the extracted cell with
       ``legal = "!(A & A_B) & !(B & B_B)"``, and the ``[[fault]]``
       cvsl_pair_swap_both (the swap in stick file and schematic) must fail
       it.

Measured on the drawn cells
===========================

These cases come from measurements of the first drawn cells and from the
review of the CVSL restorer and the DONE rule, as listed in *Design review of
the architecture*, sections "Measured after the first cells" and "Review of
the CVSL restorer and the DONE rule". L1 was found by sign-off's logic check
on the first-size yo_cvsl_and2.

.. list-table::
   :header-rows: 1
   :widths: 6 34 34 26

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - M1
     - The first-size yo_cvsl_and2 charges a rising output through the
       diode, and 1 ns after the 50% crossing the output stood 0.03 V below
       70% of VDD at tt and 0.15 V below it at ss (bench cvsl_level).
     - A weak restorer on each output, two series PMOS from VDD gated by the
       opposite output, finishes the edge from VDD.
     - The cvsl_level bench and the row cvsl_high_margin on the extracted
       cell at both corners. tests/test_level.py compares the bench's figure
       with a plain ngspice measure.
   * - M2
     - The characteriser integrated the input current from 0.5 ns before the
       edge to 14 ns after it, which counts the Miller charge that the input
       supplies while the output swings. yo_inv_x1 read 5.31 fF at tt, against
       a small-signal input capacitance of about 4.4 fF with the input low and
       3.8 fF with it high.
     - We integrate the input current over the input's own ramp alone, at the
       grid's fastest slew, and write rise_capacitance, fall_capacitance and
       their mean as the pin's capacitance.
     - tests/test_characterise.py compares yo_inv_x1's rise and fall
       capacitance with an AC run of the same netlist within 3%. The AC
       figures of the two edges lie more than 6% apart, so swapped figures
       fail.
   * - L1
     - In the spacer hold nothing drove the low output of the first-size
       yo_cvsl_and2. A rising A with B in the spacer coupled ZB up to 0.52 V
       at tt and 0.41 V at ss on sign-off's 2 fF load, which the logic check
       reads as neither 0 nor 1.
     - A keeper NMOS on each output, gated by the opposite output, holds the
       low output. With the cross-coupled PMOS it makes a pair of
       cross-coupled inverters on VDDV.
     - Sign-off's logic check of yo_cvsl_and2 at both corners, and the
       cvsl_spacer bench (row cvsl_spacer_hold), which holds each valid state
       through 1 us of spacer.
   * - V1
     - The restorer's part of a rising edge is not sensed, so DONE can rise
       before the last output reaches 90% of its swing.
     - DONE rises only after BUSY has stayed low for a designed hold-off,
       one NOR and inverter stage after the comparator's recovery (*Current
       sensor*, section Circuit).
     - The cscd_chain bench (rows done_after_outputs and
       done_after_current) and the cscd_skew bench (row skew_early_done) of
       yo_cscd, which pass on the extracted sensor.
   * - V2
     - A REQ held high through a reset sets DONE when CLR falls, with no
       request pulse and no sensing.
     - An armed state, set by the end of the request pulse and cleared by CLR
       or a low REQ, and a stated least CLR width.
     - The cscd_idle bench of yo_cscd (row idle_false_done), which passes on
       the extracted sensor, and the CLR pulse of the cscd_req_only bench,
       after which DONE stays low while REQ stays high.
   * - V3
     - The upset study never strikes inside the request pulse with BUSY low,
       nor counts a DONE drop while REQ and DONE are high.
     - Strikes inside the request pulse, and a DONE drop with REQ and DONE
       high counts as a false DONE.
     - The upset study, not built yet.
   * - V4
     - A CVSL tree with a shared node (yo_cvsl_xor2) can leave an output at
       about 13% of VDD by charge sharing in the spacer.
     - A keeper on each output, as L1 gave yo_cvsl_and2, or a tree with no
       shared node left charged.
     - The logic check of yo_cvsl_xor2, not drawn yet.

Open cases stand in signoff/pending as ``plan:review:V3`` and
``plan:review:V4``.

Measured at the third review
============================

These cases were measured on the extracted cells of commit accca5c, as
listed in *Design review of the architecture*, sections "Measured at the
third review" and "Review of the repairs and of the rest of the core". This
table holds the cases about the sensor at -55 C and under mismatch and the two
about CI time. The sensor's place at a core edge, the bench scripts' broken
waveforms and the CVSL level margin get their rows with the repairs that cover
them. The sensor's rows were met in the signoff run of ``make test`` of
2026-12-21 on the extracted second sensor circuit.

.. list-table::
   :header-rows: 1
   :widths: 6 34 34 26

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - M3
     - At -55 C one switching gate raised no BUSY pulse at tt or ss. The trip,
       set by a stack of NMOS switches, doubled from 125 C to -55 C while the
       gate's peak stayed flat, and the idle comparison node rested 0.27 to
       0.37 V past the level at which the inverter output crosses VDD/2,
       which a 0.5 ns pulse could not cross.
     - A bias of a PMOS diode over two NMOS diodes, whose current falls
       slightly at cold, and a comparator inverter skewed so that its
       threshold lies near the node's idle level (*Current sensor*, section
       Circuit).
     - Rows one_gate_busy_cold, done_after_outputs_cold,
       done_after_current_cold, skew_early_done_cold and
       idle_false_done_cold.
   * - M4
     - Over 30 mismatch samples 2 at tt and 2 at ss raised no BUSY for one
       gate. The trip was the difference of 30 to 50 uA currents from single
       devices and spread from 7.2 to 16.3 uA at tt.
     - Mirror and bias devices of two in series for matching, and the
       comparator above. The trip spans 8.8 to 15.2 uA over the 30 samples at
       tt.
     - Row one_gate_mismatch, and rows done_after_outputs_mismatch_cold and
       done_after_current_mismatch_cold, the chain over 30 samples at -55 C
       at both corners.
   * - M5
     - The trip ramp stopped with "timestep too small" at the comparator's
       flip at tt and -55 C, so the row had no figure.
     - The second comparator converges on the trip bench. The chain and idle
       benches take step limits of 0.5 ns and 1 ns, with which every run at
       -55 C finished.
     - Row trip_agreement_cold and every run at -55 C of the signoff run.
   * - C1
     - In the eight-stage chain at ss and -55 C, 8 of 30 mismatch samples
       raised DONE up to 5.1 ns early, because the trip doubled at cold and
       spread up to 19 uA.
     - The second sensor circuit of M3 and M4.
     - Rows done_after_outputs_mismatch_cold and
       done_after_current_mismatch_cold.
   * - M7
     - CI used 95 core-minutes at accca5c. yo_cscd's characterisation took
       24.7 of the 29.4 core-minutes of characterisation, the 30 mismatch
       samples of cscd_one_gate about 25, and pytest 10.5 minutes on one
       worker, so CI on two cores passed 60 minutes before the rest of the
       library was in.
     - Budgets in core-minutes of CPU (*yokedrail architecture*, section
       Budgets). yo_cscd is characterised as one core with an output stage
       for each load, from settled starts. One idle gate stands in for the
       idle load on SENSE in cscd_one_gate, cscd_chain and cscd_skew. pytest
       runs on xdist workers, and its second simulations are short runs.
     - ``.ci/run`` of commit 22e0897 on two cores: 13.4 minutes and 25.1
       core-minutes, with characterisation at 4.27, the benches at 11.46 and
       pytest at 2.99 core-minutes. yo_cscd takes 2.4 of characterisation,
       and its Liberty moved by at most 0.073% (*Characterisation*, section
       Sensor runs). The sensor benches and samples miss the 5 core-minutes
       set for them, and signoff/pending holds
       ``plan:budget:sensor_benches``.
   * - W2
     - About 17 minutes of CI did not spread over the cores, and the rows at
       -55 C, six more characterised cells, the upset study and the
       demonstrator add at least 40 core-minutes, about 76 minutes on two
       cores.
     - Budgets from counts of runs times their measured cost, a serial
       budget of 10 minutes, and a projection of the complete library's CI
       at every landing.
     - ``python -m yokedrail.projection`` at the end of ``make test``, and
       its table in *Characterisation*, section CI budget. The projection
       prices the upset study at 467 core-minutes against its 25, so
       signoff/pending holds ``plan:budget:upset`` and
       ``plan:budget:whole``.

Review of the second sensor circuit
===================================

The review had the specification, the locked limits and the design of the
second sensor circuit before it was laid out, and nothing else. Its cases
were worked by calculation and with schematic decks of the sensor and
yo_cvsl_and2. Nothing ran on layout.

.. list-table::
   :header-rows: 1
   :widths: 6 34 34 26

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - X1
     - An AND2 whose input edge arrives from an unsensed source as an
       eight-stage chain's BUSY falls gets DONE before its output reaches
       90%, early by 0.13 to 0.26 ns.
     - None. An edge from outside the sensed block after REQ rises breaks the
       bundling that S1 assumes, and every later edge comes from a sensed
       gate, whose ripple the chain rows judge. A hold-off of about 2 ns would
       break the 3 ns lag at tt.
     - Rows skew_early_done and the chain rows, with their cold and mismatch
       rows.
   * - X2
     - One gate with 2 fF on each output, in place of the benches' 12.3 fF,
       raises no BUSY at tt or ss, at 25/125 C or -55 C, and 4 of 30 samples
       at tt miss it in schematic decks that are not committed. Its current
       stays above the trip for only 0.4 to 0.6 ns.
     - Open. A chain with 3 fF on each output still holds BUSY through its
       ripple, with DONE at least 1.44 ns after its last output over 30
       samples at -55 C at both corners.
     - ``plan:miss:one_gate_light_load`` in signoff/pending. The figures come
       from cscd_one_gate and cscd_chain with the lighter loads on the
       extracted sensor, runs that are not committed.
   * - X3
     - A DC operating point at tt and -55 C with no current into SENSE does
       not converge in ``.dc`` without node sets.
     - None. The sensor benches start from a ramped supply, and the trip
       bench's ramps and steps converge.
     - Row trip_agreement_cold.

