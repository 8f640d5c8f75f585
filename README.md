# yokedrail

yokedrail is a 3.3 V cell library for IHP SG13G2 that ports the current-sensing completion detection of the Manitoba thesis (A Novel Current-Sensing Completion-Detection Circuit Adapted to the Micropipeline Methodology). Every transistor is an sg13_hv_nmos or sg13_hv_pmos, and every cell sits on a row template of our own.

## Use

    make          # builds every view: template files, layouts, LEF, schematics, Liberty, Verilog delays
    make test     # places and routes the block, runs signoff on what was built, runs the tests, prints the CI budget

`make` needs Python 3.11 (Debian's python3.11 and python3.11-venv), the kit under `$PDK_ROOT` (default /opt/pdk), and the tools on PATH that sign-off uses: KLayout, Magic, Netgen, ngspice, OpenROAD, Yosys and Icarus Verilog. It makes two virtual environments: `.venv` for our own tools and `.venv-hdl21` for the schematics, which are written in Hdl21 with ihp-hdl21. Other targets:

| target | what it does |
|---|---|
| `make block` | places and routes the block `blocks/rows` with OpenROAD, writes its GDS and a picture under build/block |
| `make layouts` | builds the template files, layouts, LEF and schematics only, as a planted fault needs |
| `make views` | copies freshly built views over the committed ones after a change to their sources, and writes the characterisation cost |
| `make datasheets` | writes the datasheets from the committed views and the bench figures of the last whole signoff run |

`make test` ends with the CI budget from `python -m yokedrail.projection`: each sign-off group's wall time, each bench's core-minutes, and for each stage the runs and core-minutes now and projected for the complete library, beside its budget in `signoff/budget.toml`. The characterisation, block, sign-off and pytest steps record their wall and CPU time under build/stages, and `.ci/run` adds its build and test stages and the whole run.

The build is incremental: each view is a file target with its true sources, so a second `make` does nothing. Characterisation runs `WORKERS` ngspice processes of one thread each (`make WORKERS=2`, default the number of cores), and prints the count. The tests run on as many pytest-xdist workers. A new cell needs its folder under cells/ (stick file and description), its Hdl21 schematic and its entries in signoff/yokedrail.toml. A cell described with `drawn = false` has its schematic only. After a change to the sensor's devices, run `.venv/bin/python cells/yo_cscd/yo_cscd.py`, which writes the sensor's stick file; a test checks that the committed file is its output.

`make block` takes its floorplan from three variables, named and meant as in the OpenROAD flow scripts and given like `make block CORE_UTILIZATION=50`. Their defaults give the block its five rows of 140 sites. The sensor yo_cscd spans two rows and 117 sites, so a core narrower than that stops the flow in place_double_height.

| variable | default | what it sets |
|---|---|---|
| `CORE_UTILIZATION` | 54 | percent of the core that the netlist's cells fill before taps and fill, with the core rounded to whole rows and sites |
| `CORE_ASPECT_RATIO` | 0.6 | core height over width, before that rounding |
| `PLACE_DENSITY` | 0.7 | target density of global placement, which raises it itself, with a warning, when the cells and taps need more |

## Sign-off

The project needs the `signoff` command, which judges what we built: DRC and LVS in the kit's decks, extraction, LEF, abutment, the routed block, logic, Liberty against fresh simulation, and our benches. Its configuration is `signoff/yokedrail.toml`, which includes the locked specification `signoff/yokedrail.limits.toml`. Only a run whose last line is SIGNOFF PASS is signed off. Everything not met yet stands in `signoff/pending`, which `make test` prints after sign-off.

The tests' second simulations read the last whole signoff run under build/signoff/yokedrail/spec, so `make test` runs signoff first, and a test fails plainly when that run is missing. They compare the figures that the post scripts printed with ngspice's measures of the same waveforms played back (`yokedrail.replay`), and with a short run of just the part of a bench that a figure needs.

## Repository

| path | contents |
|---|---|
| cells/CELL/ | stick file and description of each cell, and the generator of the sensor's stick file |
| template/ | template numbers, site LEF, routing tracks |
| yokedrail/ | the Python package: stick compiler, template writer, schematics, characteriser, Verilog delays, block merge, datasheets |
| lef/, lib/, spice/, verilog/ | committed views |
| blocks/, flow/ | the routed block and its OpenROAD flow |
| benches/ | SPICE decks |
| signoff/ | configuration, locked limits, pending list |
| tests/ | pytest, with tests/cases (our inputs) and tests/fixtures (inputs from elsewhere) |
| doc/ | template, stick format, characterisation, the current sensor, datasheets, design review |
