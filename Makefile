CELLS := vieref_core vieref_ota vieref_startup vieref_curv vieref_dist
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON ?= python3
SEED ?= 1

.PHONY: all deps netlist tt corners crossings mc model datasheet test pytest signoff clean layout extract png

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

tt: deps netlist layout
	signoff sim signoff/vieref.toml transient --corner tt --samples 0

# RECORDED SWEEPS
# Outside CI. Each writes its document under doc/ and names its run there.

corners: deps netlist layout
	$(PYTHON) -m vieref.sweep corners

crossings: deps netlist layout
	$(PYTHON) -m vieref.sweep crossings

mc: deps netlist layout
	$(PYTHON) -m vieref.mismatch --seed $(SEED)

# MODEL AND DATASHEET
# The model runs at the slow corner through signoff's own model bench, then adds mismatch, yield
# and noise. The datasheet reads the last sign-off run and the model's report, and makes either
# only where it is missing. It refuses a run whose inputs have changed since.
model: deps netlist layout
	$(PYTHON) -m vieref.model --corner ss

build/model/ss_cold/report.json: | deps netlist layout
	$(PYTHON) -m vieref.model --corner ss

build/signoff/vieref/report.json: | deps netlist layout
	signoff run signoff/vieref.toml

datasheet: deps build/signoff/vieref/report.json build/model/ss_cold/report.json
	$(PYTHON) -m vieref.datasheet

pytest: deps
	$(PYTHON) -m pytest -q tests

signoff: deps netlist layout
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: pytest signoff

# LAYOUT
# Magic stamps the GDS with the time it was written, so it is redrawn only when the script changes,
# and a sign-off run's input hashes stay valid for the datasheet. Magic exits 0 even when the script
# stops on an error, so the GDS is removed first and looked for after.
layout: build/layout/vieref_core.gds

build/layout/vieref_core.gds: layout/vieref_core.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/vieref_core.tcl </dev/null >build/layout/magic.log 2>&1
	@test -s $@ || { tail -5 build/layout/magic.log; exit 1; }

extract: netlist layout
	signoff run signoff/vieref_core.toml --only drc,lvs,pex -j 2

png: layout
	klayout -zz -r layout/vieref_core_png.py -rd gds=build/layout/vieref_core.gds -rd png=doc/vieref_core.png

clean:
	rm -rf build
