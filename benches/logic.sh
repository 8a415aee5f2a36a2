#!/usr/bin/env bash
# Logic bench: the Icarus reset test, then the self-checking bench with the model as the plant.
set -euo pipefail

bench=build/model/logic/logic_bench
reset=benches/logic/reset.sh
cases=tests/cases/logic

fail() { echo "logic bench failed: $*" >&2; exit 1; }
[ -x "$bench" ] || fail "no $bench; run make model first"
[ -f "$reset" ] || fail "no reset test at $reset"

# RESET TEST
reset_output=$(bash "$reset") || fail "the reset test did not run"
unknowns=$(sed -n 's/^reset_unknowns = \([0-9][0-9]*\)$/\1/p' <<< "$reset_output" | tail -n 1)
[ -n "$unknowns" ] || fail "the reset test printed no reset_unknowns"

# SELF-CHECKING BENCH
bench_output=$("$bench" "$cases") || fail "the bench did not run"
failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' <<< "$bench_output" | tail -n 1)
misses=$(sed -n 's/^misses = \([0-9][0-9]*\)$/\1/p' <<< "$bench_output" | tail -n 1)
count=$(sed -n 's/^cases = \([0-9][0-9]*\)$/\1/p' <<< "$bench_output" | tail -n 1)
[ -n "$failures" ] && [ -n "$misses" ] && [ -n "$count" ] || fail "the bench printed no failures, misses or cases"

# FIGURES
grep '^#' <<< "$bench_output" || true
echo "reset_unknowns = $unknowns"
echo "failures = $failures"
echo "misses = $misses"
echo "cases = $count"
