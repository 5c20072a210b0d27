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

.PHONY: all venv cosim layout plot tables sim test pytest signoff crossings flow reset-test clean

all: cosim

venv: $(VENV)/.done

# the package list is in this file, so a change to it reinstalls
$(VENV)/.done: Makefile
	$(PYTHON_SYSTEM) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check pytest numpy gdstk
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

pytest: venv cosim
	python3 -m pytest -q tests

# every configuration runs, and any failure fails the target
signoff: venv cosim layout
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

# SAR logic through the stock OpenROAD flow into build/flow, with its figures (2 minutes, one core)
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
