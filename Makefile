CELLS := vieref_core vieref_ota vieref_startup vieref_dist
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
SEED ?= 1

.PHONY: all deps netlist tt corners crossings mc test pytest signoff clean

all: netlist

deps: build/.deps

build/.deps: requirements.txt
	$(PYTHON) -m pip install -q -r requirements.txt
	@mkdir -p $(@D) && touch $@

netlist: $(NETLISTS)

# xschem wants ~/.xschem, which a fresh HOME lacks
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) $<
	@grep -q '^.subckt $*' $@

tt: deps netlist
	signoff sim signoff/vieref.toml transient --corner tt --samples 0

# RECORDED SWEEPS
# Outside CI. Each writes its document under doc/ and names its run there.

corners: deps netlist
	$(PYTHON) -m vieref.sweep corners

crossings: deps netlist
	$(PYTHON) -m vieref.sweep crossings

mc: deps netlist
	$(PYTHON) -m vieref.mismatch --seed $(SEED)

pytest: deps
	$(PYTHON) -m pytest -q tests

signoff: deps netlist
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: pytest signoff

clean:
	rm -rf build
