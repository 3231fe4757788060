SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/kobnfc_doubler.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
VDD ?= 1.4
ILOAD ?= 0.001

.PHONY: demo test pytest signoff doubler startup iq bias

demo:
	$(SIGNOFF) sim $(CONFIG) doubler --corner tt --at vdd=1.4 --at iload=0.001 --samples 0

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@mkdir -p build
	@for config in $(CONFIGS); do \
	  log=build/signoff-$$(basename $$config .toml).log; \
	  $(SIGNOFF) run $$config 2>&1 | tee $$log; \
	  tail -n 1 $$log | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done

doubler:
	$(SIGNOFF) sim $(CONFIG) doubler --corner $(CORNER) --at vdd=$(VDD) --at iload=$(ILOAD) --samples 0

startup iq bias:
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)
