# wadi-print: build from source, then test and sign off
PYTHON ?= python3
TCLSH ?= tclsh
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists benches layout fingerprint crossings ones-bias model-bits noise-hd flip-prob ageing identity-figures plots test unit signoff clean
all: netlists benches vvp tb layout

include rtl/build.mk
include tb/build.mk

netlists: cells/wadi_core.spice cells/wadi_core_wired.spice cells/wadi_macro.spice

# Generated files are committed beside their scripts, and typed out again on every build.
cells/wadi_core.spice cells/wadi_core_wired.spice cells/wadi_macro.spice &: cells/levels.tcl cells/card.tcl FORCE
	$(TCLSH) cells/levels.tcl

benches: benches/snm.sp benches/gentime.sp benches/macro.sp benches/sram.sp benches/macro_drawn.sp

benches/macro.sp benches/sram.sp benches/macro_drawn.sp &: benches/whole.tcl cells/card.tcl FORCE
	$(TCLSH) benches/whole.tcl

benches/%.sp: benches/%.tcl FORCE
	$(TCLSH) $< > $@

FORCE:

# Drawn blocks, from the kit's device generators; every size is read from cells/*.spice. The macro
# is assembled from the core and the periphery, and its LEF abstract is written with it.
MAGIC ?= magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := wadi_cell wadi_hdr wadi_blgnd
PERIPHERY := wadi_dec wadi_sa wadi_colpw

layout: build/layout/wadi_macro.gds

build/layout/%.gds: layout/%.tcl cells/%.spice layout/devices.tcl
	@mkdir -p $(@D)
	rm -f $@
	$(MAGIC) $< </dev/null
	test -s $@

build/layout/wadi_core.gds: layout/wadi_core.tcl layout/placing.tcl $(DRAWN:%=build/layout/%.gds)
	rm -f $@
	$(MAGIC) $< </dev/null
	test -s $@

build/layout/wadi_macro.gds: layout/wadi_macro.tcl layout/placing.tcl cells/wadi_macro.spice build/layout/wadi_core.gds \
		$(PERIPHERY:%=build/layout/%.gds)
	rm -f $@ build/layout/wadi_macro.lef
	$(MAGIC) $< </dev/null
	test -s $@ && test -s build/layout/wadi_macro.lef

# One regeneration on the whole circuit at typical, first seed
fingerprint: all
	$(SIGNOFF) sim signoff/wadi.toml macro --corner tt --samples 2
	$(PYTHON) -m wadi.show build/signoff/wadi.sim.macro/spec/macro/tt_sample_1

# Each block's shortest bench once at the crossings of the specification's ranges (outside CI).
# A crossing is CORNER:VDD:TEMP; the fingerprint bench runs 32 seeds, the others two.
# The four crossings run side by side, two cores each.
CROSSINGS := ss:1.62:85 ff:1.62:85 fs:1.62:-40 sf:1.98:-40
CROSSING_BENCHES := macro sram gentime snm
crossings: all
	@mkdir -p build/crossings
	@for crossing in $(CROSSINGS); do \
	    set -- $$(echo $$crossing | tr : ' '); \
	    name=$$1_$$2v_$$3c; \
	    { $(SIGNOFF) sim signoff/wadi.toml $(CROSSING_BENCHES) --corner $$1 --at vdd=$$2 --at temp=$$3 \
	        --samples 2 -j 2 --out build/crossings/$$name; \
	      $(SIGNOFF) sim signoff/wadi.toml fingerprint --corner $$1 --at vdd=$$2 --at temp=$$3 \
	        --samples 32 -j 2 --out build/crossings/$${name}_fingerprint; } > build/crossings/$$name.log 2>&1 & \
	done; wait
	@for crossing in $(CROSSINGS); do \
	    set -- $$(echo $$crossing | tr : ' '); \
	    echo "---- $$1_$$2v_$$3c"; grep -E '^(row|macro|sram|gentime|snm|fingerprint) ' build/crossings/$$1_$$2v_$$3c.log; \
	done

# Fraction of ones on 2,048 seeds drawn apart from CI's (outside CI)
ONES_SEED ?= 20261224
ones-bias: all
	$(SIGNOFF) sim signoff/wadi.toml fingerprint --corner tt --samples 2048 --seed $(ONES_SEED) -j 8 \
	    --out build/ones-bias > build/ones-bias.log 2>&1
	$(PYTHON) -m wadi.bias build/ones-bias/spec/fingerprint

# The timed model's fingerprint at each corner: the fingerprint bench on seeds 1 to 256, the bit of
# seed 16 r + c + 1 in row r, column c (outside CI; the files are committed beside wadi/model.py)
MODEL_CORNERS := tt ss ff sf fs
model-bits: all
	$(SIGNOFF) sim signoff/wadi.toml fingerprint --corner tt,ss,ff,sf,fs \
	    --samples 256 -j 8 --out build/model-bits > build/model-bits.log 2>&1
	for corner in $(MODEL_CORNERS); do \
	    $(PYTHON) -m wadi.model build/model-bits/spec/fingerprint $$corner model/fingerprint_$$corner.txt; \
	done

# Within-class distance with device noise on seeds 1 to 256 at every corner, and the latch estimate
# beside it (outside CI; hd_within_noise is its smoke row). A run takes about 8 CPU-seconds at tt.
NOISE_JOBS ?= 8
noise-hd: all
	$(SIGNOFF) sim signoff/wadi.toml noisy --corner tt,ss,sf,fs --samples 256 -j $(NOISE_JOBS) \
	    --out build/noise-hd/noisy > build/noise-hd.log 2>&1
	$(SIGNOFF) sim signoff/wadi.toml noisy --corner ff --samples 256 --at noise_step_ps=10 -j $(NOISE_JOBS) \
	    --out build/noise-hd/noisy_ff >> build/noise-hd.log 2>&1
	$(SIGNOFF) sim signoff/wadi.toml noise --corner tt,ss,ff,sf,fs --samples 2 -j $(NOISE_JOBS) \
	    --out build/noise-hd/noise >> build/noise-hd.log 2>&1
	grep -E '^(row hd_within_noise|noisy|noise) ' build/noise-hd.log
	! grep -E 'runs failed|not measured' build/noise-hd.log

# Flip probability of 64 seeded cells, each regenerated 16 times with noise at tt and ss, against
# the latch estimate (outside CI)
flip-prob: all
	$(SIGNOFF) sim signoff/wadi.toml noisy --corner tt,ss --samples 64 --at noise_runs=16 -j $(NOISE_JOBS) \
	    --out build/flip-prob/noisy > build/flip-prob.log 2>&1
	$(SIGNOFF) sim signoff/wadi.toml noise --corner tt,ss --samples 2 -j $(NOISE_JOBS) \
	    --out build/flip-prob/noise >> build/flip-prob.log 2>&1
	! grep -E 'runs failed|not measured' build/flip-prob.log
	$(PYTHON) -m wadi.flips build/flip-prob/noisy/spec/noisy build/flip-prob/noise/spec/noise

# Within-class distance after NBTI ageing at 1.98 V and 85 C, holding the own bit or its inverse:
# the critical shift of the winning load on seeds 1 to 256 at tt and ss, then the sweep of the
# shift law (outside CI; the figures are recorded in the design notes and the datasheet's plot).
AGEING_JOBS ?= 8
ageing: all
	$(SIGNOFF) sim signoff/wadi.toml ageing --corner tt,ss --samples 256 -j $(AGEING_JOBS) \
	    --out build/ageing > build/ageing.log 2>&1
	$(PYTHON) -m wadi.ageing build/ageing/spec/ageing build/ageing/ageing.csv tt ss > build/ageing/summary.txt
	$(PYTHON) doc/ageing_plot.py build/ageing/ageing.csv doc/img/ageing.png
	cat build/ageing/summary.txt

# The identity's figures over 2,048 seeds a corner (outside CI). The split noise of each condition
# is fitted on noisy runs of some seeds and checked on others: make flip-prob's and make noise-hd's
# runs, and runs of its own at ff and at ss and ff with 1.8 V and 27 C. The fingerprint bench then
# gives each seed's splits at tt, ss and ff, from which enrollment and reconstruction are drawn.
# The model's flip files come from make model-bits' runs, which must be there too.
IDENTITY_SEED ?= 20261226
IDENTITY_JOBS ?= 8
FLIP_RUNS := build/flip-prob/noisy/spec/noisy
NOISE_RUNS := build/noise-hd/noisy/spec/noisy
NOISE_FF_RUNS := build/noise-hd/noisy_ff/spec/noisy
MODEL_RUNS := build/model-bits/spec/fingerprint
identity-figures: all
	@for folder in $(FLIP_RUNS) $(NOISE_RUNS) $(NOISE_FF_RUNS) $(MODEL_RUNS); do \
	    test -d $$folder || { echo "no $$folder: run make flip-prob, noise-hd and model-bits first"; exit 1; }; \
	done
	@mkdir -p build/identity
	$(SIGNOFF) sim signoff/wadi.toml noisy --corner ss,ff --at vdd=1.8 --at temp=27 --at noise_runs=8 \
	    --samples 128 -j $(IDENTITY_JOBS) --out build/identity/noisy_nominal > build/identity/noisy.log 2>&1
	$(SIGNOFF) sim signoff/wadi.toml noisy --corner ff --at noise_step_ps=10 --at noise_runs=8 \
	    --samples 128 -j $(IDENTITY_JOBS) --out build/identity/noisy_ff >> build/identity/noisy.log 2>&1
	$(SIGNOFF) sim signoff/wadi.toml fingerprint --corner tt,ss,ff --samples 2048 --seed $(IDENTITY_SEED) \
	    -j $(IDENTITY_JOBS) --out build/identity/fingerprint > build/identity/fingerprint.log 2>&1
	! grep -E 'runs failed|not measured' build/identity/noisy.log build/identity/fingerprint.log
	$(PYTHON) -m wadi.enrolment fit --table build/identity/sigmas.txt \
	    --fit tt=$(FLIP_RUNS):tt:1-64 --fit tt=$(NOISE_RUNS):tt:1-64 --check tt=$(NOISE_RUNS):tt:65-256 \
	    --fit ss=$(FLIP_RUNS):ss:1-64 --fit ss=$(NOISE_RUNS):ss:1-64 --check ss=$(NOISE_RUNS):ss:65-256 \
	    --fit ff=build/identity/noisy_ff/spec/noisy:ff:1-64 --fit ff=$(NOISE_FF_RUNS):ff:1-64 \
	    --check ff=build/identity/noisy_ff/spec/noisy:ff:65-128 --check ff=$(NOISE_FF_RUNS):ff:65-256 \
	    --fit sf=$(NOISE_RUNS):sf:1-128 --check sf=$(NOISE_RUNS):sf:129-256 \
	    --fit fs=$(NOISE_RUNS):fs:1-128 --check fs=$(NOISE_RUNS):fs:129-256 \
	    --fit ss_nominal=build/identity/noisy_nominal/spec/noisy:ss:1-64 \
	    --check ss_nominal=build/identity/noisy_nominal/spec/noisy:ss:65-128 \
	    --fit ff_nominal=build/identity/noisy_nominal/spec/noisy:ff:1-64 \
	    --check ff_nominal=build/identity/noisy_nominal/spec/noisy:ff:65-128 > build/identity/fit.txt
	for corner in $(MODEL_CORNERS); do \
	    $(PYTHON) -m wadi.enrolment flips $(MODEL_RUNS) $$corner build/identity/sigmas.txt model/flips_$$corner.txt || exit 1; \
	done
	$(PYTHON) -m wadi.enrolment figures build/identity/fingerprint/spec/fingerprint tt ss ff \
	    --sigmas build/identity/sigmas.txt > build/identity/figures.txt
	cat build/identity/fit.txt build/identity/figures.txt

# Datasheet plots and results table from the last signoff runs (outside CI; name the run)
PLOT_RUN ?= the last signoff run of every configuration
plots: layout
	$(PYTHON) doc/plots.py "$(PLOT_RUN)" build/signoff build/layout doc/img

unit:
	$(PYTHON) -m pytest -q tests

# Every configuration is run whole, and a failed one fails the target after all have run. Memory
# bounds how many runs go at once: a whole-macro run holds about 2.8 GB, a core run about 1.7 GB. The
# macro's configuration takes six cores, the core's one, and the drawn periphery's blocks and the
# macro drawn whole run one after another on the eighth, so at most 21.3 GB is held at once.
SIGNOFF_LOGS := $(CONFIGS:signoff/%.toml=build/%.signoff.log)
JOBS_wadi := 6
JOBS_wadi_core := 1
CHAINED := wadi_dec wadi_colpw wadi_sa wadi_macro

build/%.signoff.log: FORCE
	@mkdir -p $(@D)
	-$(SIGNOFF) run -j $(or $(JOBS_$*),1) signoff/$*.toml > $@ 2>&1

build/chained.signoff: FORCE
	@mkdir -p $(@D)
	-for name in $(CHAINED); do $(SIGNOFF) run -j 1 signoff/$$name.toml > build/$$name.signoff.log 2>&1; done

signoff: all
	@$(MAKE) --no-print-directory -j 3 build/wadi.signoff.log build/wadi_core.signoff.log build/chained.signoff
	@status=0; for log in $(SIGNOFF_LOGS); do \
	    cat $$log; \
	    tail -n 1 $$log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	done; exit $$status

test: all unit
	@$(MAKE) --no-print-directory signoff; status=$$?; \
	echo "---- signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build
