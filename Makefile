# intank build: leaf netlists from xschem, the core netlist, the sequencer's co-simulation image

SHELL := /bin/bash
PYTHON ?= python3

CELLS := dcopa coarse_bank fine_bank gate_bias range_switch
CELL_NETLISTS := $(CELLS:%=build/xschem/%.spice)
CORE_NETLIST := build/netlist/intank_core.spice
COSIM_IMAGE := build/cosim/intank_seq.vvp
COSIM_RTL := rtl/intank_seq.sv rtl/intank_seq_cosim.sv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists cosim test signoff logic flow oppoint plots tables bondwire crossings clean

all: $(CORE_NETLIST) $(COSIM_IMAGE)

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

# Recorded sweeps, too long for CI; CASES narrows them, for example CASES="fast_hot:2e-9"
# or CASES="cross_ss_cold:smallsignal"
bondwire: all
	CASES="$(CASES)" $(PYTHON) -m benches.records bondwire

crossings: all
	CASES="$(CASES)" $(PYTHON) -m benches.records crossings

plots:
	$(PYTHON) -m benches.plots

tables:
	$(PYTHON) -m benches.tables
