# mocrel: benches, tests and sign-off

VENV = build/venv
PYTHON = $(VENV)/bin/python
CORNER ?= tt
BLOCKS = refbuf pfd sampler chargepump chargepump_codes chargepump_start loopcap vtoi divider outgate wincomp
LOCKDIR = build/signoff/mocrel.sim.lock/spec/lock/$(CORNER)
RINGDIR = build/signoff/mocrel.sim.ring/spec/ring/$(CORNER)

.PHONY: venv test lock ring window logic coldstart figures signoff gmid blocks crossings clean

# Python environment of the benches, the model and the tests
venv: $(VENV)/.done
$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# unit tests of the measurement code and the scripts
test: venv
	$(PYTHON) -m pytest -q tests

# typical lock run on the whole transistor core, with its lock-transient plot
# signoff sim exits 1 while any row is unmet or unmeasured, so the target judges the bench by its own log
lock: venv
	@signoff sim signoff/mocrel.toml lock --corner $(CORNER) 2>&1 | tee build/lock_$(CORNER).log
	@tools/simreport lock $(CORNER) build/lock_$(CORNER).log $(LOCKDIR)/lock.png build/lock_$(CORNER).png

# ring bench: tuning range, band overlap and realigning factor
ring: venv
	@signoff sim signoff/mocrel.toml ring --corner $(CORNER) 2>&1 | tee build/ring_$(CORNER).log
	@tools/simreport ring $(CORNER) build/ring_$(CORNER).log $(RINGDIR)/tuning.png build/tuning_$(CORNER).png

# detector window against the detector's pulses at one corner, outside CI
window: venv
	tools/handbench mocrel.window $(CORNER)

# reset test of the logic in Icarus
logic: venv
	$(PYTHON) -m mocrel.logicbench

# start-up from the reset registers, the RTL against the netlists' preset levels and pump currents
coldstart: venv
	signoff sim signoff/mocrel.toml coldstart --corner $(CORNER)

# copy the typical tuning and lock plots into the documents, after make ring and make lock
figures:
	cp build/tuning_tt.png doc/figures/tuning_tt.png
	cp build/lock_tt.png doc/figures/lock_tt.png

# every check of the sign-off; only its last line SIGNOFF PASS is signed off
signoff: venv
	signoff run signoff/mocrel.toml

# sizing tables from the kit's devices
gmid: venv
	$(PYTHON) tools/gmid_sweep.py

# each block's own bench at one corner
blocks:
	@for block in $(BLOCKS); do tools/simdeck benches/blocks/$$block.sp $(CORNER) || exit 1; done

# each block's own bench at the crossings of the specification's ranges
crossings:
	@for block in $(BLOCKS); do \
	  tools/simdeck benches/blocks/$$block.sp ss --temp -40 --tag ss_cold || exit 1; \
	  tools/simdeck benches/blocks/$$block.sp ff --temp 125 --vdd 1.71 --tag ff_hot_low || exit 1; \
	  tools/simdeck benches/blocks/$$block.sp ss --rc low --tag ss_rc_low || exit 1; \
	  tools/simdeck benches/blocks/$$block.sp ff --rc high --tag ff_rc_high || exit 1; \
	done

clean:
	rm -rf build
