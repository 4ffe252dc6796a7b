PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/cells/%.spice)
PYTHON ?= python3

.PHONY: all cells rtl test conversion pulling crossings clean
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

# Whole-circuit runs at typical, printing the code and the release figures
conversion: all
	signoff sim signoff/trevik.toml conv_temp conv_hum --corner typ --out build/signoff/conversion

pulling: all
	signoff sim signoff/trevik.toml pulling --corner typ --out build/signoff/pulling

# Each block's short bench at the crossings of process, supply and temperature, outside CI
CROSSINGS := ss_cold ss_cold_wcs ff_hot_low sf_cold sf_hot fs_cold fs_hot rc_bcs rc_wcs
crossings: all
	for corner in $(CROSSINGS); do for bench in gen_temp startup buf_stb levels; do \
	  signoff sim benches/crossings.toml $$bench --corner $$corner --out build/crossings/$${bench}_$$corner || exit 1; \
	done; done

clean:
	rm -rf build
