# sissyncpump

CONFIG := signoff/sissyncpump.toml
CORNER ?= tt
PYTHON ?= python3

.PHONY: all build function test pytest signoff stimulus clean

all: function

# Build what the benches need
build: build/ctrl_cosim.vvp

build/ctrl_cosim.vvp: rtl/syncpump_ctrl.sv benches/ctrl_cosim.sv
	mkdir -p build
	iverilog -g2012 -o $@ $^

# Regenerate the committed bench stimulus
stimulus:
	$(PYTHON) benches/stimulus.py function benches/function_stim.sp
	$(PYTHON) benches/stimulus.py skew benches/skew_stim.sp

# Main job: the whole macro at one corner
function: build
	signoff sim $(CONFIG) function --corner $(CORNER)

# Any one bench while working: make bench BENCH=trim CORNER=ss_cold
bench: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run $(CONFIG)

clean:
	rm -rf build
