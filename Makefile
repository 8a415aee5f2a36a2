CONFIG    := signoff/nepsync.toml
CONFIGS   := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER    ?= tt
BUILD     := build/measure
MODEL     := build/model
TABLES    := tests/cases/logic
JOBS      ?= $(shell nproc)
PDK_ROOT  ?= /opt/pdk

.PHONY: all measure model unit test lock bench behavioural plots tables layout extracted flow clean \
        sweeps sweep-options sweep-tuning sweep-skew sweep-start sweep-drift sweep-spine sweep-single

all: measure model extracted

# A copy of the project (signoff plants its faults in one) carries build folders whose CMake caches name
# the original tree, which CMake refuses, so such a folder is built afresh.
fresh = if [ -f $(1)/CMakeCache.txt ] && ! grep -qx 'CMAKE_HOME_DIRECTORY:INTERNAL=$(CURDIR)/$(2)' $(1)/CMakeCache.txt; then rm -rf $(1); fi

# MEASUREMENT LIBRARY
measure:
	@$(call fresh,$(BUILD),measure)
	cmake -S measure -B $(BUILD) -DCMAKE_BUILD_TYPE=Release
	cmake --build $(BUILD) -j $(JOBS)

# LOOP MODEL AND LOGIC BENCH
# Verilator writes its C++ into $(MODEL), never into the sources.
model:
	@$(call fresh,$(MODEL),model)
	cmake -S model -B $(MODEL) -DCMAKE_BUILD_TYPE=Release
	cmake --build $(MODEL) -j $(JOBS)

unit: measure model
	ctest --test-dir $(BUILD) --output-on-failure
	ctest --test-dir $(MODEL) --output-on-failure
	bash tests/flow_figures.sh

# RING LAYOUT
# Magic runs the drawing script in build/layout, where it writes every cell.
layout:
	mkdir -p build/layout
	rm -f build/layout/*.mag build/layout/ring.gds
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/ring.tcl < /dev/null > magic.log 2>&1
	@test -s build/layout/ring.gds || { tail -n 5 build/layout/magic.log; exit 1; }

# EXTRACTED RING
# signoff's extraction matches the layout against spice/ring.spice first, then its fingers are joined
# for the benches of signoff/nepsync.toml.
extracted: layout
	signoff extract signoff/ring.toml ring --out build/extract --to build/extracted > build/layout/extract.log
	python3 layout/merge_fingers.py build/extracted/ring.spice build/extracted/ring_joined.spice

# CONTROL LOGIC FLOW
# OpenROAD-flow-scripts writes everything under build/flow and prints the figures of the flow bench.
flow:
	bash flow/run.sh

# SIGN-OFF
test: unit
	@test -f signoff/pending && { echo "Pending rows:"; grep -v '^[[:space:]]*$$' signoff/pending; } || true
	@# every configuration runs at once, and their reports follow in order
	@mkdir -p build; pids=""; \
	for config in $(CONFIGS); do \
	  signoff run $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/$$(basename $$config .toml).signoff.log; done; \
	exit $$status

# ONE BENCH AT ONE CORNER
lock: measure model
	LOOP_TRACE=1 signoff sim $(CONFIG) loop --corner tt

bench: measure model
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

behavioural: measure
	signoff sim $(CONFIG) behavioural --corner $(CORNER)

# TUNING TABLES OF THE LOGIC BENCH
# Ring bench runs at tt, ss and ff, one at a time, and at the crossings of ff
# with 125 C and 1.71 V and of ss with -40 C. Each run empties its folder, so
# each table is copied before the next run.
tables: measure
	@for corner in tt ss ff; do \
	  signoff sim $(CONFIG) ring --corner $$corner || exit 1; \
	  cp build/signoff/nepsync.sim.ring/spec/ring/$$corner/tuning.txt $(TABLES)/tuning_$$corner.txt || exit 1; \
	done
	signoff sim $(CONFIG) ring --corner ff --at temp=125 --at vdd=1.71 --out build/tables/ff_hot
	signoff sim $(CONFIG) ring --corner ss --at temp=-40 --out build/tables/ss_cold
	@for crossing in ff_hot ss_cold; do \
	  table=$$(find build/tables/$$crossing -name tuning.txt | head -n 1); \
	  test -n "$$table" || { echo "no tuning table from the $$crossing run"; exit 1; }; \
	  cp "$$table" $(TABLES)/tuning_$$crossing.txt || exit 1; \
	done

# SWEEPS
# Recorded runs outside CI, each under build/sweeps with a summary of its own. They run one
# signoff sim after another, each on SWEEP_JOBS cores, and the model bench's block runs take as
# many slots. A sweep goes on past a failed run and records it. SWEEP_OPTIONS are added to every
# signoff sim, say --schematic for a ring not drawn yet.
SWEEPS        := build/sweeps
CROSSINGS     := benches/sweeps/sweeps.toml
SWEEP_JOBS    ?= 1
SWEEP_OPTIONS ?=
export SWEEP_OPTIONS
SWEEP_CORNERS ?= tt ss ff
TUNING_CASES  ?= tt ss ff ss_cold ff_hot ff_passives_high ss_passives_low

# Settings of each tuning case
case_tt               := --corner tt
case_ss               := --corner ss
case_ff               := --corner ff
case_ss_cold          := --corner ss --at temp=-40
case_ff_hot           := --corner ff --at temp=125 --at vdd=1.71
case_ff_passives_high := --corner ff_passives_high
case_ss_passives_low  := --corner ss_passives_low

SKEW_SAMPLES  ?= 50
SKEW_SEED     ?= 20261
DRIFT_RATE    ?= 0.1
MODEL_RUNS    := $(foreach corner,$(SWEEP_CORNERS),$(SWEEPS)/model/$(corner)/params.txt)

sweeps: sweep-tuning sweep-skew sweep-start sweep-drift sweep-spine sweep-single

# The options of the last sweep, rewritten only when they change, so that the model bench's runs and
# the drift's tables are made again under other options.
sweep-options:
	@mkdir -p $(SWEEPS)
	@echo '$(SWEEP_OPTIONS)' | cmp -s - $(SWEEPS)/options.txt || echo '$(SWEEP_OPTIONS)' > $(SWEEPS)/options.txt

sweep-tuning: measure
	@mkdir -p $(SWEEPS)/tuning
	@rm -f $(SWEEPS)/tuning/rows.txt
	@status=0; $(foreach case,$(TUNING_CASES),bash benches/sweeps/tuning.sh $(case) $(case_$(case)) -j $(SWEEP_JOBS) || status=1;) \
	  bash benches/sweeps/summary.sh tuning > $(SWEEPS)/tuning.txt && cat $(SWEEPS)/tuning.txt && exit $$status

sweep-skew: measure
	@mkdir -p $(SWEEPS)/skew
	@$(foreach corner,$(SWEEP_CORNERS),bash benches/sweeps/skew.sh $(corner) $(SKEW_SAMPLES) $(SKEW_SEED) $(SWEEP_JOBS);) \
	  cat $(foreach corner,$(SWEEP_CORNERS),$(SWEEPS)/skew/$(corner).txt) > $(SWEEPS)/skew.txt

# Model bench runs
# The start and drift sweeps take the model's parameters from the model bench at each corner, run
# again when a cell, the ring or a bench of the model is newer.
$(SWEEPS)/model/%/params.txt: build/extracted/ring_joined.spice $(wildcard spice/*.spice benches/model/*) benches/loop.sh \
                               $(SWEEPS)/options.txt
	@mkdir -p $(@D)
	MODEL_SLOTS=$(SWEEP_JOBS) signoff sim $(CONFIG) model --corner $* -j $(SWEEP_JOBS) $(SWEEP_OPTIONS) --out $(@D)/run > $(@D)/run.log 2>&1; \
	  found=$$(find $(@D)/run -name params.txt | head -n 1); \
	  test -n "$$found" || { echo "model bench at $* wrote no parameters, see $(@D)/run.log"; exit 1; }; \
	  cp "$$found" $@

sweep-start: measure model sweep-options
	@mkdir -p $(SWEEPS)/start
	@rm -f $(SWEEPS)/start/rows.txt $(SWEEPS)/start/commands.txt
	@status=0; $(foreach corner,$(SWEEP_CORNERS),$(MAKE) --no-print-directory $(SWEEPS)/model/$(corner)/params.txt || status=1; \
	  bash benches/sweeps/start.sh $(corner) || status=1;) \
	  bash benches/sweeps/summary.sh start > $(SWEEPS)/start.txt && cat $(SWEEPS)/start.txt && exit $$status

sweep-drift: measure model sweep-options
	@mkdir -p $(SWEEPS)/drift
	@rm -f $(SWEEPS)/drift/rows.txt $(SWEEPS)/drift/commands.txt
	@status=0; $(foreach corner,$(SWEEP_CORNERS),$(MAKE) --no-print-directory $(SWEEPS)/model/$(corner)/params.txt || status=1; \
	  bash benches/sweeps/drift.sh $(corner) $(SWEEP_JOBS) $(DRIFT_RATE) || status=1;) \
	  bash benches/sweeps/summary.sh drift > $(SWEEPS)/drift.txt && cat $(SWEEPS)/drift.txt && exit $$status

sweep-single: measure
	@mkdir -p $(SWEEPS)/single
	@rm -f $(SWEEPS)/single/rows.txt $(SWEEPS)/single/commands.txt
	@status=0; $(foreach corner,$(SWEEP_CORNERS),bash benches/sweeps/single.sh $(corner) $(SWEEP_JOBS) || status=1;) \
	  bash benches/sweeps/summary.sh single > $(SWEEPS)/single.txt && cat $(SWEEPS)/single.txt && exit $$status

sweep-spine: measure
	@mkdir -p $(SWEEPS)/spine
	@rm -f $(SWEEPS)/spine/rows.txt $(SWEEPS)/spine/commands.txt
	@status=0; $(foreach corner,$(SWEEP_CORNERS),bash benches/sweeps/spine.sh $(corner) $(SWEEP_JOBS) || status=1;) \
	  bash benches/sweeps/summary.sh spine > $(SWEEPS)/spine.txt && cat $(SWEEPS)/spine.txt && exit $$status

# DATASHEET PLOTS
# Reads the tt runs left by `make bench BENCH=ring`, `make lock` and `make bench BENCH=model`.
plots:
	gnuplot -e 'tuning = "build/signoff/nepsync.sim.ring/spec/ring/tt/tuning.txt"; acquisition = "build/signoff/nepsync.sim.loop/spec/loop/tt/acquisition.dat"; acquire = "build/signoff/nepsync.sim.model/spec/model/tt/acquire.dat"; noise = "build/signoff/nepsync.sim.model/spec/model/tt/noise.txt"' doc/plots/plots.gp

clean:
	rm -rf build
