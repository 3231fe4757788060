SIGNOFF ?= signoff
PYTHON ?= python3
KLAYOUT ?= klayout
KIT_KLAYOUT = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
CONFIG := signoff/kobnfc_doubler.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
VDD ?= 1.4
ILOAD ?= 0.001

.PHONY: demo test pytest signoff layout picture doubler startup iq bias power_good settle long startup_long codes \
	brownout consumption range crossings plots

demo:
	$(SIGNOFF) sim $(CONFIG) doubler --corner tt --at vdd=1.4 --at iload=0.001 --samples 0

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@mkdir -p build
	@for config in $(CONFIGS); do \
	  log=build/signoff-$$(basename $$config .toml).log; \
	  $(SIGNOFF) run $$config 2>&1 | tee $$log; \
	  tail -n 1 $$log | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done

# the drawn core. the script always runs, since it reads the cells' sizes and
# takes a few seconds.
layout:
	KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT) -zz -r layout/core.py

picture: layout
	KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT) -zz -r layout/picture.py

doubler:
	$(SIGNOFF) sim $(CONFIG) doubler --corner $(CORNER) --at vdd=$(VDD) --at iload=$(ILOAD) --samples 0

startup iq bias power_good:
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER)

.PHONY: levels

levels:
	$(SIGNOFF) sim $(CONFIG) levels --corner $(CORNER)

# runs started 5% low and 5% high, against the demo run
settle:
	$(SIGNOFF) sim $(CONFIG) doubler --corner tt --at vdd=1.4 --at iload=0.001 --at start_scale=0.95 --samples 0 --out build/settle_low
	$(SIGNOFF) sim $(CONFIG) doubler --corner tt --at vdd=1.4 --at iload=0.001 --at start_scale=1.05 --samples 0 --out build/settle_high

# 600 carrier cycles, 580 of them before the window, 550 of those at the
# frozen emf. the run takes several times the bench's time-out, so a copy of
# the configuration in build/ raises the patience.
long: build/long.toml
	$(SIGNOFF) sim build/long.toml doubler --corner tt --at vdd=1.4 --at iload=0.001 --at cycles_settle=550 --samples 0 --out build/long

build/long.toml: $(CONFIG)
	@mkdir -p build
	(echo "patience = 8"; cat $(CONFIG)) > $@

# the startup bench with a cold run of 40 us in place of 11.5 us, long enough
# for vout to settle, so that its post step also checks the end against the
# final
startup_long: build/long.toml
	$(SIGNOFF) sim build/long.toml startup --corner $(CORNER) --at long_run=1 --samples 0 --out build/startup_long

# each neighbour of the default offset codes (01 on every pin), one pin group
# at a time, at both ends of the corner range
CODE_RUNS := tt:1.4 ss_hot:1.2 ff_hot:1.6
CODE_SETS := on=00 on=10 off=00 off=10

codes:
	@for run in $(CODE_RUNS); do \
	  corner=$${run%%:*}; vdd=$${run#*:}; \
	  for set in $(CODE_SETS); do \
	    group=$${set%%=*}; code=$${set#*=}; \
	    $(SIGNOFF) sim $(CONFIG) doubler --corner $$corner --at vdd=$$vdd --at iload=0.001 --samples 0 \
	      --at $${group}_n1=$${code%?} --at $${group}_n0=$${code#?} \
	      --at $${group}_p1=$${code%?} --at $${group}_p0=$${code#?} \
	      --out build/codes/$${corner}_$${group}_$$code || exit 1; \
	  done; \
	done

# the ip's own current from vout, by part, on the schematic, since the
# extracted netlist renumbers the devices. the deck is the doubler deck with
# the channel currents of the devices that draw on vout saved, and the
# configuration is the doubler's with that deck as one more bench.
consumption: build/consumption.toml build/consumption/doubler.sp
	$(SIGNOFF) sim build/consumption.toml consumption --schematic --corner tt --at vdd=1.4 --at iload=0.001 --samples 0 --out build/consumption/run

build/consumption/doubler.sp: benches/doubler.sp $(wildcard cells/*.spice) kobnfc/consumption.py
	@mkdir -p build/consumption
	$(PYTHON) -m kobnfc.consumption deck benches/doubler.sp $@

build/consumption.toml: $(CONFIG)
	@mkdir -p build
	(cat $(CONFIG); printf '\n[[bench]]\nname = "consumption"\ndeck = "build/consumption/doubler.sp"\npost = "$(PYTHON) -m kobnfc.consumption post benches/doubler.sp"\nminutes = 30\n') > $@

# the doubler bench over the input and load range at every corner, on the
# extracted core. narrow it with RANGE_CORNERS, RANGE_VDD and RANGE_ILOAD.
JOBS ?= 2
RANGE_CORNERS ?= tt,ss_cold,ss_hot,ff_hot
RANGE_VDD ?= 1.2,1.4,1.6
RANGE_ILOAD ?= 0.0001,0.001,0.002

# signoff sim exits non-zero where a point misses or lacks a row's figure,
# which a sweep beyond the rows' conditions expects, so the table is written
# anyway. the table fails on a point whose run left no output.
range: layout
	-$(SIGNOFF) sim $(CONFIG) doubler --corner $(RANGE_CORNERS) --at vdd=$(RANGE_VDD) --at iload=$(RANGE_ILOAD) --samples 0 -j $(JOBS) --out build/range
	$(PYTHON) -m kobnfc.range build/range > build/range/range.rst

# crossings of the transistor and passive corners at the low supply, beyond
# the corners of the specification, on each block's shortest bench
CROSSING_CORNERS ?= ff_hot_low,ff_wcs,ss_bcs,ss_cold
CROSSING_BENCHES ?= bias iq levels power_good

crossings: layout build/crossings/kobnfc_doubler.toml build/crossings/core.toml
	@for bench in $(CROSSING_BENCHES); do \
	  $(SIGNOFF) sim build/crossings/kobnfc_doubler.toml $$bench --corner $(CROSSING_CORNERS) --samples 0 -j $(JOBS) \
	    --out build/crossings/$$bench || exit 1; \
	done
	$(SIGNOFF) sim build/crossings/core.toml core --corner $(CROSSING_CORNERS) --at iload=0.001 --samples 0 -j $(JOBS) \
	  --out build/crossings/core

build/crossings/%.toml: signoff/%.toml signoff/crossings.corners
	@mkdir -p build/crossings
	cat $^ > $@

# the brown-out run at 1.2 V and 1 mA, at both ends of the temperature range.
# its bench is added to a copy of the configuration in build/, so that
# signoff run never starts it.
BROWNOUT_CORNERS := tt ss_cold

brownout: build/brownout.toml
	@for corner in $(BROWNOUT_CORNERS); do \
	  $(SIGNOFF) sim build/brownout.toml brownout --corner $$corner --at vdd=1.2 --at iload=0.001 --samples 0 \
	    --out build/brownout/$$corner || exit 1; \
	done

build/brownout.toml: $(CONFIG)
	@mkdir -p build
	(echo "patience = 4"; cat $(CONFIG); printf '\n[[bench]]\nname = "brownout"\ndeck = "benches/brownout.sp"\npost = "python3 -m kobnfc.post brownout"\nminutes = 60\n') > $@

# the passive plateau at 1.2 V peak into 10 kohm: the startup bench with su
# held high through a 60 us cold run, at the four corners
.PHONY: passive held

passive: build/long.toml
	$(SIGNOFF) sim build/long.toml startup --corner tt,ss_cold,ss_hot,ff_hot --at vdd=1.2 --at passive=1 --at startup_us=60 --samples 0 -j 2 --out build/passive

# the core with vout held from a stiff source at each level, su held low, at
# 1.2 V peak and the four corners; the lowest level with no missed cycle is
# the lowest vout at which both comparators still switch
HELD_LEVELS ?= 1.8,1.7,1.6,1.5,1.4,1.3,1.2

held:
	$(SIGNOFF) sim signoff/core.toml core --corner tt,ss_cold,ss_hot,ff_hot --at vdd=1.2 --at held=1 --at held_v=$(HELD_LEVELS) --at cycles_settle=10 --at cycles_window=10 --samples 0 -j 2 --out build/held

# the plots of doc/ from a range sweep, the tt runs of signoff run and the
# model on a parameter file of the block simulations. the committed ones come
# from other folders, named in doc/datasheet.rst
PLOT_RANGE ?= build/range
PLOT_STARTUP ?= build/signoff/kobnfc_doubler/spec/startup/tt_vdd_1.2
PLOT_DOUBLER ?= build/signoff/kobnfc_doubler/spec/doubler/tt_iload_0.001_vdd_1.4
PLOT_BLOCKS ?= build/blocks/tt/blocks.json
PLOT_DIR ?= doc

plots:
	$(PYTHON) -m kobnfc.plots $(PLOT_RANGE) $(PLOT_STARTUP) $(PLOT_DOUBLER) $(PLOT_BLOCKS) $(PLOT_DIR)

# the block simulations for the model at CORNER, run by hand. signoff's iq run
# leaves the header and the netlist, with the core extracted, that a command
# bench would be given.
.PHONY: blocks

BLOCKS := build/blocks/$(CORNER)

blocks: layout
	rm -rf $(BLOCKS)
	$(SIGNOFF) sim $(CONFIG) iq --corner $(CORNER) --out $(BLOCKS)/iq
	sed -n '1,/^\.include cells\.spice/p' $(BLOCKS)/iq/spec/iq/$(CORNER)/run.sp | sed '$$d' > $(BLOCKS)/header.spice
	cp $(BLOCKS)/iq/spec/iq/$(CORNER)/cells.spice $(BLOCKS)/cells.spice
	value() { sed -n "s/^\.$$1[ =]*\([-0-9.eE+]*\)$$/\1/p" $(BLOCKS)/header.spice | tail -n 1; }; \
	SPICE_USERINIT_DIR=$(abspath $(BLOCKS))/iq/spice SIGNOFF_DIR=$(BLOCKS) SIGNOFF_CORNER=$(CORNER) \
	SIGNOFF_HEADER=$(BLOCKS)/header.spice SIGNOFF_NETLIST=$(BLOCKS)/cells.spice \
	SIGNOFF_VDD=$$(value 'param vdd') SIGNOFF_TEMP=$$(value temp) SIGNOFF_VRAIL=$$(value 'param vrail') \
	$(PYTHON) -m kobnfc.blocks

# the model against make range and the start-up bench, on block parameters
# measured at each corner. the range and signoff runs are read from their
# folders, never run here.
.PHONY: model_sweep

comma := ,
MODEL_CORNERS ?= tt,ss_cold,ss_hot,ff_hot
MODEL_RANGE ?= build/range
MODEL_STARTUP ?= build/signoff/kobnfc_doubler/spec/startup

model_sweep:
	@for corner in $(subst $(comma), ,$(MODEL_CORNERS)); do \
	  $(MAKE) --no-print-directory blocks CORNER=$$corner || exit 1; \
	done
	@mkdir -p build/model_sweep
	$(PYTHON) -m kobnfc.model_sweep build/blocks $(MODEL_RANGE) $(MODEL_STARTUP) --corners $(MODEL_CORNERS) \
	  > build/model_sweep/model_sweep.rst

# the doubler bench over mismatch at 1.4 V peak and 1 mA, on the extracted
# core, with a nominal run at each corner. sample k always has seed k, so a
# narrower MISMATCH_SAMPLES reruns the first samples of the full sweep.
.PHONY: mismatch

MISMATCH_CORNERS ?= tt,ss_cold
MISMATCH_SAMPLES ?= 30

mismatch: layout
	-$(SIGNOFF) sim $(CONFIG) doubler --corner $(MISMATCH_CORNERS) --at vdd=1.4 --at iload=0.001 --samples $(MISMATCH_SAMPLES) \
	  -j $(JOBS) --out build/mismatch/runs
	$(PYTHON) -m kobnfc.mismatch build/mismatch/runs > build/mismatch/mismatch.rst
