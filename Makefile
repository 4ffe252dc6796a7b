PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/cells/%.spice)
PYTHON ?= python3

.PHONY: all cells rtl test conversion pulling clean
.DELETE_ON_ERROR:

all: cells rtl

cells: $(NETLISTS)

# xschem keeps its state under HOME, so give it a private one
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o build/cells $< > build/cells/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* (see build/cells/$*.log)"; rm -f $@; exit 1; }

rtl: build/rtl/trevik_ctrl.vvp

# ngspice's d_cosim runs the logic through a wrapper with one input and one output vector
build/rtl/trevik_ctrl.vvp: rtl/trevik_ctrl.sv benches/cosim/trevik_ctrl_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -s trevik_ctrl_cosim -o $@ $^

test: all
	$(PYTHON) -m pytest -q tests
	signoff run signoff/trevik.toml

# Whole-circuit runs at typical with time to finish; CI stops them at its budget
conversion: all
	signoff sim benches/full/trevik.toml conv_temp --corner typ --out build/signoff/full_conv_temp

pulling: all
	signoff sim benches/full/trevik.toml pulling --corner typ --out build/signoff/full_pulling

clean:
	rm -rf build
