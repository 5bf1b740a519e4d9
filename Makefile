# ABETRA build, benches and tests

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM_HOME := $(CURDIR)/build/xschem-home

CELLS := $(basename $(notdir $(wildcard design/*.sch)))
NETLISTS := $(CELLS:%=build/spice/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
MODELS := $(basename $(notdir $(wildcard model/*.va)))
OSDI := $(MODELS:%=build/osdi/%.osdi)

.PHONY: all netlists models sim loop loop-settle test tests clean crossings

all: netlists models

netlists: $(NETLISTS)

models: $(OSDI)

# Compile each model in a folder of its own
# OpenVAF leaves intermediate files beside its target, so two compiles that share a folder break each
# other.
build/osdi/%.osdi: model/%.va
	@mkdir -p build/osdi/$*.work
	@echo "openvaf $*"
	@openvaf $< -o build/osdi/$*.work/$*.osdi > build/osdi/$*.log 2>&1 || { cat build/osdi/$*.log; exit 1; }
	@mv build/osdi/$*.work/$*.osdi $@
	@rm -rf build/osdi/$*.work

build/spice/%.spice: design/%.sch
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	@echo "netlist $*"
	@HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/spice $< > build/spice/$*.xschem.log 2>&1
	@test -s $@ || { cat build/spice/$*.xschem.log; exit 1; }

# Run one bench at one corner: make sim BENCH=ring CORNER=typ
BENCH ?= ring
CORNER ?= typ
sim: netlists models
	signoff sim signoff/abetra.toml $(BENCH) --corner $(CORNER)

# Closed loop on transistors at typical
loop: netlists models
	signoff sim signoff/abetra.toml loop --corner typ

# Settling run of the whole transistor loop at one corner, as CI runs it: make loop-settle CORNER=typ
# LOOP_BENCH=loop_low runs it at N = 5.
LOOP_BENCH ?= loop
loop-settle: netlists models
	signoff sim signoff/abetra.toml $(LOOP_BENCH) --corner $(CORNER)

# Measurement tests
tests:
	tclsh tests/all.tcl

# Tests, then every configuration
test: netlists models tests
	@status=0; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build

# Shortest bench of each block at the crossings of the corner ranges, outside CI
# Each bench runs its corners in turn, because a bench's corners share one run folder.
CROSSING_BENCHES := bias preset div reg rejection tunestep pump ring ring_top tune tile
CROSSING_CORNERS := slow_cold fast_hot_low slow_fast_passives fast_slow_passives
crossings: $(CROSSING_BENCHES:%=build/crossings/%.txt)

build/crossings/%.txt: netlists models
	@mkdir -p build/crossings
	@for corner in $(CROSSING_CORNERS); do \
	  echo "crossings: $* at $$corner"; \
	  signoff sim signoff/crossings/crossings.toml $* --corner $$corner || echo "crossings: $* failed at $$corner"; \
	done > $@.part 2>&1; mv $@.part $@
