# sissyncpump

CONFIG := signoff/sissyncpump.toml
PDK_ROOT ?= /opt/pdk
CORNER ?= tt
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CROSSINGS := benches/crossings.toml
CROSSING_CORNERS := ss_cold_highvdd,ff_hot_lowvdd,ss_hot_highvdd,ff_cold_lowvdd,sf_27,fs_27,sf_cold_lowvdd,sf_cold_highvdd,sf_hot_lowvdd,sf_hot_highvdd,fs_cold_lowvdd,fs_cold_highvdd,fs_hot_lowvdd,fs_hot_highvdd,ss_cold_lowrc,ff_hot_highrc
CROSSING_BENCHES := trim trim_step ota_loop leak pfd_hold pfd_hold_rising release release_rising offset offset_rising skew_rising function
FINE_BENCHES := pfd_hold_rising release_rising offset_rising skew_rising
FINE_CORNERS := tt,ss_cold,ff_hot,$(CROSSING_CORNERS)
CROSSING_JOBS ?= 3
RISING_FILTER := benches/rising_filter.toml
RISING_FILTER_JOBS ?= 2

.PHONY: all setup build layout layout-png layout-report function bench logic flow records model-run model-inl model-duty model-yield model-ripple test pytest signoff stimulus skew-chgtol offset-duty crossings rising-filter crossings-fine rising-duty mismatch-hot modcheck clean

all: setup layout function

# Install the Python package with its test tools
setup: build/.setup

build/.setup: pyproject.toml
	mkdir -p build
	$(PYTHON) -m pip install -q --no-cache-dir --disable-pip-version-check -e ".[test]"
	touch $@

# Build what the benches need
build: build/ctrl_cosim.vvp

build/ctrl_cosim.vvp: rtl/syncpump_ctrl.sv benches/ctrl_cosim.sv
	mkdir -p build
	iverilog -g2012 -o $@ $^

# Regenerate the committed bench stimulus
stimulus:
	$(PYTHON) benches/stimulus.py function benches/function_stim.sp
	$(PYTHON) benches/stimulus.py skew benches/skew_stim.sp
	$(PYTHON) benches/stimulus.py skew_rising benches/skew_rising_stim.sp

# Draw the charge pump with Magic's device generators
layout: build/layout/cp.gds

build/layout/cp.gds: layout/cp.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/cp.tcl \
		</dev/null >build/layout/cp.log 2>&1 || { tail -40 build/layout/cp.log; exit 1; }
	test -s $@ || { tail -40 build/layout/cp.log; echo "layout: Magic wrote no $@"; exit 1; }
	@echo "layout: $@ written, Magic's log in build/layout/cp.log"

# Render the committed picture of the drawn pump
layout-png: build/layout/cp.gds
	klayout -zz -r layout/render.py

# Report the steering-switch gate line loads and the plate coverage of the drawn pump
layout-report: build/layout/cp.gds
	signoff run signoff/cp.toml --only pex
	$(PYTHON) layout/wires.py
	klayout -zz -r layout/coverage.py

# Main job: the whole macro at one corner
function: build layout
	signoff sim $(CONFIG) function --corner $(CORNER)

# Any one bench while working: make bench BENCH=trim CORNER=ss_cold
bench: build layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# The control logic's bench and reset test, and its OpenROAD flow
logic:
	signoff sim $(CONFIG) logic --out build/logic

flow:
	signoff sim $(CONFIG) flow --out build/flow

# Records from the model, outside CI
# Run the model bench at tt once for each make call, so that every record names the commit it came from.
MODEL_RUN := build/records/model
MODEL_PARAMETERS := $(MODEL_RUN)/spec/model/tt/parameters.json
TRIM_SAMPLES := doc/records/trim_samples_tt.csv

records: model-inl model-duty model-yield model-ripple

model-run: build layout
	signoff sim $(CONFIG) model --corner tt --out $(MODEL_RUN)
	@echo "records: model bench at tt, commit $$(git rev-parse --short HEAD)$$(git diff --quiet || echo ' with changes'), $$(date -u +%F)"

model-inl: model-run
	$(PYTHON) -m sissyncpump.records inl $(MODEL_PARAMETERS)

model-duty: model-run
	$(PYTHON) -m sissyncpump.records duty $(MODEL_PARAMETERS)

model-yield: model-run
	$(PYTHON) -m sissyncpump.records yield $(MODEL_PARAMETERS) $(TRIM_SAMPLES)

# The ripple needs only the bench filter and Icp, so it skips the model bench
model-ripple:
	$(PYTHON) -m sissyncpump.records ripple --duty 0.45

# Runs outside CI, recorded in the datasheet: skew at a tenth of the charge tolerance,
# and the offset with SYNC at 45% duty
skew-chgtol: build layout
	rm -rf build/chgtol && mkdir -p build/chgtol/build
	rsync -a --exclude build --exclude .git ./ build/chgtol/
	cp -r build/layout build/chgtol/build/
	sed -i 's/chgtol=1e-16/chgtol=1e-17/' build/chgtol/benches/skew.sp
	cd build/chgtol && signoff sim $(CONFIG) skew --corner tt

# The 45% duty offset is about 12.5 ns by design, so the 150 ps row misses here and make goes on.
offset-duty: build layout
	-OFFSET_DUTY=0.45 signoff sim $(CONFIG) offset --corner tt --out build/offset_duty

# The rising-edge mode's filter-loaded rows on its scaled loop filter, outside CI
rising-filter: build layout
	signoff sim $(RISING_FILTER) offset_rising_filter skew_rising_filter --corner tt,ss_cold,ff_hot \
		-j $(RISING_FILTER_JOBS) --out build/rising_filter

# Crossing corners, outside CI
# Run every bench even after a missed row or a failed run, and fail at the end if either happened.
# Leave out the 30-sample set, which is asked for at typical only.
crossings: build layout
	status=0; for bench in $(CROSSING_BENCHES); do \
	  signoff sim $(CROSSINGS) $$bench --corner $(CROSSING_CORNERS) --samples 0 -j $(CROSSING_JOBS) --out build/crossings/$$bench || status=1; \
	done; exit $$status

# The rising-edge mode's benches at every corner with a 50 ps maximum step, outside CI
# A latch or divider that toggles only at a fine step races in silicon too. Run a copy of the tree
# whose decks cap the step at 50 ps, and stop if a substitution found nothing to change.
crossings-fine: build layout
	rm -rf build/fine && mkdir -p build/fine/build
	rsync -a --exclude build --exclude .git ./ build/fine/
	cp -r build/layout build/ctrl_cosim.vvp build/fine/build/
	sed -i 's/^\(\.tran 20p [^ ]* 0\) 2n$$/\1 50p/; s/^\(  tran 20p $$stop 0\) 2n$$/\1 50p/' build/fine/benches/pfd_hold_common.sp build/fine/benches/release_common.sp
	sed -i 's/^\.param max_step=.*$$/.param max_step=50p/' build/fine/benches/skew.sp build/fine/benches/skew_rising.sp
	sed -i 's/^MAX_STEP = .*$$/MAX_STEP = {0: "0.05n", 1: "0.05n"}/' build/fine/benches/offset.py
	test $$(grep -c ' 0 50p$$' build/fine/benches/pfd_hold_common.sp) = 1
	test $$(grep -c ' 0 50p$$' build/fine/benches/release_common.sp) = 2
	test $$(cat build/fine/benches/skew.sp build/fine/benches/skew_rising.sp | grep -c '^.param max_step=50p$$') = 2
	test $$(grep -c '^MAX_STEP = {0: "0.05n", 1: "0.05n"}$$' build/fine/benches/offset.py) = 1
	cd build/fine && status=0; for bench in $(FINE_BENCHES); do \
	  signoff sim benches/crossings.toml $$bench --corner $(FINE_CORNERS) --samples 0 -j $(CROSSING_JOBS) --out ../crossings_fine/$$bench || status=1; \
	done; exit $$status

# The rising-edge mode's release and relation filter with REF at 20% and 80% duty, outside CI
DUTY_ENDS := 0.2 0.8
DUTY_CORNERS ?= tt,ss_cold,ff_hot
rising-duty: build layout
	status=0; for duty in $(DUTY_ENDS); do \
	  signoff sim $(CONFIG) release_rising --corner $(DUTY_CORNERS) --at ref_duty=$$duty -j $(CROSSING_JOBS) --out build/rising_duty/release_rising_$$duty || status=1; \
	  POWERUP_DUTY=$$duty signoff sim $(CONFIG) powerup --corner $(DUTY_CORNERS) -j $(CROSSING_JOBS) --out build/rising_duty/powerup_$$duty || status=1; \
	done; exit $$status

# The rising-edge mode's charge hold under 30 mismatch samples at ss, 1.98 V, 125 C, outside CI
mismatch-hot: build layout
	signoff sim benches/mismatch_hot.toml pfd_hold_rising --corner ss_hot_highvdd -j $(CROSSING_JOBS) --out build/mismatch_hot

# The release bench at ss_cold once more under plain ngspice, whose BSIM4 parameter check the kit's
# start-up file turns off: run the deck that signoff wrote in a copy of its folder, with no .spiceinit
# there or in HOME, and fail on any fatal model check.
modcheck: build layout
	rm -rf build/modcheck
	signoff sim $(CONFIG) release --corner ss_cold --out build/modcheck/signoff
	mkdir -p build/modcheck/plain build/modcheck/home
	cp build/modcheck/signoff/spec/release/ss_cold/run.sp build/modcheck/signoff/spec/release/ss_cold/cells.spice build/modcheck/plain/
	cd build/modcheck/plain && HOME=$(CURDIR)/build/modcheck/home ngspice -b run.sp >run.log 2>&1 || { tail -20 run.log; exit 1; }
	@if grep -i "fatal" build/modcheck/plain/run.log; then echo "modcheck: a model check failed"; exit 1; fi
	@grep "release_error_ns" build/modcheck/plain/run.log
	@echo "modcheck: no fatal model check, $$(grep -c '^Warning' build/modcheck/plain/run.log) warnings, log in build/modcheck/plain/run.log"

test: pytest signoff

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: build layout
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build
