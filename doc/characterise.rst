Characterisation
================

We characterise each cell with our own ngspice runs on the netlist that ``signoff extract`` writes, at every corner of the locked limits file. ``python -m yokedrail.characterise CELL ...`` writes one whole Liberty library a corner, ``lib/yokedrail_CORNER.lib``. A cell's arcs are named in ``cells/CELL/CELL.arcs.toml``, with its port order, the Liberty function of each output, and one entry for each arc with its sense.

Runs
----

* One transient for each arc and corner drives a separate copy of the cell for every grid point and every side state, each copy with its own supply source. The copies share nothing but the input ramps.
* The grid is 5 input slews by 5 output loads. Slews run from 0.02 ns to 1.6 ns and loads from 1 fF to 100 fF. The largest load is the output's max_capacitance.
* The input is a straight ramp. Its 30% to 70% time is the table's slew, so the ramp lasts the slew over 0.4.
* Every copy starts from the DC operating point with its inputs at their first level and idles for 4 ns before the first edge. Edges come 15 ns apart, so each starts from a settled state.
* A pool runs one ngspice a worker, one thread each, in a run folder of its own under ``build/characterise``. A run that fails, a line that ngspice ignores, or a measure that gives no value stops the characteriser, and it then writes no Liberty.

Figures
-------

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - How we measure it
   * - Delay
     - From the input crossing 50% of VDD to the output crossing 50%, in the side state with the greatest delay.
   * - Transition
     - The output's time from 30% to 70% of VDD, in that same side state.
   * - Internal energy
     - The supply energy from just before the input ramp to just before the next one, less leakage over that window, less the load's C V² on a rising output.
   * - Leakage
     - The supply current of the copy with the fastest edge, averaged over the half nanosecond that ends 0.5 ns before an edge, times VDD. One entry for each input state.
   * - Pin capacitance
     - The charge that the input source delivers over one edge, over VDD, with a 0.06 ns edge and 4 fF on the output. The pin's capacitance is the larger of rise and fall.

Verilog delays
--------------

``python -m yokedrail.verilog`` writes the ``specify`` block of each model from the typical library. Each delay is the arc's cell_rise and cell_fall read at 0.1 ns input slew and 10 fF load, by bilinear interpolation between the four grid points around it. ``tests/test_verilog.py`` writes the same interpolation out from the four table entries and their weights, and compares.

Cost
----

``doc/characterisation.rst`` holds the core-seconds of the last run that wrote the committed libraries. The whole library must fit in 40 core-minutes.
