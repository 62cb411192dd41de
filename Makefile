# Kalvault build and checks

PDK_ROOT ?= /opt/pdk
KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3

CONTROL := build/kalvault_ctrl.spice
COSIM := build/kalvault_trim_cosim.vvp
LAYOUT := build/layout/column.gds

.PHONY: all setup test checkerboard checkerboard-fine crossings signoff ci clean layout-picture

all: $(CONTROL) $(COSIM) $(LAYOUT)

# control logic on sky130_fd_sc_hd, as a SPICE subcircuit for the macro benches
build/kalvault_ctrl.json: rtl/kalvault_ctrl.sv scripts/kalvault_ctrl_synth.tcl
	mkdir -p build
	yosys -q -l build/kalvault_ctrl.yosys.log -c scripts/kalvault_ctrl_synth.tcl

$(CONTROL): build/kalvault_ctrl.json scripts/spice_netlist.py
	$(PYTHON) scripts/spice_netlist.py $< $(KIT_CELLS) kalvault_ctrl $@

# trim search and control for d_cosim
$(COSIM): rtl/kalvault_trim_cosim.sv rtl/kalvault_trim.sv rtl/kalvault_ctrl.sv
	mkdir -p build
	iverilog -g2012 -o $@ $^

# drawn column, klayout.db
$(LAYOUT): layout/column.py
	mkdir -p build/layout
	$(PYTHON_EXE) layout/column.py $@

# the layout picture in doc/, committed
layout-picture: $(LAYOUT)
	$(PYTHON_EXE) layout/column_png.py $(LAYOUT) doc/column_layout.png

# Python packages that the tests import
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest

test: all
	$(PYTHON) -m pytest -q tests

# the main job, the checkerboard at the typical corner
checkerboard: all
	signoff sim signoff/kalvault.toml checkerboard --corner tt

# one-off runs outside CI, recorded in the README
checkerboard-fine: all
	signoff sim signoff/kalvault.toml checkerboard_fine --corner ss,ff

CROSSINGS := ss_hot,ff_cold,ff_low,sf_cold,fs_hot,ss_rc_low,ff_rc_high
CROSSING_BENCHES := wordline_driver write_driver sense_latch level_shifter strobe_delay write_margin hold_snm read_window

crossings: all
	for bench in $(CROSSING_BENCHES); do \
	    signoff sim benches/crossings.toml $$bench --corner $(CROSSINGS) --samples 0 || exit 1; \
	done

signoff: all
	signoff run signoff/kalvault.toml

ci:
	.ci/run

clean:
	rm -rf build
