# ----------------------------------------------------------------------------
# Makefile   build, test and sign-off targets of selkie-probe
# ----------------------------------------------------------------------------
SIGNOFF ?= signoff
CONFIG  ?= signoff/selkie.toml
CORNER  ?= tt
PYTHON  ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)

COSIM_DIR = build/cosim
COSIM_LIB = $(COSIM_DIR)/selkie_seq_cosim.so
LAYOUT_GDS = build/layout/channel.gds

.PHONY: all cosim layout layout-png test lint signoff system sim crossings step clean

all: cosim layout

# ----------------------------------------------------------------------------
# Sequencer for d_cosim
# ----------------------------------------------------------------------------
# vlnggen names its library after the first .v file it is given, so the
# wrapper is copied under that suffix and compiled as SystemVerilog.
cosim: $(COSIM_LIB)

$(COSIM_LIB): rtl/selkie_seq.sv rtl/selkie_seq_cosim.sv
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cp rtl/selkie_seq_cosim.sv $(COSIM_DIR)/selkie_seq_cosim.v
	cd $(COSIM_DIR) && ngspice vlnggen -- -sv --top-module selkie_seq_cosim \
	    selkie_seq_cosim.v ../../rtl/selkie_seq.sv > vlnggen.log 2>&1
	test -f $(COSIM_LIB)

# ----------------------------------------------------------------------------
# Drawn channel
# ----------------------------------------------------------------------------
layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): $(wildcard layout/*.py)
	mkdir -p $(dir $@)
	$(KLAYOUT_PYTHON) layout/channel.py $@

# doc/channel_layout.png is generated, and committed with its generator
layout-png: $(LAYOUT_GDS)
	$(KLAYOUT_PYTHON) scripts/layout_png.py $(LAYOUT_GDS) doc/channel_layout.png

lint:
	verilator --lint-only -Wall --top-module selkie_seq_cosim rtl/selkie_seq.sv rtl/selkie_seq_cosim.sv
	TMPDIR=/tmp yosys -q -p "read_slang rtl/selkie_seq.sv; synth -top selkie_seq; check -assert"

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test: cosim lint
	$(PYTHON) -m pytest -q tests

signoff: cosim layout
	$(SIGNOFF) run $(CONFIG)

# one bench at one corner: make sim BENCH=ac CORNER=slow_cold
sim: cosim layout
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

system: cosim layout
	$(SIGNOFF) sim $(CONFIG) system --corner $(CORNER)

# Corner crossings, outside CI. The configuration includes no locked limits,
# so the lock check cannot pass there and only the spec check is run.
crossings: cosim layout
	$(SIGNOFF) run runs/crossings.toml --only spec -j 1

# Recovery from a falling 300 mV electrode step, outside CI. Each corner
# keeps its own run folder, because a run empties the folder it writes.
step: cosim layout
	$(SIGNOFF) sim runs/step.toml step --corner tt --out build/signoff/step.tt
	$(SIGNOFF) sim runs/step.toml step --corner slow_cold --out build/signoff/step.slow_cold

clean:
	rm -rf build
