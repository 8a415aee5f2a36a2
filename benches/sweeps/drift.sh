#!/usr/bin/env bash
# The drift sweep at one corner: the ring bench's tuning at 1.71 V from -40 to 125 C, and the model
# holding the band chosen at one end while the die's temperature runs to the other end and back. One
# more start is made cold at 1.89 V, and the die then warms at 1.71 V.
set -uo pipefail
corner=$1
jobs=$2
rate=$3
sweeps=build/sweeps/drift
here=$sweeps/$corner
params=build/sweeps/model/$corner/params.txt
mkdir -p "$here"
[ -s "$params" ] || { printf '%s\tno parameters from the model bench\n' "$corner" >> "$sweeps/rows.txt"; exit 1; }

# TUNING TABLES
# A table is run again when the ring, any cell or the sweep's signoff options are newer than it.
: > "$here/tables.txt"
for temperature in -40 0 40 85 125; do
  table=$here/tuning_$temperature.txt
  if [ ! -s "$table" ] || [ -n "$(find build/extracted/ring_joined.spice spice build/sweeps/options.txt -newer "$table" 2>/dev/null)" ]; then
    command="signoff sim signoff/nepsync.toml ring --corner $corner --at temp=$temperature --at vdd=1.71 -j $jobs ${SWEEP_OPTIONS:+$SWEEP_OPTIONS }--out $here/ring_$temperature"
    echo "# $command" >> "$sweeps/commands.txt"
    $command > "$here/ring_$temperature.log" 2>&1
    found=$(find "$here/ring_$temperature" -name tuning.txt | head -n 1)
    if [ -z "$found" ]; then
      printf '%s\tno tuning table at %s C\n' "$corner" "$temperature" >> "$sweeps/rows.txt"
      continue
    fi
    cp "$found" "$table"
  fi
  echo "$temperature $table" >> "$here/tables.txt"
done

# COLD START AT THE HIGH SUPPLY
start_table=$here/tuning_-40_high.txt
if [ ! -s "$start_table" ] || [ -n "$(find build/extracted/ring_joined.spice spice build/sweeps/options.txt -newer "$start_table" 2>/dev/null)" ]; then
  command="signoff sim signoff/nepsync.toml ring --corner $corner --at temp=-40 --at vdd=1.89 -j $jobs ${SWEEP_OPTIONS:+$SWEEP_OPTIONS }--out $here/ring_-40_high"
  echo "# $command" >> "$sweeps/commands.txt"
  $command > "$here/ring_-40_high.log" 2>&1
  found=$(find "$here/ring_-40_high" -name tuning.txt | head -n 1)
  if [ -n "$found" ]; then cp "$found" "$start_table"; else
    rm -f "$start_table"
    printf '%s\tno tuning table at -40 C and 1.89 V\n' "$corner" >> "$sweeps/rows.txt"
  fi
fi

# RAMPS
# Up from -40 C and back, and down from 125 C and back, at every N, and up from a start at -40 C and
# 1.89 V.
ramp_case() {
  local n=$1 ramp=$2 name=$3 label=$4
  shift 4
  local command="build/model/nepmodel drift $params --n $n --tables $here/tables.txt --ramp $ramp --rate $rate $* --out $here/$name.txt"
  echo "# $command" >> "$sweeps/commands.txt"
  if $command > "$here/$name.log" 2>&1; then
    awk -v corner="$corner" -v n="$n" -v ramp="$label" '$2 == "=" { value[$1] = $3 }
      END {
        if (value["started"] != 1) { printf "%s\t%s\t%s\tno lock at the start\n", corner, n, ramp; exit }
        printf "%s\t%s\t%s\t%s\t%s\t%s\t%s\t%s\t%s\n", corner, n, ramp, value["band"], value["vctrl_low_v"],
          value["vctrl_high_v"], value["margin_mv"], value["unlocked_cycles"], value["held"] == 1 ? "held" : "lost" }' \
      "$here/$name.log" >> "$sweeps/rows.txt"
  else
    printf '%s\t%s\t%s\tmodel failed: %s\n' "$corner" "$n" "$label" "$(tail -n 1 "$here/$name.log")" >> "$sweeps/rows.txt"
  fi
}
for n in 5 6 7 8; do
  for ramp in -40,125,-40 125,-40,125; do
    ramp_case "$n" "$ramp" "n${n}_from_${ramp%%,*}" "$ramp"
  done
  if [ -s "$start_table" ]; then
    ramp_case "$n" -40,125 "n${n}_from_-40_high" "-40(1.89V),125" --start-table "$start_table"
  fi
done
exit 0
