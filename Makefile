PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/cells/%.spice)
SYMBOLS := $(CELLS:%=build/symbols/%.sym)
PYTHON ?= python3

.PHONY: all cells symbols rtl test conversion pulling extracted model trim crossings layout layout-leaves leaf-checks leaf-counts core-png logic flow rules clean
.DELETE_ON_ERROR:

all: cells rtl $(SYMBOLS)

cells: $(NETLISTS)

# xschem keeps its state under HOME, so give it a private one
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o build/cells $< > build/cells/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* (see build/cells/$*.log; after a pin change, run make symbols)"; rm -f $@; exit 1; }

# The committed symbols in cells/ are these, copied by make symbols
build/symbols/%.sym: cells/%.sch
	@mkdir -p build/symbols build/home/.xschem
	rm -f $@
	cp $< build/symbols/
	cd build/symbols && HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory' --command 'xschem make_symbol; xschem exit closewindow force' $*.sch > $*.log 2>&1
	@rm -f build/symbols/$*.sch
	@test -s $@ || { echo "xschem wrote no symbol $* (see build/symbols/$*.log)"; exit 1; }

symbols: $(SYMBOLS)
	cp $(SYMBOLS) cells/

rtl: build/rtl/trevik_ctrl.vvp

# ngspice's d_cosim runs the logic through a wrapper with one input and one output vector
build/rtl/trevik_ctrl.vvp: rtl/trevik_ctrl.sv benches/cosim/trevik_ctrl_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -s trevik_ctrl_cosim -o $@ $^

test: all build/layout/trevik_core.gds build/layout/trevik_core_lvs.spice
	$(PYTHON) -m pytest -q tests
	signoff run signoff/trevik_core.toml
	signoff run signoff/trevik.toml

# Whole-circuit runs at typical, printing the code and the release figures
conversion: all
	signoff sim signoff/trevik.toml conv_temp conv_hum --corner typ --out build/signoff/conversion

pulling: all
	signoff sim signoff/trevik.toml pulling --corner typ --out build/signoff/pulling

# The pulling rows on the extracted core at every corner, outside CI, since the extraction costs more than CI holds
extracted: all build/layout/trevik_core.gds build/layout/trevik_core_lvs.spice
	signoff sim benches/extracted.toml pulling --out build/signoff/extracted

# The real-number model against transistors at typical, and the one-point trim of 20 mismatch samples
model: all
	signoff sim signoff/trevik.toml model --corner typ --out build/signoff/model

trim: all
	signoff sim signoff/trevik.toml trim --corner typ --samples 20 --out build/signoff/trim

# Each block's short bench at the crossings of process, supply and temperature, outside CI
CROSSINGS := ss_cold ss_cold_wcs ff_hot_low sf_cold sf_hot fs_cold fs_hot rc_bcs rc_wcs
crossings: all
	for corner in $(CROSSINGS); do for bench in gen_temp startup buf_stb levels; do \
	  signoff sim benches/crossings.toml $$bench --corner $$corner --out build/crossings/$${bench}_$$corner || exit 1; \
	done; done

# Self-checking logic bench and reset test in Icarus, around the real-number model
logic:
	$(PYTHON) benches/logic.py

# LOGIC FLOW
# The kit's stock OpenROAD flow on trevik_ctrl, timed at the slow and fast Liberty with a 5 % derate
flow:
	bash flow/run.sh

# LAYOUT
# The matched capacitor array, drawn in Magic and checked alone, outside CI
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
KIT_DRC := $(PDK_ROOT)/$(PDK)/libs.tech/klayout/tech/drc/run_drc.py
NETGEN_SETUP := $(PDK_ROOT)/$(PDK)/libs.tech/netgen/ihp-sg13g2_setup.tcl
PYTHON_EXE ?= python3
export PYTHON_EXE

layout: build/layout/cap_array.png
	rm -rf build/layout/drc
	$(PYTHON_EXE) $(KIT_DRC) --path=build/layout/cap_array.gds --topcell=cap_array --run_dir=build/layout/drc --mp=1 --no_density
	$(MAGIC) layout/cap_array_extract.tcl </dev/null
	netgen -batch lvs "build/layout/cap_array_lvs.spice cap_array" "layout/cap_array.spice cap_array" $(NETGEN_SETUP) build/layout/cap_array_lvs.out
	grep -q "Circuits match uniquely" build/layout/cap_array_lvs.out
	! grep -q "Property errors" build/layout/cap_array_lvs.out

# Our own counts of LU.b and the wide-line spacing rules on the drawn array and core
rules: build/layout/cap_array.gds build/layout/trevik_core.gds
	$(PYTHON_EXE) layout/rules.py build/layout/cap_array.gds cap_array
	$(PYTHON_EXE) layout/rules.py build/layout/trevik_core.gds trevik_core

build/layout/cap_array.gds: layout/cap_array.tcl
	$(MAGIC) layout/cap_array.tcl </dev/null

# Leaf cells of the core from the kit's device generators, each checked with Magic's full
# DRC, compared with its schematic in netgen and checked again as GDS with the kit's deck
LEAVES := thr_buf cmp sr_latch osc_drive ls_down ls_up mode_sw
LEAF_GDS := $(LEAVES:%=build/layout/%.gds)

$(LEAF_GDS): build/layout/%.gds: layout/%.tcl layout/leaf.tcl
	@mkdir -p build/layout
	$(MAGIC) layout/$*.tcl </dev/null > build/layout/$*.log 2>&1

# Each tool runs on every leaf, and layout/leaves.py reads their reports. A tool that fails to run stops the
# target, while a DRC error or an LVS mismatch only shows in the counts.
leaf-checks: cells $(LEAF_GDS)
	@for leaf in $(LEAVES); do \
	  rm -rf build/layout/$${leaf}_check.log build/layout/$${leaf}_lvs.spice build/layout/$${leaf}_lvs.out \
	    build/layout/$${leaf}_klayout.log build/layout/drc_$$leaf; \
	  LEAF=$$leaf $(MAGIC) layout/leaf_check.tcl </dev/null > build/layout/$${leaf}_check.log 2>&1 || exit 1; \
	  netgen -batch lvs "build/layout/$${leaf}_lvs.spice $${leaf}_flat" "build/cells/$$leaf.spice $$leaf" \
	    $(NETGEN_SETUP) build/layout/$${leaf}_lvs.out > build/layout/$${leaf}_netgen.log 2>&1 || exit 1; \
	  $(PYTHON_EXE) $(KIT_DRC) --path=build/layout/$$leaf.gds --topcell=$$leaf --run_dir=build/layout/drc_$$leaf \
	    --mp=1 --density_thr=1 --no_density > build/layout/$${leaf}_klayout.log 2>&1; \
	done

leaf-counts: leaf-checks
	$(PYTHON) layout/leaves.py $(LEAVES)

layout-leaves: leaf-checks
	$(PYTHON) layout/leaves.py --strict $(LEAVES)

# The core from its leaves and the array, and its LVS netlist: the schematic without the
# estimated wire loads, which the drawn wires replace
CORE_LEAVES := thr_buf cmp sr_latch osc_drive ls_down mode_sw

build/layout/trevik_core.gds build/layout/trevik_core/trevik_core.mag &: layout/trevik_core.tcl layout/leaf.tcl \
  build/layout/cap_array.gds $(CORE_LEAVES:%=build/layout/%.gds)
	$(MAGIC) layout/trevik_core.tcl </dev/null > build/layout/trevik_core.log 2>&1

build/layout/trevik_core_lvs.spice: spice/trevik_core.spice spice/relax_osc.spice $(CORE_LEAVES:%=build/cells/%.spice)
	@mkdir -p build/layout
	cat $(CORE_LEAVES:%=build/cells/%.spice) spice/relax_osc.spice spice/trevik_core.spice | grep -iv 'cparasitic\|^\.include' > $@

# The picture of the drawn core in the README and the layout notes
core-png: build/layout/trevik_core.gds layout/picture.py
	klayout -zz -rd style=core -rd gds=build/layout/trevik_core.gds -rd png=doc/trevik_core.png -r layout/picture.py

build/layout/cap_array.png: build/layout/cap_array.gds layout/picture.py
	klayout -zz -rd style=array -rd gds=build/layout/cap_array.gds -rd png=build/layout/cap_array.png -r layout/picture.py

clean:
	rm -rf build
