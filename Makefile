# Spicla sample-and-hold: simulation, sizing and sign-off
VENV := build/venv
PYTHON := $(VENV)/bin/python3
PYPI_PACKAGES := numpy pytest matplotlib gdstk
SYSTEM_PYTHON := $(shell command -v python3)
# benches that signoff runs as "python3 ..." get the venv's
export PATH := $(abspath $(VENV))/bin:$(PATH)
export PIP_NO_CACHE_DIR := 1
export PIP_DISABLE_PIP_VERSION_CHECK := 1

CONFIG := signoff/spicla.toml
CONFIGS := signoff/spicla.toml signoff/ota.toml signoff/spicla_sh.toml
CORNER ?= tt
CORNERS := tt ss_cold ss_hot ff_hot
FUNCTION_RUN = build/signoff/spicla.sim.function/spec/function/$(CORNER)
BLOCK_BENCHES := ota_loops switch_ron clk_timing
# device probes (@m): on the schematic, whose operating point a C-only extraction keeps
PROBE_BENCHES := ota_window

.PHONY: sim test pytest signoff pending venv layout layout-plot lef plots gmid sizing blocks strongest crossings restarts schematic model noise datasheet clean

# MAIN JOB: the whole S/H at one corner (nominal devices), ramp and step, held samples, figures and a plot
sim: layout
	signoff sim $(CONFIG) function --corner $(CORNER) --samples 0
	cat $(FUNCTION_RUN)/post.log
	$(PYTHON) benches/plot_function.py $(FUNCTION_RUN) build/sim/function_$(CORNER).png

# CI: unit tests, then the sign-off of every configuration, then the open items
test: layout pytest signoff pending

# MODEL AND NOISE at one corner: parameters from block runs, the model in Icarus, the noise estimate
model: layout
	signoff sim $(CONFIG) model --corner $(CORNER)

noise: layout
	signoff sim $(CONFIG) noise --corner $(CORNER)

# DATASHEET: results table and plots from the last sign-off run of signoff/spicla.toml (make signoff)
DATASHEET_RUN := build/signoff/spicla/spec/model/tt
datasheet: venv
	$(PYTHON) -m spicla.datasheet
	$(PYTHON) benches/plot_datasheet.py $(DATASHEET_RUN) doc

# PYTHON PACKAGES from PyPI, in a venv of the checkout, made once
venv: $(VENV)/.installed

$(VENV)/.installed:
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install -q $(PYPI_PACKAGES)
	touch $@

pytest: venv
	$(PYTHON) -m pytest -q

# the three configurations side by side (the models one alone takes most of the time); each log
# is printed whole once all have ended
signoff: venv
	@mkdir -p build/logs
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  (signoff run $$config > build/logs/signoff-$$name.log 2>&1; echo $$? > build/logs/signoff-$$name.status) & \
	done; wait
	@failed=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); cat build/logs/signoff-$$name.log; \
	  [ "$$(cat build/logs/signoff-$$name.status)" = 0 ] || failed=1; \
	done; exit $$failed

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# PLOTS IN doc/: the function run at tt and the layouts
plots: layout-plot
	$(MAKE) sim CORNER=tt
	cp build/sim/function_tt.png doc/function_tt.png

# LAYOUT: every leaf and the macro (build/layout/*.gds), the macro's LEF and blackbox (build/lef)
layout: venv
	$(PYTHON) layout/spicla_sh.py

layout-plot: layout
	$(PYTHON) layout/plot.py build/layout/spicla_ota.gds doc/ota_layout.png
	$(PYTHON) layout/plot.py build/layout/spicla_sh.gds doc/spicla_sh_layout.png

# LEF: the committed abstract views follow the built ones (signoff's rebuilt check compares them)
lef: layout
	cp build/lef/spicla_sh.lef build/lef/spicla_sh.v lef/

# SIZING
gmid: venv
	$(PYTHON) sizing/gmid.py

sizing: gmid
	$(PYTHON) sizing/ota.py
	$(PYTHON) sizing/switches.py
	$(PYTHON) sizing/clkgen.py
	$(PYTHON) sizing/antenna.py

# BLOCK BENCHES at every corner (figures only; no row judges them)
blocks: venv
	for bench in $(BLOCK_BENCHES); do for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) $$bench --corner $$corner || exit 1; done; done
	for bench in $(PROBE_BENCHES); do for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) $$bench --corner $$corner --schematic || exit 1; done; done

# THE SAME ROWS ON THE SCHEMATICS (no wiring), for comparison with the drawn leaves:
# build/schematic.toml is signoff/spicla.toml without the leaves' layouts; not a sign-off
schematic: venv
	sed '/^layout = /d; /^parasitics = /d; s/^include = .*/&\nname = "spicla_schematic"/' $(CONFIG) > build/schematic.toml
	signoff run build/schematic.toml --only spec || \
	  echo "make schematic: figures only; its verdict fails on the rows that signoff/pending holds for spicla"

# STRONGEST CASE: the PPFB loop gain and the S/H margins at code 7 with ff devices, high res and
# cap and 130 nA into iref, over vdd and temp, from the ff_hot header (not in CI); fails if the
# point of largest L is not the loops bench's strongest case (spicla/strongest.py)
STRONGEST_OUT := build/strongest
strongest: layout
	signoff sim $(CONFIG) strongest --corner ff_hot --out $(STRONGEST_OUT) -j 3; status=$$?; \
	  cat $(STRONGEST_OUT)/spec/strongest/ff_hot/table.txt; exit $$status

# CROSSINGS: block benches and the function deck once where the corners' ranges cross (not in CI)
crossings: layout
	$(PYTHON) benches/crossings.py

# RESTARTS of the whole macro at every crossing of process, supply and temperature, codes 0, 3
# and 7, 70 and 130 nA, another step bound and gmin; table in build/restarts/summary.txt
restarts: layout
	$(PYTHON) benches/restarts.py

clean:
	rm -rf build
