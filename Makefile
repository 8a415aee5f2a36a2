CONFIG    := signoff/nepsync.toml
CONFIGS   := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER    ?= tt
BUILD     := build/measure
JOBS      ?= $(shell nproc)

.PHONY: all measure unit test lock bench behavioural plots clean

all: measure

# MEASUREMENT LIBRARY
measure:
	cmake -S measure -B $(BUILD) -DCMAKE_BUILD_TYPE=Release
	cmake --build $(BUILD) -j $(JOBS)

unit: measure
	ctest --test-dir $(BUILD) --output-on-failure

# SIGN-OFF
test: unit
	@test -f signoff/pending && { echo "Pending rows:"; grep -v '^[[:space:]]*$$' signoff/pending; } || true
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# ONE BENCH AT ONE CORNER
lock: measure
	signoff sim $(CONFIG) loop --corner tt

bench: measure
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

behavioural: measure
	signoff sim $(CONFIG) behavioural --corner $(CORNER)

# DATASHEET PLOTS
# Reads the tt runs left by `make bench BENCH=ring` and `make lock`.
plots:
	gnuplot -e 'tuning = "build/signoff/nepsync.sim.ring/spec/ring/tt/tuning.txt"; edges = "build/signoff/nepsync.sim.loop/spec/loop/tt/edges.dat"' doc/plots/plots.gp

clean:
	rm -rf build
