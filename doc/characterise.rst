Characterisation
================

We characterise each cell with our own ngspice runs on the netlist that ``signoff extract`` writes, at every corner of the locked limits file. ``python -m yokedrail.characterise CELL ...`` writes one whole Liberty library a corner, ``lib/yokedrail_CORNER.lib``.

Cell descriptions
-----------------

Each cell has one description, ``cells/CELL/CELL.toml``, which the Makefile, the schematic writer, the characteriser and the datasheet writer all read. ``python3 -m yokedrail.cells`` lists the cells for the Makefile.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Key
     - Meaning
   * - ``name``, ``ports``
     - The cell's name, which is also its folder's, and its ports in netlist order.
   * - ``characterised``
     - Whether the cell gets Liberty and Verilog delays. Taps and fills do not.
   * - ``drawn``
     - Whether the cell has a stick file and a layout, true unless stated. A cell that is not drawn has its schematic only, and cannot be characterised.
   * - ``[function]``
     - The Liberty function of each output. A port named here is an output.
   * - ``bias``
     - Current pins that are not timed. A number holds the pin at that voltage, such as the IDD pin of a CVSL cell at the sensor's input voltage. ``"open"`` leaves the pin to the cell, such as the SENSE input of yo_cscd, which the sensor biases itself.
   * - ``pairs``
     - The dual-rail input pairs. Both rails of a pair high is not a legal input.
   * - ``legal``
     - Any further condition on the inputs, which the pairs' condition joins.
   * - ``[state]``
     - One node for each stored bit, with the expression that sets it and the one that resets it. The node holds when neither is true. A C-element with clear sets on ``A & B & !CLR`` and resets on ``CLR | !A & !B``. An expression may also read the stored level of any node, as below.
   * - ``[datasheet]``
     - The kit cell the datasheet is set beside, and optionally a notes file, the sign-off rows it quotes and, under ``figures``, the figures that a bench prints, by bench name.

VDD is the power port, VSS the ground port, a held bias pin an ``inout`` current pin, an open bias pin an ``input`` current pin, and every other port that is no output is a signal input.

States that read other nodes
----------------------------

A set or reset expression names inputs and nodes. A node's name stands for the level that the node holds before the inputs move. yo_cscd is written so:

.. code-block:: toml

   [state]
   READY = { set = "!REQ", reset = "REQ & CLR" }
   IDONE = { set = "REQ & !CLR & READY", reset = "!REQ | CLR" }

READY is set while REQ is low and cleared by CLR while REQ is high, so a rising REQ with CLR low sets IDONE, and a CLR that falls while REQ stays high leaves it low.

After each input vector the nodes settle in rounds. Each round sets, resets or holds every node from the inputs and the levels of the round before, and the rounds repeat until no node changes. A node that is not known yet, as at power-up, counts as unknown wherever its two levels would give different results. These make a description an error:

- an expression that names something other than an input or a node, such as an output, a bias pin or a node spelled in another case
- rounds that come back to an earlier set of levels, so that the nodes never settle
- a node that is both set and reset, at any vector and any levels of the nodes it reads

We derive the arcs from this. Every legal input vector and every stored state that it holds, and that some run of single-pin moves reaches from a vector that sets every node, gives a starting point, and every single input edge from there that switches an output is an event. The events of one input and one output make an arc. Its sense is positive where the output moves with the input, negative where it moves against it, and non-unate where both happen. A CVSL arc makes one output edge only, A rising raises Z and A_B rising lowers it, so its timing group holds one delay and one transition table. A description whose input never moves an output, or whose legal key allows no vector, is an error.

A cell with a state gets a Liberty ``statetable`` with one row for each legal vector, and its outputs get ``state_function`` and ``internal_node``. Where the next state of a vector hangs on stored levels, the row is written once for each level of the nodes it reads, and every row gives the settled state, so a reader that looks up the table once a vector gets what the rounds give. yo_cscd's table reads READY only where REQ is high and CLR low. A held bias pin is written as an ``inout`` pin with its capacitance and no arc, and an open one as an ``input`` pin with its capacitance and no arc.

Runs
----

* One transient for each event of an input pin, input slew and corner drives a separate copy of the cell for every output load, and one more transient measures the pin's capacitance. Each copy has its own supply and held bias sources, and it measures every output that the event switches, so Z and ZB of a CVSL gate come from one run. An open bias pin has no source in any copy.
* The copies in one run share its time steps, and copies that differ only in their load switch at the same moments. yo_cscd needs the split. One rising REQ costs a copy of it about 1,200 more time steps than idling, a single run of every copy of REQ ran past the 10-minute limit, and ngspice's analysis of the 25 copies of the rising edge took 463 s in one run and 269 s in five.
* Each event starts at the DC operating point of a vector that sets every stored node, then walks the shortest run of single-pin moves to the event's starting vector. A copy with no moves idles 4 ns before the edge, and every move comes 15 ns before the next, so the edge starts from a settled state. The output is measured for 15 ns after the edge.
* The grid is 5 input slews by 5 output loads. Slews run from 0.02 ns to 1.6 ns and loads from 1 fF to 100 fF. The largest load is the output's max_capacitance.
* The input is a straight ramp. Its 30% to 70% time is the table's slew, so the ramp lasts the slew over 0.4. The moves that lead up to the edge take 0.05 ns.
* ngspice runs with Gear integration, KLU, reltol 1e-3, chgtol 1e-16, trtol 0.15 and a step of at most 100 ps. On the A input of the first-size yo_cvsl_and2 these settings gave delays within 0.1% of a run with a fixed 5 ps step, at a tenth of its time.
* A pool runs one ngspice a worker, one thread each, in a run folder of its own under ``build/characterise``. A run that fails, a line that ngspice ignores, or a measure that gives no value stops the characteriser, and it then writes no Liberty.

Sensor runs
-----------

yo_cscd cost about 500 core-seconds a corner when every copy was a whole sensor walking its run of moves. We measured where that went with ``.option acct``. Device evaluation took 85% of the analysis, which scales with the copies, and the rising REQ took about 1,100 of a deck's 1,415 time steps. The REQ fall and the CLR rise walked that same rising REQ before their own edge, so it ran 15 times a corner. We make the sensor's runs cheap in two ways, and every cell that does not split keeps the runs above.

* The characteriser splits a cell into a core and an output stage where the stage holds at most a quarter of its devices. The stage is the loop of channel-joined groups that holds the outputs, with the groups that drive the loop's gates. In yo_cscd that is the DONE latch and the drivers of set and enable_b, 16 of 125 devices, and no other cell splits. A deck then has one core and a stage for each load. The first stage hangs on the core. Each other stage reads the core's nets through ideal buffers, so that it loads nothing, and drives copies of the core's devices whose gates it drives, on a supply of their own, so that it carries their load. A load's energy and leakage are its stage's and the core's together.
* The buffers sit a gate away from the latch. With them on the latch's own inputs, the 35 fF copy's DONE fell 7.5 ps (0.8%) late at ss, because the load reaches back into enable_b through the Miller charge of the pull-down. With them on the drivers' inputs it fell within 0.2 ps.
* A split cell's events start settled. A settle deck walks each run of moves once, with the same copies as the event decks, and reads every net of every copy 4 ns before the edge would come. Each event deck starts from those voltages with ``.ic``, or from the operating point where the event starts at its own vector, and has its edge 4 ns after its start. The settle deck also measures the leakage before the first move. REQ fall and CLR rise share one settle deck a corner.
* Each copy starts from its own load's state. At ss the 100 fF copy's DONE has reached only 2.5 V of 3 V when its event deck starts, 11 ns after the rising REQ, and one start for every load made its CLR fall 25 ps late.
* Cells that do not split walk their runs as before. A settled start of yo_cvsl_and2 made another of two near-equal events the slowest at one grid point and moved a fall_power entry by 6.4%.

``python -m yokedrail.libdiff OLD NEW`` prints the largest difference of each table kind of each cell. A time may move 1% or 1 ps, whichever is more, and every other figure 1%. It exits 1 when a figure moves more. The run that wrote the committed libraries, with 3 workers on a machine that other ngspice runs shared, moved yo_cscd as below against the libraries of the earlier characteriser, and left every figure of the other cells as it was.

.. list-table::
   :header-rows: 1

   * - Table
     - tt_3p30V_25C
     - ss_3p00V_125C
   * - cell_rise
     - 0.003%, REQ [1][2]
     - 0.002%, REQ [4][0]
   * - cell_fall
     - 0.057%, CLR [4][3]
     - 0.032%, CLR [4][3]
   * - rise_transition
     - 0.073%, REQ [0][1]
     - 0.036%, REQ [0][1]
   * - fall_transition
     - 0.038%, CLR [4][2]
     - 0.039%, REQ [4][1]
   * - rise_power
     - 0.005%, REQ [0][0]
     - 0.006%, REQ [2][1]
   * - fall_power
     - 0.033%, CLR [4][4]
     - 0.025%, CLR [0][3]
   * - pin capacitance
     - 0.029%, CLR rise
     - 0.031%, CLR rise
   * - leakage
     - 0.000%
     - 0.000%

Each entry gives the largest move and the related pin and grid point (slew, load) of its table. The moves also shift the REQ to DONE delay in the Verilog model and the datasheet by 1 ps.

.. list-table::
   :header-rows: 1

   * - yo_cscd
     - tt_3p30V_25C
     - ss_3p00V_125C
   * - Earlier characteriser, 8 workers, machine idle (core-seconds)
     - 504.5
     - 500.9
   * - Split and settled, 3 workers, machine shared (core-seconds)
     - 73.5
     - 68.3

Figures
-------

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - How we measure it
   * - Delay
     - From the input crossing 50% of VDD to the output crossing 50%, in the event with the greatest delay at each grid point.
   * - Transition
     - The output's time from 30% to 70% of VDD, in that same event.
   * - Internal energy
     - The energy that the supply and bias sources deliver from just before the input ramp to 0.5 ns before the copy's end, less leakage over that window, less the load's C V² on each rising output. An event that switches two outputs gives each half.
   * - Leakage
     - The power of the supply and bias sources in the copy with the fastest edge and lightest load, averaged over the half nanosecond that ends 0.5 ns before the edge. One entry for each input vector that sets every stored node.
   * - Pin capacitance
     - The charge that the input source delivers during its own ramp, over VDD, with the grid's fastest slew and 4 fF on each output. The output has hardly begun to move when so fast a ramp ends, so the figure leaves out the Miller charge of the output's swing. The rising edge gives rise_capacitance and the falling edge fall_capacitance. The pin's capacitance is their mean, as in the kit's own libraries. A rising edge that draws no charge, or a falling edge that gives none back, stops the characteriser. ``tests/test_characterise.py`` compares both edges of yo_inv_x1 with an AC run, in which the small-signal capacitance with the output held at its level before the edge is averaged over the swing.
   * - Held bias pin capacitance
     - The charge that a source on the pin delivers while it ramps between 0 V and VDD, over VDD, with the cell idle, so that a mirror output is off.
   * - Open bias pin capacitance
     - The imaginary part of the pin's admittance over 2π f at 1 MHz, from an AC current into the pin at the operating point that the idle cell gives it, with the inputs at the first legal vector. SENSE sits about 0.85 V above VSS at tt and conducts about 0.26 mS, a time constant near 55 ps, so a voltage ramp's charge over its swing would count conduction as well, about half again even for the grid's fastest ramp. The admittance is flat within 0.1% from 100 kHz to 10 MHz. A positive figure is required. ``tests/test_characterise.py`` compares it at tt with the charge that a 1 uA step into the open pin stores, over the step it makes.

Verilog delays
--------------

``python -m yokedrail.verilog`` writes the ``specify`` block of each model from the typical library. Each delay is the arc's cell_rise and cell_fall read at 0.1 ns input slew and 10 fF load, by bilinear interpolation between the four grid points around it. An arc with one table gets one delay, which Verilog then applies to every edge. ``tests/test_verilog.py`` writes the same interpolation out from the four table entries and their weights, and compares.

Cost
----

``doc/characterisation.rst`` holds the core-seconds of the last run that wrote the committed libraries.

CI budget
---------

We hold CI to the budgets of *yokedrail architecture*, section Budgets, so that it fits the two cores of the machine kind. They are core-minutes of CPU, user and system, except the serial part, and ``signoff/budget.toml`` keeps them with the cells and runs that the plan still adds.

* ``.ci/run`` prints the wall and CPU time of its build and test stages and of the whole run, and the part of the run that did not spread over the cores, (N W - C) / (N - 1) for W minutes of wall time and C core-minutes on N cores.
* ``make`` and ``make test`` run characterisation, the block flow, sign-off and pytest through ``python -m yokedrail.stage``, which prints each step's wall and CPU time and records them under build/stages.
* ``make test`` ends with ``python -m yokedrail.projection``, which prints each sign-off group's wall time, each bench's core-minutes, and the table below.

The projection counts runs and their cost.

* Characterisation. The runs are the ngspice logs under build/characterise. The step's CPU time is shared among the cells by their analysis time. A planned cell gets the runs that the characteriser's own rules give its description in ``signoff/budget.toml``, at every corner, each at the cost of a run of the drawn cell it is like, scaled by the ratio of its estimated device count to that cell's extracted one.
* Benches. The runs are those of the last sign-off run, each costing its ngspice analysis time. ngspice counts that time on the clock, so it is CPU time only where every run has a core of its own, as in ``make test``, where sign-off runs one job a core. The planned runs of ``signoff/budget.toml`` cost the mean run of the bench they are like.
* Upset study and demonstrator. Planned runs only, at the cost that ``signoff/budget.toml`` states with its reason.
* Sign-off's other checks (its CPU time less the benches) and pytest grow with the count of characterised cells.
* The serial part is the sum of each recorded step's, so the projection keeps today's.
* The two-core wall time is the serial part and half the rest.

We ran ``.ci/run`` at commit 76688c6 on a clean clone, pinned to two cores with ``taskset -c 0,1``, with an empty HOME and CI set. It passed in 28.2 minutes of wall time and 51.9 core-minutes, with SIGNOFF OPEN and pytest at 1031 passed and 1 xfailed.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Step
     - Wall (s)
     - Core-minutes
     - Budget
   * - build stage
     - 258
     - 7.5
     -
   * - views (build less characterisation)
     - 62
     - 1.00
     - 3
   * - characterisation
     - 196
     - 6.49
     - 15
   * - test stage
     - 1432
     - 44.4
     -
   * - block
     - 116
     - 1.92
     - 3
   * - sign-off, with the benches
     - 1170
     - 37.64
     -
   * - pytest, 2 workers
     - 144
     - 4.75
     - 5
   * - whole run
     - 1690
     - 51.9
     - 90, and 55 minutes wall on two cores
   * - serial part
     - 270
     -
     - 10 minutes wall

Its projection follows. The benches are priced by their analysis time (28.67 core-minutes now), so they are part of sign-off's 37.64. The two-core wall time that the projection gives for today, 28.1 minutes, is within 0.1 minute of the run's.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12

   * - Stage
     - Runs now
     - Core-minutes now
     - Runs, complete
     - Core-minutes, complete
     - Budget
   * - views
     - 1
     - 1.00
     - 1
     - 1.00
     - 3
   * - characterisation
     - 216
     - 6.49
     - 550
     - 13.00
     - 15
   * - benches
     - 122
     - 28.67
     - 198
     - 44.07
     - 25
   * - upset study
     - 0
     -
     - 7,280
     - 466.67
     - 25
   * - demonstrator
     - 0
     -
     - 2
     - 6.00
     - 6
   * - block
     - 1
     - 1.93
     - 1
     - 1.93
     - 3
   * - sign-off's other checks
     - 1
     - 8.96
     - 1
     - 22.41
     -
   * - pytest
     - 1
     - 4.75
     - 1
     - 11.87
     - 5
   * - whole
     -
     - 51.80
     -
     - 566.94
     - 90
   * - serial part (wall)
     -
     - 4.40
     -
     - 4.40
     - 10
   * - two cores (wall)
     -
     - 28.1
     -
     - 285.7
     - 60

The benches are over their budget today, and the sensor benches miss the 5 core-minutes set for them (*Current sensor*, section Cost). The other stages fit. For the complete library, characterisation still fits, while the benches come to 44.1 core-minutes and pytest, taken to grow with the count of characterised cells, to 11.9. The upset study, priced as a plain bisection of every node, breaks its budget by a factor of 19 and takes the whole run past 90 core-minutes. Each stage over its budget, now or in the projection, has a ``plan:budget`` row in signoff/pending.
