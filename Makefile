# Ilocap build and checks
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
PYTHON ?= python3

CELLS := int1 int2 quant capdac clkgen driver bias
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlist rtl convert test clean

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

# the check that CI runs
test: all
	$(PYTHON) -m pytest -q tests
	signoff run signoff/ilocap.toml
