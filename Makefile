# Ilocap build and checks
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
PYTHON ?= python3

CELLS := int1 int2 quant capdac clkgen driver bias
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlist rtl convert crossings test clean

all: netlist rtl layout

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

# int1 drawn in Magic from the kit's generators
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

.PHONY: layout
layout: build/layout/int1.gds

# Magic exits with 0 even when the script fails, so the GDS must be new.
build/layout/int1.gds: layout/int1.tcl layout/draw.tcl
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/int1.tcl </dev/null
	@test -s $@ || { echo "layout/int1.tcl wrote no $@" >&2; exit 1; }

# the picture in doc/ is committed, so it is only remade on request
doc/int1_layout.png: build/layout/int1.gds layout/png.py
	klayout -zz -r layout/png.py -rd gds=$< -rd png=$@ \
	  -rd lyp=$(PDK_ROOT)/$(PDK)/libs.tech/klayout/tech/$(PDK).lyp
