# Rajir build, benches and tests

SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

LEAVES := rajir_ota rajir_bdi rajir_ibsrc rajir_mirror rajir_integrator rajir_comparator \
          rajir_hold rajir_bias rajir_pixsel
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
RTL := rtl/rajir_seq.sv rtl/rajir_seq_cosim.sv
DRAWN := $(patsubst layout/%.py,%,$(wildcard layout/rajir_*.py))
GDS := $(DRAWN:%=build/gds/%.gds)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

BENCH ?= cell
CORNER ?= typ
CONFIG ?= signoff/rajir.toml

XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc \
          --tcl 'set undo_type memory; set top_is_subckt 1'

KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

CROSSINGS := ff_hot_low ss_cold_high ss_hot_low ff_cold_high ss_cold_bcs ff_hot_wcs \
             sf_cold_low fs_cold_low sf_hot_low fs_hot_low
CROSSING_BENCHES := hold trip latency start loop linearity comparator ota bdi ibsrc mirror integrator hold_injection bias

.PHONY: all netlists rtl layout picture sim hold-leakage crossings signoff acquire-logic test test-unit test-rtl clean

all: netlists rtl layout build/core/rajir_core.spice

netlists: $(NETLISTS)

# Netlist one leaf as a subcircuit
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }

# The core's schematic for its layout check: the leaves' netlists and the core
build/core/rajir_core.spice: spice/rajir_core.spice $(filter-out build/xschem/rajir_pixsel.spice,$(NETLISTS))
	@mkdir -p build/core
	cat $^ > $@

# Draw one layout with the kit's PCells
layout: $(GDS)

build/gds/%.gds: layout/%.py layout/draw.py
	@mkdir -p build/gds
	OUT=$@ $(KLAYOUT) -r $<
	@test -s $@ || { echo "layout/$*.py wrote no $@"; exit 1; }

# The core's layout reads the leaves' own
build/gds/rajir_core.gds: $(filter-out build/gds/rajir_core.gds,$(GDS))

# Picture of the core for the documents
picture: build/gds/rajir_core.gds
	$(KLAYOUT) -r layout/picture.py

# Testbench hosts around the sequencer, compiled by Verilator for d_cosim
rtl: build/rtl/host/cell_host.so build/rtl/acquire/acquire_host.so

define vlnggen
@rm -rf $(@D) && mkdir -p $(@D)
cd $(@D) && ngspice vlnggen -- --top-module $(basename $(@F)) $(^:%=../../../%) > vlnggen.log 2>&1 \
    || { cat vlnggen.log; exit 1; }
@test -f $(@D)/.so || { cat $(@D)/vlnggen.log; exit 1; }
mv $(@D)/.so $@
endef

build/rtl/host/cell_host.so: benches/cell_host.sv rtl/rajir_seq.sv
	$(vlnggen)

build/rtl/acquire/acquire_host.so: benches/acquire_host.sv rtl/rajir_seq.sv
	$(vlnggen)

# Run one bench at one corner
sim: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Currents into the hold node by device, on the schematic
hold-leakage: all
	signoff sim $(CONFIG) hold_leakage --corner $(CORNER) --schematic

# Each block's shortest testbench once at each crossing of the specification's ranges,
# nominal devices, one run folder and one ngspice thread a run, JOBS runs at a time; the
# verdict lines go to build/crossings/summary
JOBS ?= 4
crossings: all
	@rm -rf build/crossings && mkdir -p build/crossings
	@for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do echo "$$bench $$corner"; done; done | \
	    xargs -P $(JOBS) -n 2 sh -c 'signoff sim signoff/crossings/rajir.toml $$0 --corner $$1 --samples 0 \
	        --out build/crossings/$$0-$$1 > build/crossings/$$0-$$1.log 2>&1; \
	        grep -E "^(row|$$0) " build/crossings/$$0-$$1.log'
	@cat build/crossings/*.log | grep -E "^row " | sort > build/crossings/summary
	@echo "== crossings: build/crossings/summary"; cat build/crossings/summary

# Run every configuration whole
signoff: all
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

# Search logic against a cell whose decision lags the count, compiled by Verilator, for the
# acquire_logic bench
acquire-logic:
	@dir=$${SIGNOFF_DIR:-build/acquire_logic}; mkdir -p $$dir && \
	    verilator --binary --timing -j 1 --top-module acquire_tb --Mdir $$dir/obj \
	        -o acquire_tb benches/acquire_tb.sv rtl/rajir_seq.sv > $$dir/verilator.log 2>&1 \
	        || { cat $$dir/verilator.log; exit 1; }; \
	    $$dir/obj/acquire_tb

test: test-unit test-rtl

test-unit:
	python3 -m unittest discover -s tests -v

# Read the sequencer with each tool
test-rtl:
	@mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/rajir_seq_cosim $(RTL)
	verilator --lint-only -Wall --top-module rajir_seq_cosim $(RTL)
	yosys -q -p 'read_slang $(RTL); synth -top rajir_seq_cosim; check -assert'

clean:
	rm -rf build
