# acabridge build, runs and tests

PYTHON_SYSTEM ?= /usr/bin/python3
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIG := signoff/acabridge.toml
CONFIGS := signoff/cdac.toml $(CONFIG) signoff/crossings.toml
TYPICAL := tt_1p20V_27C
LAYOUT := build/layout/cdac.gds

COSIM := build/cosim/sar_logic_cosim.so
RTL := rtl/sar_logic.sv rtl/sar_logic_cosim.sv

.PHONY: all venv cosim model layout plot tables sim test pytest signoff crossings linearity datasheet-plots flow reset-test clean

all: cosim model

venv: $(VENV)/.done

# the package list is in this file, so a change to it reinstalls
$(VENV)/.done: Makefile
	$(PYTHON_SYSTEM) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check pytest numpy gdstk matplotlib
	touch $@

# Verilator library for d_cosim
# Verilator options must follow "--", or ngspice parses them as its own.
# --x-initial-edge applies a reset that is low from time zero at once,
# because Verilator starts every flop at 0 and would wait for a clock edge.
COSIM_FLAGS := --top-module sar_logic_cosim --x-initial-edge

cosim: $(COSIM)

$(COSIM): $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- $(COSIM_FLAGS) $(addprefix ../../,$(RTL))
	mv build/cosim/.so $@

# Behavioural model with the SAR logic. The benches run the Verilator build, which is about a
# hundred times faster than Icarus on a 4096-sample sine; the Icarus build serves the unit tests.
# --x-initial-edge gives the reset state at time zero, as for the cosim library.
MODEL_SOURCES := model/acabridge_model.sv model/convert_tb.sv rtl/sar_logic.sv
MODEL_HEADERS := model/converter.svh
MODEL := build/model/convert build/model/convert.vvp

model: $(MODEL)

build/model/convert: $(MODEL_SOURCES) $(MODEL_HEADERS)
	rm -rf build/model/verilator && mkdir -p build/model
	verilator --binary --timing --x-initial-edge -Wno-ZERODLY --top-module convert_tb -Imodel -Mdir build/model/verilator \
		-o convert $(MODEL_SOURCES) >build/model/verilator.log 2>&1 || { tail -20 build/model/verilator.log >&2; exit 1; }
	mv build/model/verilator/convert $@

build/model/convert.vvp: $(MODEL_SOURCES) $(MODEL_HEADERS)
	mkdir -p build/model
	iverilog -g2012 -Imodel -o $@ $(MODEL_SOURCES)

tables:
	python3 scripts/tables.py --out tables

# the CDAC array, redrawn on every call because it takes a second
layout: venv
	python3 layout/cdac.py --out $(LAYOUT)

# picture of the array, with KLayout's Python module
plot: layout
	@test -n "$(PYTHON_EXE)" || { echo "set PYTHON_EXE to a Python with the klayout module" >&2; exit 1; }
	$(PYTHON_EXE) layout/plot.py $(LAYOUT) doc/cdac_layout.png

# whole circuit at typical, the eight codes of the input set
sim: venv cosim layout
	signoff sim $(CONFIG) adc --corner $(TYPICAL)

pytest: venv cosim model
	python3 -m pytest -q tests

# every configuration runs, and any failure fails the target
signoff: venv cosim model layout
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# Short benches at the supply and temperature crossings that the locked corners leave out, and at the
# passive crossings of signoff/crossings.toml. Outside CI; each crossing's figures go to
# build/crossings/NAME.log, and every crossing runs even when one before it fails.
SHORT_BENCHES := tg_switch cdac_settling cdac_tracking cdac_drift cdac_steps comparator_decision comparator_offset
JOBS ?= 3

crossings: venv cosim layout
	mkdir -p build/crossings
	status=0; \
	run() { name=$$1; shift; signoff sim "$$@" $(SHORT_BENCHES) --samples 0 -j $(JOBS) \
		--out build/crossings/$$name > build/crossings/$$name.log 2>&1 || status=1; }; \
	run ss_1p08V_105C $(CONFIG) --corner ss_1p08V_m40C --at temp=105; \
	run ss_1p32V_m40C $(CONFIG) --corner ss_1p08V_m40C --at vdd=1.32; \
	run ss_1p32V_105C $(CONFIG) --corner ss_1p08V_m40C --at vdd=1.32 --at temp=105; \
	run ff_1p08V_105C $(CONFIG) --corner ff_1p32V_105C --at vdd=1.08; \
	run ff_1p08V_m40C $(CONFIG) --corner ff_1p32V_105C --at vdd=1.08 --at temp=-40; \
	run ff_1p32V_m40C $(CONFIG) --corner ff_1p32V_105C --at temp=-40; \
	run ss_1p08V_m40C_bcs signoff/crossings.toml --corner ss_1p08V_m40C_bcs; \
	run ff_1p32V_105C_wcs signoff/crossings.toml --corner ff_1p32V_105C_wcs; \
	exit $$status

# DNL and INL of the model from a slow ramp, with the parameters that the model bench takes from its
# block runs at one corner (make linearity LINEARITY_CORNER=ss_1p08V_m40C), into
# build/linearity/CORNER/dnl_inl.csv
LINEARITY_CORNER ?= $(TYPICAL)

linearity: venv cosim model layout
	rm -rf build/linearity/$(LINEARITY_CORNER)
	signoff sim $(CONFIG) model --corner $(LINEARITY_CORNER) --out build/linearity/$(LINEARITY_CORNER)/bench
	python3 -m acabridge.linearity build/linearity/$(LINEARITY_CORNER)/bench/spec/model/$(LINEARITY_CORNER)/model.params \
		build/linearity/$(LINEARITY_CORNER)

# Curves of the datasheet, from the run folders of the last `make signoff` (or a clean clone's CI run,
# SPEC=path/build/signoff/acabridge/spec) and of `make linearity` at the slow corner. Outside CI.
SPEC ?= build/signoff/acabridge/spec
LINEARITY_TABLE ?= build/linearity/ss_1p08V_m40C/dnl_inl.csv

datasheet-plots: venv
	python3 scripts/datasheet_plots.py $(SPEC) $(LINEARITY_TABLE) doc

# SAR logic through the stock OpenROAD flow into build/flow, then the logic bench on the routed netlist
# and the power from its activity, with every figure (about 8 minutes, one core)
flow:
	bash flow/run.sh build/flow

# Icarus reset test of the SAR logic
reset-test:
	mkdir -p build/reset
	iverilog -g2012 -o build/reset/logic_reset.vvp rtl/sar_logic.sv benches/logic_reset.sv
	vvp -N build/reset/logic_reset.vvp

test: pytest signoff

clean:
	rm -rf build
