#!/usr/bin/env bash
# The spine sweep at one corner: the array bench on the spine as designed and on a copy loaded by a routed
# neighbour on each side, twice the capacitance and half as much resistance again.
set -uo pipefail
corner=$1
jobs=$2
sweeps=build/sweeps/spine
mkdir -p "$sweeps"

# LOADED SPINE
# Each segment keeps its width and gets 1.5 times its length in squares, and each capacitor doubles.
awk 'BEGIN { print "* spice/spine.spice with a routed neighbour on each side, for the spine sweep" }
  /^r[0-9]/ && /res_generic_m4/ {
    for (i = 1; i <= NF; i++) if ($i ~ /^l=/) { $i = "l=" 1.5 * substr($i, 3) ; scaled++ }
  }
  /^c[0-9]/ { value = $4; unit = value; sub(/[0-9.]+/, "", unit); sub(/[a-z]+$/, "", value); $4 = 2 * value unit; doubled++ }
  { print }
  END { if (scaled == 0 || doubled == 0) exit 1 }' spice/spine.spice > "$sweeps/spine.spice" \
  || { echo "spine sweep: no segment or capacitor found in spice/spine.spice" >&2; exit 1; }
awk -v schematic="$sweeps/spine.spice" '
  { print }
  /^name = "spine"$/ && cell { print "schematic = \"" schematic "\""; placed = 1 }
  /^\[\[cell\]\]$/ { cell = 1; next }
  /^\[/ { cell = 0 }
  END { if (!placed) exit 1 }' signoff/nepsync.toml > "$sweeps/nepsync.toml" \
  || { echo "spine sweep: no spine cell in signoff/nepsync.toml" >&2; exit 1; }

# ARRAY BENCH ON BOTH SPINES
row="$corner"
status=0
for spine in designed loaded; do
  config=signoff/nepsync.toml
  [ $spine = loaded ] && config=$sweeps/nepsync.toml
  command="signoff sim $config array --corner $corner --samples 0 -j $jobs ${SWEEP_OPTIONS:+$SWEEP_OPTIONS }--out $sweeps/${corner}_$spine"
  $command > "$sweeps/${corner}_$spine.log" 2>&1 || status=1
  figures=$(awk '$2 == "=" { value[$1] = $3 }
    END { printf "%s\t%s\t%s\t%s\t%s", value["band"], value["vctrl_v"], value["skew_ps"], value["single_skew_ps"], value["power_mw"] }' \
    $(find "$sweeps/${corner}_$spine" -name run.log -o -name post.log 2>/dev/null))
  row="$row\t$spine\t$figures"
  echo "# $command" >> "$sweeps/commands.txt"
done
printf "$row\texit %s\n" "$status" >> "$sweeps/rows.txt"
exit 0
