# Ilocap build and checks
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
PYTHON ?= python3

CELLS := int1 int2 quant capdac clkgen driver bias
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlist rtl convert crossings test clean

all: netlist rtl

netlist: $(NETLISTS)

# xschem wants its own folder under HOME, and --tcl keeps parallel runs apart
build/xschem/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/$(@D) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no .subckt line" >&2; rm -f $@; exit 1; }

clean:
	rm -rf build

rtl: build/rtl/ilocap_cal.vvp

build/rtl/ilocap_cal.vvp: rtl/ilocap_cal.sv benches/cal_cosim.v
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

# one conversion of the 40 fF step at typical
convert: netlist
	signoff sim signoff/ilocap.toml step --corner tt

# each block's shortest bench at the crossings of the ranges, outside CI
crossings: netlist
	$(PYTHON) benches/crossings.py

# the check that CI runs: the tests, then signoff run on every configuration in signoff/
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: all
	$(PYTHON) -m pytest -q tests
	@for config in $(CONFIGS); do echo "=== signoff run $$config"; signoff run $$config || exit 1; done
