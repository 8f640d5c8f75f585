PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON := .venv/bin/python
STAGE := $(PYTHON) -m yokedrail.stage
HDL21_PYTHON := .venv-hdl21/bin/python
WORKERS ?= $(shell nproc)
BUILT := build/views
VENVS := .venv/done .venv-hdl21/done

# CELLS
# The cell descriptions decide what is built, so the system Python reads them before any venv exists.
DESCRIBE := PYTHONPATH=. python3 -m yokedrail.cells
CELLS := $(shell $(DESCRIBE) all)
DRAWN := $(shell $(DESCRIBE) drawn)
CHARACTERISED := $(shell $(DESCRIBE) characterised)
DATASHEETS := $(shell $(DESCRIBE) datasheets)
ifeq ($(strip $(CELLS)),)
$(error the cell descriptions under cells/ cannot be read; run $(DESCRIBE) all)
endif
ARRAY_CELLS := yo_inv_x1 yo_tap yo_fill
CORNERS := tt_3p30V_25C ss_3p00V_125C
TYPICAL := tt_3p30V_25C

# VIEWS
TEMPLATE := $(BUILT)/template/yo_site.lef $(BUILT)/template/tracks.tcl
LAYOUTS := $(DRAWN:%=build/gds/%.gds)
LEFS := $(DRAWN:%=$(BUILT)/lef/%.lef)
SCHEMATICS := $(BUILT)/spice/written
ARRAY := build/gds/yo_abut_array.gds $(BUILT)/spice/yo_abut_array.spice $(BUILT)/verilog/yo_abut_array.v
EXTRACTED := $(CHARACTERISED:%=build/extracted/%.spice)
LIBRARIES := $(CORNERS:%=$(BUILT)/lib/yokedrail_%.lib)
MODELS := $(CHARACTERISED:%=$(BUILT)/verilog/%.v)

# CODE
STICK_CODE := $(wildcard yokedrail/stick/*.py) yokedrail/template.py $(wildcard yokedrail/kit.py)
CHARACTERISE_CODE := yokedrail/characterise.py yokedrail/cells.py yokedrail/views.py $(wildcard yokedrail/kit.py)

.PHONY: all layouts views datasheets block build-block test signoff clean

all: layouts $(LIBRARIES) $(MODELS)

# Layouts, LEF and schematics only, which a planted fault rebuilds before sign-off judges it.
layouts: $(TEMPLATE) $(LAYOUTS) $(LEFS) $(SCHEMATICS) $(ARRAY)

$(TEMPLATE) &: template/template.toml yokedrail/template.py | $(VENVS)
	$(PYTHON) -m yokedrail.template --out $(BUILT)/template

.SECONDEXPANSION:
build/gds/%.gds $(BUILT)/lef/%.lef: cells/$$*/$$*.stick template/template.toml $(STICK_CODE) | $(VENVS)
	$(PYTHON) -m yokedrail.stick $< --gds build/gds --lef $(BUILT)/lef

$(SCHEMATICS): $(wildcard yokedrail/schematics/*.py) $(foreach cell,$(CELLS),cells/$(cell)/$(cell).toml) yokedrail/cells.py | $(VENVS)
	$(HDL21_PYTHON) -m yokedrail.schematics.netlist $(BUILT)/spice
	touch $@

$(ARRAY) &: $(ARRAY_CELLS:%=build/gds/%.gds) yokedrail/array.py yokedrail/kit.py | $(VENVS)
	mkdir -p $(BUILT)/spice $(BUILT)/verilog
	$(PYTHON) -m yokedrail.array build/gds build/gds/yo_abut_array.gds $(BUILT)/spice $(BUILT)/verilog

# Sign-off extracts against the committed schematic, so a cell is extracted again when either changes.
build/extracted/%.spice: build/gds/%.gds spice/%.spice
	signoff extract signoff/yokedrail.toml $*

$(LIBRARIES) build/characterise/cost.rst &: $(EXTRACTED) $(foreach cell,$(CHARACTERISED),cells/$(cell)/$(cell).toml) $(CHARACTERISED:%=$(BUILT)/lef/%.lef) \
		signoff/yokedrail.limits.toml $(CHARACTERISE_CODE) | $(VENVS)
	@echo "characterisation: $(WORKERS) workers"
	$(STAGE) characterisation -- $(PYTHON) -m yokedrail.characterise $(CHARACTERISED) --lef $(BUILT)/lef --out $(BUILT)/lib \
		--cost build/characterise/cost.rst --workers $(WORKERS)

$(BUILT)/verilog/%.v: $(BUILT)/lib/yokedrail_$(TYPICAL).lib verilog/%.v yokedrail/verilog.py yokedrail/views.py | $(VENVS)
	$(PYTHON) -m yokedrail.verilog $< $(BUILT)/verilog verilog/$*.v

# Copy the views just built over the committed ones, after a change to their sources.
# install -C leaves an unchanged file and its time alone, so the copies do not make their own sources look new.
views: all
	install -C -m 644 $(TEMPLATE) template/
	install -C -m 644 $(LEFS) lef/
	install -C -m 644 $(BUILT)/spice/*.spice spice/
	install -C -m 644 $(BUILT)/verilog/*.v verilog/
	install -C -m 644 $(LIBRARIES) lib/
	install -C -m 644 build/characterise/cost.rst doc/characterisation.rst

# Datasheets that quote bench figures read them from the last whole signoff run.
datasheets:
	$(foreach cell,$(DATASHEETS),$(PYTHON) -m yokedrail.datasheet $$($(DESCRIBE) datasheet $(cell)) &&) true

.venv/done: requirements.txt
	rm -rf .venv
	/usr/bin/python3.11 -m venv .venv
	PIP_NO_CACHE_DIR=1 .venv/bin/python -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

.venv-hdl21/done: scripts/hdl21_venv.sh
	bash scripts/hdl21_venv.sh
	touch $@

# The flow reads the committed LEF and merges the built layouts, so it needs no Liberty.
block: layouts
	$(STAGE) block -- $(MAKE) --no-print-directory build-block

# OpenROAD exits 0 after a failed command, so the flow's last line is required.
build-block:
	rm -rf build/block
	mkdir -p build/block
	PYTHONPATH=. $(PYTHON) flow/template.py template/template.toml > build/block/template.tcl
	openroad -exit -no_splash flow/rows.tcl > build/block/rows.log 2>&1; \
	grep -q '^block finished$$' build/block/rows.log || { tail -n 20 build/block/rows.log; echo "error: the flow stopped early; see build/block/rows.log"; exit 1; }
	grep '^block ' build/block/rows.log
	$(PYTHON) -m yokedrail.block build/block/rows.def build/gds build/block/rows.gds build/block/rows.png

# The tests run after sign-off, because datasheets that quote bench figures are compared with its run, and the
# second simulations measure its waveforms.
# Tests that share a module fixture carry one xdist_group, so loadgroup runs that fixture on one worker only.
test: all
	$(MAKE) signoff
	$(STAGE) pytest -- $(PYTHON) -m pytest -q -n $(WORKERS) --dist loadgroup tests
	$(PYTHON) -m yokedrail.projection

signoff: all block
	$(STAGE) signoff -- signoff run signoff/yokedrail.toml
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
