# intank build: leaf netlists from xschem, the core netlist, the sequencer's co-simulation image

SHELL := /bin/bash
PYTHON ?= python3

CELLS := dcopa coarse_bank fine_bank gate_bias range_switch
CELL_NETLISTS := $(CELLS:%=build/xschem/%.spice)
CORE_NETLIST := build/netlist/intank_core.spice
DRAWN_NETLIST := build/netlist/drawn/intank_core.spice
COSIM_IMAGE := build/cosim/intank_seq.vvp
COSIM_RTL := rtl/intank_seq.sv rtl/intank_seq_cosim.sv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORE_SCRIPT := layout/intank_core.tcl
CORE_CONFIG := signoff/intank_core.toml
CORE_GDS := build/layout/intank_core.gds
CORE_EXTRACTED := build/extracted/intank_core.spice
CORE_FOLDED := build/layout/intank_core.spice

.PHONY: all netlists cosim test signoff logic flow oppoint plots tables bondwire crossings model-sweep ripple clean \
  layout extraction layout-plot

all: $(CORE_NETLIST) $(COSIM_IMAGE) $(CORE_FOLDED)

netlists: $(CELL_NETLISTS)

# Leaf netlists
# xschem exits 0 when it misses a symbol or writes nothing, so its log and netlist are checked.
build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(HOME)/.xschem $(@D)
	@rm -f $@
	xschem -r -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' \
	  -o $(CURDIR)/$(@D) -N $(@F) $< </dev/null >$(@D)/$*.log 2>&1
	@if grep -i -E "symbol not found|error|can ?not|couldn't" $(@D)/$*.log; then rm -f $@; exit 1; fi
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "$@ is not a .subckt $*"; rm -f $@; exit 1; }
	@if grep -i -E '^\.(include|inc|lib|end)\b' $@; then rm -f $@; exit 1; fi

# Core netlist, the leaves with their assembly
$(CORE_NETLIST): $(CELL_NETLISTS) ip/intank_core.spice
	@mkdir -p $(@D)
	cat $^ > $@

# Sequencer image for d_cosim
$(COSIM_IMAGE): $(COSIM_RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -s intank_seq_cosim -o $@ $(COSIM_RTL)

# The drawn core's schematic: the core without its estimated wire loads, which the drawing replaces
$(DRAWN_NETLIST): $(CORE_NETLIST)
	@mkdir -p $(@D)
	grep -v -i ' cparasitic ' $< > $@

# Drawn core: Magic's GDS with the resistor markers added, then its extraction with folded fingers
layout: $(CORE_GDS)

extraction: $(CORE_FOLDED)

# Magic exits 0 after an error in its script, so its log and GDS are checked. It runs in an
# empty folder because load picks up any CELL.mag left in the current one.
$(CORE_GDS): $(wildcard $(CORE_SCRIPT)) layout/markers.py
	@test -f $(CORE_SCRIPT) || { echo "$(CORE_SCRIPT) does not exist yet: the core is not drawn"; exit 1; }
	rm -rf build/layout/magic && mkdir -p build/layout/magic
	cd build/layout/magic && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$(CORE_SCRIPT) \
	  </dev/null >magic.log 2>&1
	@if grep -E "^Error|rror parsing" build/layout/magic/magic.log; then exit 1; fi
	@test -s build/layout/magic/intank_core.gds || { echo "Magic wrote no build/layout/magic/intank_core.gds"; exit 1; }
	$(PYTHON) layout/markers.py build/layout/magic/intank_core.gds $@

# The configuration names the folded netlist through its [vars] entry folded, and signoff
# extract refuses to run while that file is missing, so the entry is emptied here.
$(CORE_EXTRACTED): $(CORE_GDS) $(DRAWN_NETLIST) $(wildcard $(CORE_CONFIG))
	@test -f $(CORE_CONFIG) || { echo "$(CORE_CONFIG) does not exist yet"; exit 1; }
	signoff extract -D folded= $(CORE_CONFIG) intank_core

# The fold names each device after its schematic instance, so probes read the same on both
$(CORE_FOLDED): $(CORE_EXTRACTED) layout/fold.py $(DRAWN_NETLIST)
	$(PYTHON) layout/fold.py --schematic $(DRAWN_NETLIST) $< $@

# Layout plot of the datasheet, generated from the GDS and committed
layout-plot: $(CORE_GDS)
	$(PYTHON) layout/plot.py $(CORE_GDS) doc/layout.png

test: all
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff: all
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

logic:
	bash benches/logic/run.sh

flow:
	bash benches/flow/run.sh

oppoint: all
	$(PYTHON) -m benches.oppoint

clean:
	rm -rf build

# Recorded sweeps, too long for CI; CASES narrows them, for example CASES="fast_hot:2e-9",
# CASES="cross_ss_cold:smallsignal", CASES="typical_hot" or CASES="slow_cold"
bondwire: all
	CASES="$(CASES)" $(PYTHON) -m benches.records bondwire

crossings: all
	CASES="$(CASES)" $(PYTHON) -m benches.records crossings

model-sweep: all
	CASES="$(CASES)" $(PYTHON) -m benches.records model_sweep

ripple: all
	CASES="$(CASES)" $(PYTHON) -m benches.records ripple

plots:
	$(PYTHON) -m benches.plots

tables:
	$(PYTHON) -m benches.tables
