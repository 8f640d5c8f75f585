# Developers

- The kit is `$PDK_ROOT/ihp-sg13g2`. We read its files where they lie and copy none into the repository. Rule values come from its `sg13g2_tech_default.json` at run time.
- `signoff run signoff/yokedrail.toml` is the sign-off. We write no check that it makes. What is not met yet has a row in `signoff/pending`, with its reason in plain words. A row under which nothing fails is removed.
- `signoff/yokedrail.limits.toml` is the locked specification, copied unchanged from the shared lock.
- Our own checks and measurements are product code with tests: a case just past each limit, unequal values in both orders where code picks a worst, and a missing or garbled input, which must fail.
- A test that fails stays in and is listed in `signoff/pending` as a miss of our own.
- Generated files say in their first line what generated them. `make views` rewrites them, and sign-off's rebuilt check compares them with fresh builds.
- We commit sources, small LEF and Liberty, short reports and datasheets. We never commit GDS, waveforms, extraction output, routed results or logs.
- Test inputs we write go in tests/cases, and files from elsewhere in tests/fixtures.
- Each cell is described once, in cells/CELL/CELL.toml, which the Makefile, the schematic writer, the characteriser and the datasheet writer read. A new cell needs its folder under cells/, its Hdl21 schematic and its entries in signoff/yokedrail.toml.
- Verilog models sit between `celldefine` and `endcelldefine` under `default_nettype none`, like the kit's models, with VDD and VSS under `ifdef USE_POWER_PINS`. Block netlists connect the power pins under the same guard.
- CI must fit two cores. Each stage has a budget in core-minutes in `signoff/budget.toml`, and `make test` ends with the projection of the complete library's CI (`python -m yokedrail.projection`). A stage over its budget, now or in the projection, has a `plan:budget` row in `signoff/pending` with its figure. A cell leaves the planned cells of `signoff/budget.toml` once it is characterised.
- A cheaper deck, stand-in load or solver setting is kept only where every figure it feeds agrees with the earlier one within 1% or 0.02 ns (Liberty within 1% or 1 ps, `python -m yokedrail.libdiff`), and the note that owns the figures records the comparison and its run.
