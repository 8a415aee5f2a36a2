#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
dir=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
: "${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}" "${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}"
: "${SIGNOFF_CORNER:?SIGNOFF_CORNER is not set}" "${SIGNOFF_VDD:?SIGNOFF_VDD is not set}"
: "${SIGNOFF_TEMP:?SIGNOFF_TEMP is not set}"
here=$root/benches/pump
measure=$root/build/measure/nepmeasure
model=$root/build/model/nepmodel
cells=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
plant=$dir/plant.txt

fail() { echo "pump bench failed: $*" >&2; exit 1; }
source "$root/benches/figures.sh"
[ -x "$measure" ] || fail "no $measure; run make first"
[ -x "$model" ] || fail "no $model; run make first"
[ -f "$cells" ] || fail "no kit cells at $cells"

# DECK PIECES
# A deck is the corner's header and netlist, the kit cells, its includes and one body from
# benches/pump, whose @NAME@ fields are filled in from the arguments NAME=value.
deck() {
  local name=$1 body=$2 includes=$3
  shift 3
  local substitute=(-e "s|@ROOT@|$root|g") pair file
  for pair in "$@"; do substitute+=(-e "s|@${pair%%=*}@|${pair#*=}|g"); done
  {
    echo "nepsync pump $name"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include $cells"
    for file in $includes; do echo ".include $file"; done
    sed "${substitute[@]}" "$here/$body"
    echo ".end"
  } > "$dir/$name.sp"
  if grep -q '@[A-Z0-9_]*@' "$dir/$name.sp"; then fail "unfilled field in $name.sp"; fi
}

# One ngspice run in the bench folder, with its CPU time kept for the summary.
cpu_lines=()
run() {
  local name=$1
  TIMEFORMAT='%3U %3S'
  { time (cd "$dir" && ngspice -b "$name.sp" > "$name.log" 2>&1); } 2> "$dir/$name.cpu" \
    || fail "ngspice failed on $name.sp, see $dir/$name.log"
  cpu_lines+=("# cpu: $name $(awk '{ print $1 + $2 }' "$dir/$name.cpu") s")
}

level=$(calculate "$SIGNOFF_VDD / 2")
vpreset=$(calculate "0.473 * $SIGNOFF_VDD")
vpreset_high=$(calculate "0.583 * $SIGNOFF_VDD")
vpreset_low=$(calculate "0.363 * $SIGNOFF_VDD")

# PLANT
# The ring's settled tuning in every band at the three levels the logic counts at, and the filter.
deck plant plant.sp "$root/benches/loop/loads.spice $here/ring.spice"
run plant
filter=$(sed -n 's/^filter \([-+0-9.eE]* [-+0-9.eE]* [-+0-9.eE]*\)$/\1/p' "$dir/plant.log")
[ -n "$filter" ] || fail "no filter values in $dir/plant.log"
: > "$dir/plant_tuning.txt"
for share in 0.363 0.473 0.583; do
  control=$(calculate "$share * $SIGNOFF_VDD")
  for band in 0 1 2 3 4 5 6 7; do
    file=$dir/plant_${share}_$band
    [ -s "$file" ] || fail "the plant run wrote no waveform in band $band at $share vdd"
    awk -v level="$level" -v segments="0:35e-9:$band" -v skip=5e-9 -f "$root/benches/model/settled.awk" "$file" \
      | awk -v control="$control" '{ printf "tuning %s %s %s\n", $1, control, $2
          if ($6 > 0.01 || $6 < -0.01) printf "# band %s at %s V drifted %.1f%% over its last 30 ns\n", $1, control, 100 * $6 }' \
      >> "$dir/plant_tuning.txt" || fail "no settled frequency in band $band at $share vdd"
    rm -f "$file"
  done
done
{
  echo "# Plant of the logic's start-up at corner $SIGNOFF_CORNER: the settled frequency of one ring with its loads"
  echo "# in each band at 0.363, 0.473 and 0.583 vdd, and the loop filter."
  echo "corner $SIGNOFF_CORNER"
  echo "vdd_v $SIGNOFF_VDD"
  echo "temp_c $SIGNOFF_TEMP"
  cat "$dir/plant_tuning.txt"
  echo "filter $filter"
  echo "vpreset_v $vpreset"
  echo "vpreset_high_v $vpreset_high"
  echo "vpreset_low_v $vpreset_low"
} > "$plant"
[ "$(grep -c '^tuning ' "$plant")" -eq 24 ] || fail "the plant lacks tuning points"

# PUMP CODE
# The Verilated logic's preset wait, band search and gain calibration on the plant at N = 8.
"$model" start "$plant" --n 8 > "$dir/start.log" || fail "the logic's start-up failed, see $dir/start.log"
band=$(value band "$dir/start.log")
icp=$(value icp "$dir/start.log")

# LOCK POINT
# The shared search on the same ring, from vpreset in the logic's band, for the lock voltage and gain.
deck lock lock.sp "$root/benches/loop/loads.spice $here/ring.spice" BAND="$band"
run lock
vlock=$(value vlock_v "$dir/lock.log")
kv_mhz=$(value kv_mhz_per_v "$dir/lock.log")
kv=$(calculate "$kv_mhz * 1e6")

# LOOP
# The transistor PFD, pump, buffer and filter around the behavioural oscillator and divider fitted to the
# lock point, from the release of hold.
deck loop loop.sp "$root/benches/behavioural/feedback.spice" VLOCK="$vlock" GAIN="$kv" ICP="$icp"
run loop
"$measure" spur "$dir/vctrl.txt" --signal 'v(vctrl)' --fref 100e6 --kv "$kv" --from 0.4e-6 > "$dir/spur.txt" \
  || fail "the spur measurement failed"
"$measure" spur "$dir/vctrl.txt" --signal 'v(vctrl)' --fref 100e6 --kv "$kv" --to 0.4e-6 > "$dir/early_spur.txt" \
  || fail "the early spur measurement failed"

# FIGURES
sed -n 's/^# corner/# start-up at corner/p' "$dir/start.log"
echo "band = $band"
echo "vlock_v = $vlock"
echo "kv_mhz_per_v = $kv_mhz"
echo "icp = $icp"
echo "vctrl_v = $(value vctrl_v "$dir/loop.log")"
cat "$dir/spur.txt"
sed 's/^/early_/' "$dir/early_spur.txt"
grep '^# band' "$dir/plant_tuning.txt" || true
printf '%s\n' "${cpu_lines[@]}"
