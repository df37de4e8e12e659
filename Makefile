# wadi-print: build from source, then test and sign off
PYTHON ?= python3
TCLSH ?= tclsh
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists benches fingerprint test unit signoff clean
all: netlists benches vvp

include rtl/build.mk

netlists: cells/wadi_core.spice cells/wadi_macro.spice

# Generated files are committed beside their scripts, and typed out again on every build.
cells/wadi_core.spice cells/wadi_macro.spice &: cells/levels.tcl FORCE
	$(TCLSH) cells/levels.tcl

benches: benches/snm.sp benches/gentime.sp benches/macro.sp benches/sram.sp

benches/macro.sp benches/sram.sp &: benches/whole.tcl FORCE
	$(TCLSH) benches/whole.tcl

benches/%.sp: benches/%.tcl FORCE
	$(TCLSH) $< > $@

FORCE:

# One regeneration on the whole circuit at typical, first seed
fingerprint: all
	$(SIGNOFF) sim signoff/wadi.toml macro --corner tt --samples 2
	$(PYTHON) -m wadi.show build/signoff/wadi.sim.macro/spec/macro/tt_sample_1

unit:
	$(PYTHON) -m pytest -q tests

# Every configuration is run whole, and a failed one fails the target after all have run.
signoff: all
	@status=0; for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config 2>&1 | tee build/$$(basename $$config .toml).signoff.log; \
	    tail -n 1 build/$$(basename $$config .toml).signoff.log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	done; exit $$status

test: all unit
	@$(MAKE) --no-print-directory signoff; status=$$?; \
	echo "---- signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build
