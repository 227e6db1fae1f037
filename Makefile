# ----------------------------------------------------------------------------
# Makefile   build, test and sign-off targets of selkie-probe
# ----------------------------------------------------------------------------
SIGNOFF ?= signoff
CONFIG  ?= signoff/selkie.toml
CORNER  ?= tt
PYTHON  ?= python3

COSIM_DIR = build/cosim
COSIM_LIB = $(COSIM_DIR)/selkie_seq_cosim.so

.PHONY: all cosim test lint signoff system sim clean

all: cosim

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

lint:
	verilator --lint-only -Wall --top-module selkie_seq_cosim rtl/selkie_seq.sv rtl/selkie_seq_cosim.sv
	TMPDIR=/tmp yosys -q -p "read_slang rtl/selkie_seq.sv; synth -top selkie_seq; check -assert"

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test: cosim lint
	$(PYTHON) -m pytest -q tests

signoff: cosim
	$(SIGNOFF) run $(CONFIG)

# one bench at one corner: make sim BENCH=ac CORNER=slow_cold
sim: cosim
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

system: cosim
	$(SIGNOFF) sim $(CONFIG) system --corner $(CORNER)

clean:
	rm -rf build
