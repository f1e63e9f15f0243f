SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
override PDK := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists cosim stimuli record mismatch crossings test clean

all: netlists cosim stimuli

# NETLISTS
netlists: $(NETLISTS)

# a parent's netlist carries its children, so every schematic is a prerequisite
build/netlist/%.spice: cells/%.sch $(wildcard cells/*.sch cells/*.sym) | build/netlist
	mkdir -p $(HOME)/.xschem
	cd cells && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(CURDIR)/build/netlist -N $*.spice $*.sch
	test -s $@

build/netlist:
	mkdir -p $@

# LOGIC IN NGSPICE
# vlnggen names its library after the first .v argument, so a .v stub includes the sources.
cosim: build/cosim/sar_cosim.so

build/cosim/sar_cosim.so: rtl/sar_logic.sv rtl/sar_cosim.sv
	rm -rf build/cosim && mkdir -p build/cosim
	printf '`include "sar_logic.sv"\n`include "sar_cosim.sv"\n' > build/cosim/sar_cosim.v
	cd build/cosim && ngspice vlnggen -- --top-module sar_cosim +incdir+$(CURDIR)/rtl sar_cosim.v > vlnggen.log 2>&1
	test -s $@
	printf 'VL_DATA(16,status,14,0)\nVL_DATA(,control,20,0)\n' | diff - <(grep -v '^/\*' build/cosim/sar_cosim_obj_dir/outputs.h)

# BENCH STIMULI
STIMULI := ramp record ripple overrange testmode
stimuli: $(STIMULI:%=build/stimuli/%.spice)

build/stimuli/testmode.spice: PERIOD := 500e-9

build/stimuli/%.spice: tests/cases/%.txt scripts/stimulus.py
	mkdir -p build/stimuli
	python3 scripts/stimulus.py $< $@ --period $(or $(PERIOD),1e-6)

# MAIN JOB
# the 24-sample record at tt, printed sample by sample
record: all
	signoff sim signoff/adc.toml record --corner tt
	column -s, -t build/signoff/adc.sim.record/spec/record/tt/record_samples.csv

# SWEEPS OUTSIDE CI
# Each writes a table of its runs beside them, failures included.
SAMPLES ?= 5
JOBS ?= 3

mismatch: all
	tclsh scripts/mismatch.tcl $(SAMPLES) $(JOBS) build/signoff/mismatch

crossings: all
	tclsh scripts/crossings.tcl $(JOBS) build/signoff/crossings

# CHECKS
test: all
	python3 -m pytest -q tests
	signoff run signoff/adc.toml

clean:
	rm -rf build
