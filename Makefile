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

.PHONY: all netlists sim loop test tests clean

all: netlists

netlists: $(NETLISTS)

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
sim: netlists
	signoff sim signoff/abetra.toml $(BENCH) --corner $(CORNER)

# Closed loop on transistors at typical
loop: netlists
	signoff sim signoff/abetra.toml loop --corner typ

# Measurement tests
tests:
	tclsh tests/all.tcl

# Tests, then every configuration
test: netlists tests
	@status=0; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
