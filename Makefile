# Ilocap build and checks
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
PYTHON ?= python3

CELLS := int1 int2 quant capdac clkgen driver bias
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlist rtl convert crossings powerup test clean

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

# the 40 fF step at both ends of the range at typical, at 1 and 2 MHz; int1 is simulated from its
# layout, so the layout comes first
convert: netlist layout
	signoff sim signoff/ilocap.toml step --corner tt

# each block's shortest bench at the crossings of the ranges, outside CI
crossings: netlist layout
	$(PYTHON) benches/crossings.py

# the start-up search after a power-up ramp against a settled start, outside CI
powerup: netlist layout
	$(PYTHON) benches/powerup.py --record

# the check that CI runs: the tests, then signoff run on every configuration in signoff/
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: all
	$(PYTHON) -m pytest -q tests
	@for config in $(CONFIGS); do echo "=== signoff run $$config"; signoff run $$config || exit 1; done

# every drawn cell has its own script in layout/; draw.tcl holds the shared primitives
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
DRAWN := $(filter-out draw,$(basename $(notdir $(wildcard layout/*.tcl))))

.PHONY: layout
layout: $(addprefix build/layout/,$(addsuffix .gds,$(DRAWN)))

# Magic exits with 0 even when the script fails, so the GDS must be new.
build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	@test -s $@ || { echo "$< wrote no $@" >&2; exit 1; }

# the pictures in doc/ are committed, so they are only remade on request
doc/%_layout.png: build/layout/%.gds layout/png.py
	klayout -zz -r layout/png.py -rd gds=$< -rd png=$@ \
	  -rd lyp=$(PDK_ROOT)/$(PDK)/libs.tech/klayout/tech/$(PDK).lyp

# the datasheet's table and plots from the last whole sign-off run, for example
# make datasheet RUN='``.ci/run`` on a clean clone of commit 1a2b3c4'
# RUN reaches the script through the environment, so its quotes and backticks stay as typed.
.PHONY: datasheet
datasheet: export DATASHEET_RUN = $(RUN)
datasheet:
	@test -n "$$DATASHEET_RUN" || { echo "name the run: make datasheet RUN='...'" >&2; exit 1; }
	$(PYTHON) doc/datasheet.py build/signoff/ilocap "$$DATASHEET_RUN"

# the start-up logic: its Icarus benches, and the stock OpenROAD flow timed at slow and fast
.PHONY: logic flow
logic:
	$(PYTHON) benches/logic.py

flow:
	$(PYTHON) benches/flow.py

# the real-number model: its parameters at typical for the logic's testbench, and the sweeps
# too long for CI, recorded in doc/model_sweeps.rst
MODEL_TT := build/model/spec/model/tt/model.params

.PHONY: model-typical model-sweeps
model-typical: netlist layout
	signoff sim signoff/ilocap.toml model --corner tt --samples 0 --out build/model
	$(PYTHON) model/typical_params.py $(MODEL_TT) tests/cases/model_typical.params

model-sweeps: netlist layout
	signoff sim signoff/ilocap.toml model --corner tt --samples 0 --out build/model
	$(PYTHON) benches/model_sweeps.py $(MODEL_TT) build/model/sweeps doc/model_sweeps.rst
