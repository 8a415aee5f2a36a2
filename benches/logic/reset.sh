#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
build=$root/build/logic
log=$build/reset_test.log

fail() { echo "reset test failed: $*" >&2; exit 1; }

mkdir -p "$build"
rm -f "$build/reset_test.vvp" "$log"
iverilog -g2012 -Wall -Wno-timescale -o "$build/reset_test.vvp" \
  "$root/benches/logic/reset_test.sv" "$root/rtl/nepsync_ctrl.sv" || fail "iverilog could not build it"
vvp -n "$build/reset_test.vvp" > "$log" 2>&1 || { tail -n 20 "$log" >&2; fail "vvp stopped, see $log"; }

line=$(grep -E '^reset_unknowns = [0-9]+$' "$log") || { tail -n 20 "$log" >&2; fail "no reset_unknowns line in $log"; }
[ "$(printf '%s\n' "$line" | wc -l)" -eq 1 ] || fail "more than one reset_unknowns line in $log"
echo "$line"
