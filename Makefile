# Rajir build, benches and tests

SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

LEAVES := rajir_bdi rajir_ibsrc rajir_mirror rajir_integrator rajir_comparator \
          rajir_hold rajir_bias rajir_pixsel
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

BENCH ?= cell
CORNER ?= typ
CONFIG ?= signoff/rajir.toml

XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc \
          --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all netlists sim signoff test clean

all: netlists

netlists: $(NETLISTS)

# Netlist one leaf as a subcircuit
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }

# Run one bench at one corner
sim: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build
