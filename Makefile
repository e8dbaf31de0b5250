SHELL := /bin/bash
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH
JOBS ?= $(shell nproc)

.PHONY: all tools wake gds layout-plot flow plots crossings mismatch unit test clean

all: tools build/seq/touna_seq_cosim.so

# TOOLS
tools:
	@test -n "$$PDK_ROOT" || { echo "make: PDK_ROOT is not set; point it at the folder that holds ihp-sg13g2" >&2; exit 1; }
	@test -d "$$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models" || { echo "make: no ihp-sg13g2 ngspice models under PDK_ROOT ($$PDK_ROOT)" >&2; exit 1; }
	@command -v ngspice >/dev/null || { echo "make: ngspice is not on the PATH" >&2; exit 1; }
	@command -v verilator >/dev/null || { echo "make: Verilator is not on the PATH" >&2; exit 1; }
	@command -v signoff >/dev/null || { echo "make: signoff is not on the PATH; the project needs it for its benches and sign-off" >&2; exit 1; }
	@command -v klayout >/dev/null || { echo "make: klayout is not on the PATH; it draws the amplifier's layout" >&2; exit 1; }
	@command -v iverilog >/dev/null || { echo "make: Icarus Verilog is not on the PATH; it runs the model and the sequencer's benches" >&2; exit 1; }
	@command -v openroad >/dev/null || { echo "make: openroad is not on the PATH; the sequencer's flow needs it" >&2; exit 1; }
	@command -v yosys >/dev/null || { echo "make: yosys is not on the PATH; the sequencer's flow needs it" >&2; exit 1; }
	@test -f "$$FLOW_HOME/Makefile" || { echo "make: FLOW_HOME ($$FLOW_HOME) holds no OpenROAD-flow-scripts Makefile" >&2; exit 1; }

# SEQUENCER LIBRARY FOR D_COSIM
# vlnggen names its output after the first .v argument, and ours are .sv, so it writes ".so" and we rename it.
# It also exits 0 when Verilator fails; the mv then fails the rule.
build/seq/touna_seq_cosim.so: rtl/touna_seq.sv rtl/touna_seq_cosim.sv | tools
	rm -rf build/seq/vlnggen
	mkdir -p build/seq/vlnggen
	cd build/seq/vlnggen && ngspice -n vlnggen -- --top-module touna_seq_cosim $(abspath $^)
	mv build/seq/vlnggen/.so $@

# AMPLIFIER LAYOUT
# Always redrawn, so that a changed script or kit is never hidden by an old GDS; a failed run leaves no GDS.
gds: | tools
	rm -f build/gds/touna_ota.gds
	klayout -zz -r layout/touna_ota.py || { rm -f build/gds/touna_ota.gds; exit 1; }
	test -s build/gds/touna_ota.gds

layout-plot: gds
	klayout -zz -r layout/plot_layout.py

# SEQUENCER THROUGH THE STOCK OPENROAD FLOW
flow:
	flow/run

# MAIN JOB
wake: all gds
	signoff sim signoff/touna.toml wake --corner tt --at iload=1e-4

# DATASHEET PLOTS
# A failed install removes the environment, so that the next run installs it again.
build/venv/bin/python:
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet matplotlib==3.10.9 || { rm -rf build/venv; exit 1; }

plots: all gds build/venv/bin/python
	build/venv/bin/python plots/plot.py

# CROSSINGS
# The noise, PSRR, error and loop benches once at each crossing of process, temperature and supply ends,
# without mismatch; the loop at the ends of the load range, with both ESR values.
# Its configuration lives outside signoff/, so that make test does not run it.
CROSSINGS := benches/crossings/touna_crossings.toml
CROSSING_CORNERS := slow,fast,ss_bcs,ff_wcs,sf,fs
CROSSING_ENDS := --at temp=-40,125 --at vdd=2.7,3.6 --samples 0

crossings: all gds
	status=0; \
	signoff sim $(CROSSINGS) noise psrr dcerr --corner $(CROSSING_CORNERS) $(CROSSING_ENDS) -j $(JOBS) --out build/crossings/noise_psrr_dcerr || status=1; \
	signoff sim $(CROSSINGS) loop --corner $(CROSSING_CORNERS) $(CROSSING_ENDS) --at iload=1e-4,1e-2 --at esr=0.01,0.1 -j $(JOBS) --out build/crossings/loop || status=1; \
	exit $$status

# LONG MISMATCH RUN OF THE OUTPUT ERROR
# 200 samples of the error bench at each corner with the amplifier extracted, and at tt on every block's
# schematic for comparison.
mismatch: all gds
	status=0; \
	signoff sim signoff/touna.toml dcerr --corner tt,slow,fast --samples 200 -j $(JOBS) --out build/mismatch/extracted || status=1; \
	signoff sim signoff/touna.toml dcerr --corner tt --samples 200 --schematic -j $(JOBS) --out build/mismatch/schematic || status=1; \
	exit $$status

# TESTS
unit:
	python3 -m unittest discover -s tests

test: all gds unit
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
