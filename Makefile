# Awakey identity-key macro

PYTHON ?= python3
PYTHON_EXE ?= python3
CORNER ?= tt
GEN := build/gen
COSIM := build/cosim
TESTER := $(COSIM)/awakey_macro_tester.so
SHIM_SOURCE := $(abspath $(dir $(shell command -v ngspice))/../share/ngspice/scripts/src)
MACRO_OUT := build/macro
JOBS ?= 2
# Sign-off's simulations at once: four more than the cores, so that the ten macro runs and the
# short benches keep every core busy instead of running in two waves, and no more than the
# memory holds at 1.6 GB a macro run with 5 GB to spare (11 on 8 cores and 24 GB)
SIGNOFF_JOBS ?= $(shell cores=$$(nproc); mem=$$(awk '/MemTotal/ {print int($$2 / 1024)}' /proc/meminfo); \
	jobs=$$((cores + 4)); cap=$$(((mem - 5000) / 1600)); [ $$cap -lt $$jobs ] && jobs=$$cap; \
	[ $$jobs -lt 1 ] && jobs=1; echo $$jobs)

.PHONY: all build generated cosim gds pex test unit unit-fast signoff sim macro crossings stuck-latch plots clean

all: build

build: generated cosim gds pex

# Draw the header group and the array tile for extraction in sign-off
gds:
	@mkdir -p build/gds
	$(PYTHON_EXE) layout/awakey_group.py build/gds/awakey_group.gds
	$(PYTHON_EXE) layout/awakey_tile.py build/gds/awakey_tile.gds

# Magic's extraction of the drawn group (by signoff extract) with its parallel fingers merged,
# which the benches of signoff/awakey.toml simulate. The header is bundled into devices of at
# most 70 um: the kit's body resistors are per instance, and one 700 um device kicked HT twice
# as hard as its fingers do at turn-on (doc/failures.md).
pex: gds
	@mkdir -p build/pex
	signoff extract signoff/awakey_group.toml awakey_group
	$(PYTHON) tools/merge_fingers.py --width HDRB=70 build/extracted/awakey_group.spice build/pex/awakey_group.spice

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

# Build the sequencer and bench tester for d_cosim with Verilator
cosim: $(TESTER)

# The installed shim frees its VerilatedContext when setup returns while the model still
# uses it, so the build takes a copy that keeps the context. vlnggen names its library
# after a .v source only, so the .sv build comes out as .so and is renamed.
$(TESTER): rtl/awakey_enroll.sv benches/macro/awakey_macro_tester.sv
	@echo "building the macro bench tester"
	@rm -rf $(COSIM)/verilator && mkdir -p $(COSIM)/verilator/src
	@sed -e 's/const std::unique_ptr<VerilatedContext> contextp{new VerilatedContext};/VerilatedContext *contextp = new VerilatedContext;/' \
		-e 's/new Vlng{contextp.get()}/new Vlng{contextp}/' \
		$(SHIM_SOURCE)/verilator_shim.cpp > $(COSIM)/verilator/src/verilator_shim.cpp
	@grep -q 'VerilatedContext \*contextp = new VerilatedContext;' $(COSIM)/verilator/src/verilator_shim.cpp \
		|| { echo "error: the installed verilator_shim.cpp changed, the context fix did not apply"; exit 1; }
	@cp $(SHIM_SOURCE)/verilator_main.cpp $(COSIM)/verilator/src/
	@ln -s $(SHIM_SOURCE)/ngspice $(COSIM)/verilator/src/ngspice
	@cd $(COSIM)/verilator && ngspice -- vlnggen -Wall -Wno-DECLFILENAME -Wno-UNUSEDSIGNAL --no-timing \
		--top-module awakey_macro_tester $(abspath $^) > build.log 2>&1 \
		|| { cat build.log; exit 1; }
	@test -f $(COSIM)/verilator/.so || { cat $(COSIM)/verilator/build.log; echo "error: vlnggen made no library"; exit 1; }
	@mv $(COSIM)/verilator/.so $@
	@echo "built $@"

# Run the project's own tests
unit: unit-fast
	bash tests/pex/compare.sh

unit-fast: build
	bash tests/fuse/run.sh
	$(PYTHON) -m unittest discover -s tests/post -v
	bash tests/rtl/run.sh
	bash tests/cosim/run.sh
	$(PYTHON) tests/unit/periphery_benches.py
	$(PYTHON) tests/unit/readpath_benches.py
	bash tests/sequencer/run.sh
	bash tests/flow/run.sh
	bash tests/model/run.sh
	bash tests/layout/run.sh
	bash tests/tile/run.sh
	bash tests/offset/run.sh
	bash tests/macro/run.sh
	$(PYTHON) -m unittest discover -s tests/pex -v
	bash tests/plots/run.sh

# Sign off the configurations
signoff: build
	signoff run signoff/awakey_group.toml -j $(SIGNOFF_JOBS)
	signoff run signoff/awakey_tile.toml -j $(SIGNOFF_JOBS)
	signoff run signoff/awakey.toml -j $(SIGNOFF_JOBS)

# Run the netlist comparison beside the group's and the tile's sign-off, before the macro's.
# A tile run holds 1.5 GB like a macro run, so the tile must not run beside the ten macro runs.
test: unit-fast
	@bash tests/pex/compare.sh > build/compare.log 2>&1 & compare=$$!; \
	signoff run signoff/awakey_group.toml -j $(SIGNOFF_JOBS) && \
	signoff run signoff/awakey_tile.toml -j $(SIGNOFF_JOBS); status=$$?; \
	wait $$compare; compare_status=$$?; \
	echo "bash tests/pex/compare.sh"; cat build/compare.log; \
	[ $$status -eq 0 ] && [ $$compare_status -eq 0 ]
	signoff run signoff/awakey.toml -j $(SIGNOFF_JOBS)

# Whole macro at one corner, no mismatch, with its progress
macro: build
	@rm -rf $(MACRO_OUT)
	@signoff sim signoff/awakey.toml macro --corner $(CORNER) --samples 0 --out $(MACRO_OUT) \
		> $(MACRO_OUT).log 2>&1 & \
	run=$$!; \
	log=$(MACRO_OUT)/spec/macro/$(CORNER)/run.log; \
	while [ ! -f $$log ] && kill -0 $$run 2>/dev/null; do sleep 2; done; \
	tail --pid=$$run -n +1 -F $$log 2>/dev/null | grep --line-buffered -E "^(read |pulse |enrollment|key row|read-back|[a-z_]+ = )"; \
	wait $$run; status=$$?; tail -n 3 $(MACRO_OUT).log; exit $$status

sim: CORNER = tt
sim: macro

# Whole macro once at each range crossing, no mismatch, outside sign-off
crossings: build
	signoff sim benches/crossings/macro_crossings.toml macro --samples 0 -j $(JOBS) --out build/crossings
	signoff run benches/crossings/program_crossing.toml

# Whole macro at tt on a copy with the sense latch stuck at 1, which must show bit errors
STUCK := build/stuck_latch
stuck-latch:
	@rm -rf $(STUCK) && mkdir -p $(STUCK)/tree
	@tar -c --exclude=./build --exclude=./.git . | tar -x -C $(STUCK)/tree
	@patch -d $(STUCK)/tree -p1 < tests/faults/sense_stuck_one.patch
	@$(MAKE) -C $(STUCK)/tree cosim gds
	@cd $(STUCK)/tree && signoff sim signoff/awakey.toml macro --corner tt --samples 0 --out ../run \
		> ../run.log 2>&1; status=$$?; tail -n 20 ../run.log; \
	errors=$$(sed -n 's/^.*bit_errors = *\([0-9][0-9]*\).*$$/\1/p' ../run/spec/macro/tt/run.log | tail -n 1); \
	if [ -z "$$errors" ]; then echo "stuck latch: no bit_errors figure (status $$status)"; exit 1; fi; \
	if [ "$$errors" -gt 0 ]; then echo "stuck latch caught: bit_errors = $$errors"; \
	else echo "stuck latch missed: bit_errors = 0"; exit 1; fi

# Datasheet plots from the read path, program and model benches
plots: build
	bash doc/plots/run.sh

clean:
	rm -rf build
