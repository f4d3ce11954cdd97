# Leywake build, main job and tests

SHELL   := /bin/bash
NGSPICE ?= ngspice
PYTHON  ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
BUILD   := build/rtl
SOURCES := rtl/leywake_sequencer_cosim.v rtl/leywake_sequencer.sv
LIBRARY := $(BUILD)/leywake_sequencer_cosim.so
CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))
LAYOUTS := $(patsubst layout/%.py,build/gds/%.gds,$(wildcard layout/leywake_*.py))
OWN_NETLISTS := build/extracted_own/leywake_core.spice

.PHONY: all typical model test pytest layout extracted rules pictures plots flow flow-picture signoff crossings samples clean

all: $(LIBRARY)

# vlnggen names the library after the first .v file and builds in the current folder.
$(LIBRARY): $(SOURCES) Makefile
	rm -rf $(BUILD)/leywake_sequencer_cosim_obj_dir
	mkdir -p $(BUILD)
	cd $(BUILD) && $(NGSPICE) vlnggen -- --top-module leywake_sequencer_cosim \
		--build-jobs 2 $(abspath $(SOURCES))

# whole circuit at typical: wake-up, then a conversion burst
typical: $(LIBRARY) $(OWN_NETLISTS)
	signoff sim signoff/leywake.toml wake --corner tt
	signoff sim signoff/leywake.toml burst --corner tt

# the model bench at typical: its block fits, the model against the whole circuit, long bursts
model: $(LIBRARY) $(OWN_NETLISTS)
	signoff sim signoff/leywake.toml model --corner tt

# the four configurations run side by side, each line marked with its name
test: pytest rules
	$(MAKE) -j4 signoff

pytest:
	$(PYTHON) -m pytest -v tests

# drawn blocks, one script each
layout: $(LAYOUTS)

build/gds/%.gds: layout/%.py
	mkdir -p build/gds
	$(KLAYOUT_PYTHON) $< $@

# Magic's netlist of the core with self-heating off, for the whole-circuit benches
extracted: $(OWN_NETLISTS)

build/extracted_own/%.spice: build/gds/%.gds layout/no_selfheat.py
	signoff extract signoff/$*.toml $*
	$(PYTHON) layout/no_selfheat.py build/extracted/$*.spice $@

# the project's own measure of LU.b and the wide-metal spacing rules
rules: $(LAYOUTS)
	$(KLAYOUT_PYTHON) layout/rules.py $(LAYOUTS)

# pictures of the drawn blocks for the documents
pictures: $(LAYOUTS)
	$(KLAYOUT_PYTHON) layout/pictures.py $(LAYOUTS)

# the datasheet's plots from the last sign-off run of the whole circuit
plots:
	$(PYTHON) doc/plots.py build/signoff/leywake

# the sequencer through the kit's stock OpenROAD flow, in build/flow
flow:
	flow/run.sh

# picture of the routed sequencer for the documents
flow-picture: flow
	$(KLAYOUT_PYTHON) flow/picture.py

CONFIG_RUNS := $(CONFIGS:signoff/%.toml=signoff-%)
.PHONY: $(CONFIG_RUNS)

signoff: $(CONFIG_RUNS)

$(CONFIG_RUNS): signoff-%: $(LIBRARY) $(LAYOUTS) $(OWN_NETLISTS)
	@echo "$*: signoff run signoff/$*.toml"
	@set -o pipefail; signoff run signoff/$*.toml 2>&1 | sed -u 's/^/$*: /'

# each block's shortest bench at the crossings of the specification's ranges, from the schematics
# The longest benches come first, so that make -j starts them early.
CROSSING_BENCHES := loop loop_boost startup supply psrr burst wake
CROSSING_CORNERS := slow_cold slow_hot_low fast_hot_low fast_cold_low slow_fast_passives fast_slow_passives
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(CROSSING_CORNERS:%=build/crossings/$(bench).%))
.PHONY: $(CROSSING_RUNS)

crossings: $(CROSSING_RUNS)

$(CROSSING_RUNS): build/crossings/%: $(LIBRARY)
	signoff sim crossings/leywake.toml $(basename $*) --corner $(subst .,,$(suffix $*)) --out $@ -j 1

# every start-up case on the ten mismatch samples at 2.7 V, blocks extracted, outside CI
samples: $(LIBRARY) $(LAYOUTS) $(OWN_NETLISTS)
	signoff sim crossings/samples.toml startup --corner tt --out build/samples

clean:
	rm -rf build
