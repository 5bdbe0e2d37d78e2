# Awakey identity-key macro

PYTHON ?= python3
CORNER ?= tt
GEN := build/gen
VVP := build/cosim/awakey_macro_tester.vvp

.PHONY: all build generated cosim test unit signoff sim macro clean

all: build

build: generated cosim

# Check that the committed array netlists match their generator
generated:
	@echo "checking generated netlists"
	@mkdir -p $(GEN)
	@$(PYTHON) tools/gen_array.py --full $(GEN)/awakey_array.spice \
		--critical $(GEN)/array_critical.sp --fuses $(GEN)/macro_fuses.sp > /dev/null
	@diff -u cells/awakey_array.spice $(GEN)/awakey_array.spice
	@diff -u benches/include/array_critical.sp $(GEN)/array_critical.sp
	@diff -u benches/include/macro_fuses.sp $(GEN)/macro_fuses.sp
	@echo "generated netlists match"

# Build the sequencer and bench tester for d_cosim
cosim: $(VVP)

$(VVP): rtl/awakey_enroll.sv benches/macro/awakey_macro_tester.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -Wno-timescale -s awakey_macro_tester -o $@ $^

# Run the project's own tests
unit: build
	bash tests/fuse/run.sh
	$(PYTHON) -m unittest discover -s tests/post -v
	bash tests/rtl/run.sh
	bash tests/cosim/run.sh
	$(PYTHON) tests/unit/periphery_benches.py
	$(PYTHON) tests/unit/readpath_benches.py

# Sign off the configuration
signoff: build
	signoff run signoff/awakey.toml

test: unit signoff

# Whole macro at one corner, outside CI
macro: build
	signoff sim benches/macro.toml macro --corner $(CORNER)
	@grep -h -E "^(key row|enrollment|read-back|bench finished)" \
		build/signoff/macro.sim.macro/spec/macro/$(CORNER)*/run.log || true

sim: CORNER = tt
sim: macro

clean:
	rm -rf build
