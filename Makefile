# acabridge build, runs and tests

PYTHON_SYSTEM ?= /usr/bin/python3
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIG := signoff/acabridge.toml
CONFIGS := signoff/cdac.toml $(CONFIG)
TYPICAL := tt_1p20V_27C
LAYOUT := build/layout/cdac.gds

COSIM := build/cosim/sar_logic_cosim.so
RTL := rtl/sar_logic.sv rtl/sar_logic_cosim.sv

.PHONY: all venv cosim layout plot tables sim test pytest signoff clean

all: cosim

venv: $(VENV)/.done

$(VENV)/.done:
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

test: pytest signoff

clean:
	rm -rf build
