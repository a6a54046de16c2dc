PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/tinshade.toml
VIN ?= 0.013

.PHONY: all setup rtl cells run test signoff interstage sine clean

all: rtl cells

setup: build/.setup

build/.setup: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# LOGIC
rtl: build/rtl/ctrl.vvp build/rtl/replay.vvp

build/rtl/ctrl.vvp: rtl/ctrl_cosim.sv rtl/ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/ctrl_cosim.sv rtl/ctrl.sv

build/rtl/replay.vvp: benches/replay_cosim.sv benches/replay.sv rtl/ctrl_cosim.sv rtl/ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -s replay_cosim -o $@ $^

# GENERATED NETLISTS
cells: cells/fe_core.spice rtl/ctrl_cosim.spice

cells/fe_core.spice: scripts/gen_fe_core.py
	$(PYTHON) scripts/gen_fe_core.py $@

rtl/ctrl_cosim.spice rtl/ctrl_cosim.sv benches/replay_cosim.sv: scripts/gen_cosim.py rtl/ctrl.sv
	$(PYTHON) scripts/gen_cosim.py

# MAIN JOB
run: setup all
	$(SIGNOFF) sim $(CONFIG) dc --corner tt --at vin=$(VIN)
	@grep -h "^codes\|^mean_v\|^err_pct" build/signoff/tinshade.sim.dc/spec/dc/*/command.log

test: setup all
	$(PYTHON) -m pytest -q tests

signoff: setup all
	$(SIGNOFF) run $(CONFIG)

interstage: setup all
	$(PYTHON) scripts/interstage_report.py

# SINE RECORD
# About 25 minutes of CPU a corner, so it stays out of CI and its results are kept in the docs.
sine: setup all
	$(SIGNOFF) sim $(CONFIG) sine -j 2 --corner ss_cold,ff_hot --out build/sine
	$(SIGNOFF) sim $(CONFIG) sine --corner tt --out build/sine_tt

clean:
	rm -rf build

# DRAWN CORE
.PHONY: layout layout-image
all: layout

layout: build/gds/fe_core.gds

build/gds/fe_core.gds: layout/fe_core.py scripts/gen_fe_core.py
	mkdir -p build/gds
	klayout -zz -r layout/fe_core.py -rd output=$@

layout-image: build/gds/fe_core.gds
	klayout -zz -r layout/plot_fe_core.py -rd gds=build/gds/fe_core.gds -rd png=doc/fe_core_layout.png

# CROSSED CORNERS
# Not run in CI. Each block's shortest bench once at the crossed corners of benches/crossed.toml:
# the blocks' own benches, the pairs on the short converter bench, the interstage path trimmed as a
# die is trimmed (at its process and passives, 1.8 V and 27 C), the whole converter for the DC row
# and the settling margin, and the routed conversion control at the kit's crossed cell corners.
CROSSED := benches/crossed.toml
CROSSED_CORNERS := ss_n40_1v62_rclow,ss_n40_1v98_rclow,ff_125_1v62_rclow,ff_125_1v62_rchigh,tt_27_1v8_rchigh,tt_27_1v8_rclow
CROSSED_JOBS ?= 6

.PHONY: crossed
crossed: setup all
	-$(SIGNOFF) sim $(CROSSED) festep fecomp becomp integ_gain startup joins --corner $(CROSSED_CORNERS) -j $(CROSSED_JOBS) --out build/crossed/blocks
	-$(SIGNOFF) sim $(CROSSED) coupling interstage --corner $(CROSSED_CORNERS) -j $(CROSSED_JOBS) --out build/crossed/path
	-$(SIGNOFF) sim $(CROSSED) dc --corner $(CROSSED_CORNERS) --at vin=-1.05 -j $(CROSSED_JOBS) --out build/crossed/converter
	-$(SIGNOFF) sim $(CROSSED) settle --corner $(CROSSED_CORNERS) -j $(CROSSED_JOBS) --out build/crossed/settle
	-$(PYTHON) -m tinshade.flow crossed

# DATASHEET
# Not run in CI. dc-sweep converts nine DC inputs at tt on the transistors (about 15 minutes of
# CPU). datasheet-table writes the datasheet's figure table from the values table of a whole
# sign-off run, named by RUN, and datasheet-plots redraws its PNGs.
DC_SWEEP_INPUTS := -1.15,-0.9,-0.6,-0.3,0.013,0.3,0.6,0.9,1.15
VALUES ?= build/signoff/tinshade/spec/values.csv
RUN ?= the sign-off run of this tree
DC_RUN ?= make dc-sweep, tt, extracted core

.PHONY: dc-sweep datasheet-table datasheet-plots
dc-sweep: setup all
	$(SIGNOFF) sim $(CONFIG) dc --corner tt --at vin=$(DC_SWEEP_INPUTS) -j 2 --out build/dc_sweep

datasheet-table: setup
	$(PYTHON) -m tinshade.datasheet $(VALUES) "$(RUN)" doc/datasheet_table.rst

SWEEP_RUN ?= make sweep, tt, model

datasheet-plots: setup
	$(PYTHON) scripts/datasheet_plots.py dc build/dc_sweep/spec/dc doc/datasheet_dc_error.png --run "$(DC_RUN)"
	$(PYTHON) scripts/datasheet_plots.py spectrum build/sweep/spectrum.csv doc/datasheet_spectrum.png --run "$(SWEEP_RUN)"
	$(PYTHON) scripts/datasheet_plots.py sndr build/sweep/sweep.csv doc/datasheet_sndr.png --run "$(SWEEP_RUN)"

# CONVERSION CONTROL
.PHONY: logic flow
logic: setup all
	$(PYTHON) -m tinshade.logic rtl
	$(PYTHON) -m tinshade.logic reset

flow: setup
	$(PYTHON) -m tinshade.flow

# MODEL SWEEP
# Not run in CI. SNDR of the model from -80 to 0 dBFS and its spectrum at -6 dBFS, at tt, from one
# set of block simulations. Both tables are written to build/sweep.
.PHONY: sweep
sweep: setup all
	$(SIGNOFF) sim $(CONFIG) sweep --corner tt --out build/sweep
	cp $$(find build/sweep/spec -name sweep.csv) $$(find build/sweep/spec -name spectrum.csv) build/sweep/
