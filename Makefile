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
BLOCKS     = channel tune_dac bias mux4 outbuf
LAYOUT_GDS = $(BLOCKS:%=build/layout/%.gds)

.PHONY: all cosim layout abut layout-png test lint signoff system sim crossings step record model-fits clean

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
# Drawn blocks
# ----------------------------------------------------------------------------
# Every drawn GDS also passes the capm.10 query and Magic's antenna check,
# which signoff's DRC decks do not run. The channel's stack must lie wholly
# under metal, and every connection of a block's output and of the shared
# bias lines needs two cuts.
CUT_NETS_channel  = --net SUM --net OUT
CUT_NETS_tune_dac = --net VTUNE
CUT_NETS_bias     = --net VBP --net VBN
CUT_NETS_mux4     = --net OUT
CUT_NETS_outbuf   = --net OUT --net INP --net INN

cut_check = $(KLAYOUT_PYTHON) layout/cut_report.py build/layout/$(1).gds $(CUT_NETS_$(1)) \
    > build/layout/$(1)_cuts.txt || { cat build/layout/$(1)_cuts.txt; exit 1; }

layout: $(LAYOUT_GDS)
	for block in $(BLOCKS); do \
	    $(KLAYOUT_PYTHON) layout/capm_check.py build/layout/$$block.gds || exit 1; \
	    $(KLAYOUT_PYTHON) layout/antenna_check.py build/layout/$$block.gds || exit 1; \
	done
	$(KLAYOUT_PYTHON) layout/cover_report.py --min 100 build/layout/channel.gds
	$(foreach block,$(BLOCKS),$(call cut_check,$(block));) true
	grep -E '^(cuts_min|connections)_' $(BLOCKS:%=build/layout/%_cuts.txt)

build/layout/%.gds: layout/%.py $(filter-out $(BLOCKS:%=layout/%.py),$(wildcard layout/*.py))
	mkdir -p $(dir $@)
	$(KLAYOUT_PYTHON) layout/$*.py $@

# doc/*_layout.png are generated, and committed with their generator
layout-png: $(LAYOUT_GDS)
	for block in $(BLOCKS); do \
	    $(KLAYOUT_PYTHON) scripts/layout_png.py build/layout/$$block.gds doc/$${block}_layout.png || exit 1; \
	done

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
CROSSINGS_JOBS ?= 1

crossings: cosim layout
	$(SIGNOFF) run runs/crossings.toml --only spec -j $(CROSSINGS_JOBS)

# The model bench at one corner, in build/signoff/model.CORNER. signoff sim
# also fails when a row misses, so the bench's own end is read instead: its
# last figure is printed only after every simulation and fit has run.
model_run = rm -rf build/signoff/model.$(1); \
    $(SIGNOFF) sim $(CONFIG) model --corner $(1) --out build/signoff/model.$(1); \
    grep -q '^crosstalk_pct = ' build/signoff/model.$(1)/spec/model/$(1)/command.log \
        || { echo "the model bench did not finish at $(1)"; exit 1; }

# The channel beside itself and beside its mirror image, as four stand in
# the macro's row, through signoff's DRC alone.
abut: layout
	$(KLAYOUT_PYTHON) layout/abut.py build/layout/channel.gds build/layout
	$(SIGNOFF) run runs/abut_pair.toml --only drc
	$(SIGNOFF) run runs/abut_mirror.toml --only drc

# Recovery from a falling 300 mV electrode step, outside CI, on the
# transistors and then on the model fitted at the same corner and code, and
# then with fast settle on the channel alone. Each run keeps its own folder,
# because a run empties the folder it writes.
STEP_CORNERS = tt slow_cold

step: cosim layout
	for corner in $(STEP_CORNERS); do \
	    $(SIGNOFF) sim runs/step.toml step --corner $$corner --out build/signoff/step.$$corner || exit 1; \
	    $(call model_run,$$corner); \
	    code=$$(awk 'NR == 2 { print $$1 }' build/signoff/step.$$corner/spec/step/$$corner/step.meta); \
	    echo "model at $$corner, code $$code"; \
	    $(PYTHON) -m measure.model_step --code $$code --out build/step/$$corner \
	        --fit build/signoff/model.$$corner/spec/model/$$corner/selkie_fit.txt || exit 1; \
	    $(SIGNOFF) sim signoff/channel.toml fs_step --corner $$corner \
	        --out build/signoff/fs_step.$$corner || exit 1; \
	    echo "fast settle at $$corner"; \
	    SIGNOFF_DIR=build/signoff/fs_step.$$corner/spec/fs_step/$$corner \
	        $(PYTHON) -m measure.fs_step_report || exit 1; \
	done

# Two seconds of spikes on a drifting 300 mV baseline through the model of
# all four channels and the multiplexer, at tt. RECORD_CODE is the code
# nearest 10 Hz there.
RECORD_CODE ?= 13
RECORD_DIR   = build/record

record: layout
	$(call model_run,tt)
	rm -rf $(RECORD_DIR)
	mkdir -p $(RECORD_DIR)
	verilator --binary --timing -Wno-fatal -Wno-lint -Wno-style --top-module record_tb \
	    -Mdir $(RECORD_DIR)/obj -o record_tb rtl/selkie_seq.sv model/selkie_model.sv \
	    benches/model/record_tb.sv > $(RECORD_DIR)/build.log 2>&1
	/usr/bin/time -f "record: %e s wall, %U s user" $(RECORD_DIR)/obj/record_tb \
	    +selkie_params=$(CURDIR)/build/signoff/model.tt/spec/model/tt/selkie_fit.txt \
	    +code=$(RECORD_CODE) +out=$(CURDIR)/$(RECORD_DIR)/record

# Fit files of the real-number model at the three locked corners, written
# again after any change to the blocks that they are fitted from. Each keeps
# the bench's own header under one naming its generator.
FIT_CORNERS = tt slow_cold fast_hot

model-fits: layout
	for corner in $(FIT_CORNERS); do \
	    $(call model_run,$$corner); \
	    { echo "# model/selkie_fit_$$corner.txt is generated, and make model-fits writes it again"; \
	      echo "# run: $(SIGNOFF) sim $(CONFIG) model --corner $$corner --out build/signoff/model.$$corner"; \
	      cat build/signoff/model.$$corner/spec/model/$$corner/selkie_fit.txt; \
	    } > model/selkie_fit_$$corner.txt || exit 1; \
	done

clean:
	rm -rf build
