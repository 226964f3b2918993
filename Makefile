SIGNOFF ?= signoff
CONFIG  := signoff/alom.toml
JOBS    ?= 8

.PHONY: setup sim loop-step test tests edge window line line-seeds model ripple logic flow lint plots clean netlists
setup:
	bash tools/setup.sh

# run A: lock, spur, power and the settling against the model at tt
sim: setup
	$(SIGNOFF) sim $(CONFIG) loop --corner tt_0v70_25c --at cwire=0.15f

# run A at the reset gears, then run B (the 6 ps period step), at the three corners; not in CI
loop-step: setup
	ALOM_LOOP_ARGS=--run-b $(SIGNOFF) sim $(CONFIG) loop --at cwire=0.15f

tests:
	python3 tests/run.py

test: setup tests
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)
	@echo "---- signoff/pending: what is not met or not built yet ----"
	@cat signoff/pending

line: setup
	$(SIGNOFF) sim $(CONFIG) line --corner tt_0v70_25c --at cwire=0.15f

# the line's 10-seed mismatch sweep at every corner and load (CI runs 3 seeds)
line-seeds: setup
	ALOM_LINE_ARGS="--seeds 10" $(SIGNOFF) sim $(CONFIG) line

edge: setup
	$(SIGNOFF) sim $(CONFIG) edge --corner tt_0v70_25c --at cwire=0.15f

window: setup
	$(SIGNOFF) sim $(CONFIG) window --corner tt_0v70_25c --at cwire=0.15f

model: setup
	$(SIGNOFF) sim $(CONFIG) model --corner tt_0v70_25c --at cwire=0.15f

ripple: setup
	$(SIGNOFF) sim $(CONFIG) ripple --corner tt_0v70_25c --at cwire=0.15f

flow: setup
	$(SIGNOFF) sim $(CONFIG) flow

# leaf cells: SPICE from the xschem schematics, headless
NETLISTS := $(patsubst cells/%.sch,build/netlists/%.sp,$(wildcard cells/*.sch))
netlists: $(NETLISTS)

build/netlists/%.sp: cells/%.sch $(wildcard cells/sym/*.sym) xschemrc
	@mkdir -p build/netlists/xschem
	@rm -f $@ build/netlists/xschem/$*.spice
	xschem -q -x -n -s --rcfile xschemrc --netlist_path build/netlists/xschem $< > build/netlists/xschem/$*.log 2>&1
	@# a missing symbol or an unnamed net (a pin that meets no label) is a fault, not a netlist
	@grep -q '^\.subckt $* ' build/netlists/xschem/$*.spice && grep -q '^\.ends' build/netlists/xschem/$*.spice \
	  || { echo "netlists: no subcircuit $* in build/netlists/xschem/$*.spice" >&2; exit 1; }
	@! grep -n 'IS MISSING\|\bnet[0-9]' build/netlists/xschem/$*.spice >&2 \
	  || { echo "netlists: $< has a missing symbol or an unnamed net" >&2; exit 1; }
	@{ echo "* generated from $< by xschem (make netlists); not edited by hand"; \
	  tail -n +2 build/netlists/xschem/$*.spice; } > $@

-include rtl/rtl.mk

clean:
	rm -rf build spec
