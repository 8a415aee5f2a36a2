#!/usr/bin/env bash
# One case of the tuning sweep: the ring bench at a corner or crossing, its table and a summary row.
set -uo pipefail
case=$1
shift
sweeps=build/sweeps/tuning
run=$sweeps/$case
mkdir -p "$sweeps"

# RING BENCH
# A failed run still leaves its table, with zero at each point that did not oscillate.
command="signoff sim benches/sweeps/sweeps.toml ring $* ${SWEEP_OPTIONS:+$SWEEP_OPTIONS }--out $run"
$command > "$sweeps/$case.log" 2>&1
status=$?
table=$(find "$run" -name tuning.txt 2>/dev/null | head -n 1)
if [ -z "$table" ] || [ "$(grep -vc '^#' "$table")" -eq 0 ]; then
  printf '%s\t%s\t%s\n' "$case" "no table, exit $status" "$command" >> "$sweeps/rows.txt"
  echo "tuning sweep: $case left no table" >&2
  exit 1
fi
cp "$table" "$sweeps/tuning_$case.txt"

# SUMMARY ROW
# The points that did not oscillate, and for each target of N = 5 to 8 the bands that reach it
# between the ends of the control window.
figures=$(build/measure/nepmeasure tuning "$table" 2>/dev/null | awk '{ value[$1] = $3 }
  END { printf "%s\t%s\t%s", value["fmin_mhz"], value["fmax_mhz"], value["overlap_pct"] }')
[ -n "$figures" ] || figures=$'none\tnone\tnone'
coverage=$(awk '!/^#/ {
    if ($3 <= 0) { dead++; next }
    if (!($1 in low) || $3 < low[$1]) low[$1] = $3
    if (!($1 in high) || $3 > high[$1]) high[$1] = $3
  }
  END {
    line = dead + 0
    for (target = 500; target <= 800; target += 100) {
      bands = ""
      for (band = 0; band < 8; band++)
        if ((band in low) && low[band] <= target && high[band] >= target)
          bands = bands (bands == "" ? "" : ",") band
      line = line "\t" (bands == "" ? "none" : bands)
    }
    print line
  }' "$table")
printf '%s\t%s\t%s\t%s\t%s\n' "$case" "exit $status" "$figures" "$coverage" "$command" >> "$sweeps/rows.txt"
exit 0
