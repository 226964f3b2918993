SIGNOFF ?= signoff
CONFIG  := signoff/alom.toml
JOBS    ?= 8

.PHONY: setup sim test tests edge line model ripple logic lint plots clean
setup:
	bash tools/setup.sh

# run A alone: lock, spur and power at tt
sim: setup
	ALOM_LOOP_ARGS=--no-step $(SIGNOFF) sim $(CONFIG) loop --corner tt_0v70_25c --at cwire=0.15f

tests:
	python3 tests/run.py

test: setup tests
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)
	@echo "---- signoff/pending: what is not met or not built yet ----"
	@cat signoff/pending

line: setup
	$(SIGNOFF) sim $(CONFIG) line --corner tt_0v70_25c --at cwire=0.15f

edge: setup
	$(SIGNOFF) sim $(CONFIG) edge --corner tt_0v70_25c --at cwire=0.15f

model: setup
	$(SIGNOFF) sim $(CONFIG) model --corner tt_0v70_25c --at cwire=0.15f

ripple: setup
	$(SIGNOFF) sim $(CONFIG) ripple --corner tt_0v70_25c --at cwire=0.15f

-include rtl/rtl.mk

clean:
	rm -rf build spec
