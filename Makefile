PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON := .venv/bin/python
HDL21_PYTHON := .venv-hdl21/bin/python
LIBRARY := yo_inv_x1 yo_tap yo_fill
STICKS := $(foreach cell,$(LIBRARY),cells/$(cell)/$(cell).stick)
BUILT := build/views

.PHONY: all views test signoff clean

all: .venv/done .venv-hdl21/done
	$(PYTHON) -m yokedrail.template --out $(BUILT)/template
	$(PYTHON) -m yokedrail.stick $(STICKS) --gds build/gds --lef $(BUILT)/lef
	$(HDL21_PYTHON) -m yokedrail.schematics.netlist $(BUILT)/spice
	mkdir -p $(BUILT)/verilog
	$(PYTHON) -m yokedrail.array build/gds build/gds/yo_abut_array.gds $(BUILT)/spice $(BUILT)/verilog

# Copy the views just built over the committed ones, after a change to their sources.
views: all
	cp $(BUILT)/template/yo_site.lef $(BUILT)/template/tracks.tcl template/
	cp $(LIBRARY:%=$(BUILT)/lef/%.lef) lef/
	cp $(BUILT)/spice/*.spice spice/
	cp $(BUILT)/verilog/*.v verilog/

.venv/done: requirements.txt
	/usr/bin/python3.11 -m venv .venv
	PIP_NO_CACHE_DIR=1 .venv/bin/python -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

.venv-hdl21/done: scripts/hdl21_venv.sh
	bash scripts/hdl21_venv.sh
	touch $@

test: all
	$(PYTHON) -m pytest -q tests
	$(MAKE) signoff

signoff:
	signoff run signoff/yokedrail.toml
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
