#!/usr/bin/env bash
# Closed loop on transistors at one corner: preset search, first feedback edge, settling run.
set -euo pipefail

root=$(pwd)
dir=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
measure=$root/build/measure/nepmeasure
settle=${LOOP_SETTLE:-1e-6}
offset=300e-12
step=20p
cells=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

fail() { echo "loop bench failed: $*" >&2; exit 1; }
[ -x "$measure" ] || fail "no $measure; run make first"
[ -f "$cells" ] || fail "no kit cells at $cells"

# DECK PIECES
deck() {
  local title=$1
  shift
  echo "nepsync loop $title"
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  echo ".include $cells"
  echo ".include $root/spice/array.spice"
  echo ".include $root/spice/pll.spice"
  echo ".include $root/benches/loop/loads.spice"
  local line
  for line in "$@"; do echo "$line"; done
}

value() {
  sed -n "s/^$1 = \([-+0-9.eE]*\)\$/\1/p" "$2" | tail -n 1
}

run() {
  (cd "$dir" && ngspice -b "$1" > "$2" 2>&1) || fail "ngspice failed on $1, see $dir/$2"
}

# PRESET SEARCH
{ deck "preset search"; cat "$root/benches/loop/search.sp"; echo ".end"; } > "$dir/search.sp"
run search.sp search.log
band=$(value band "$dir/search.log")
vlock=$(value vlock "$dir/search.log")
[ -n "$band" ] && [ -n "$vlock" ] || fail "the preset search gave no band or vctrl"

# REFERENCE DRIVER DELAY
{ deck "reference driver"; cat "$root/benches/loop/driver.sp"; echo ".end"; } > "$dir/driver.sp"
run driver.sp driver.log
tdriver=$(value tdriver "$dir/driver.log")
[ -n "$tdriver" ] || fail "no reference driver delay"

# FIRST FEEDBACK EDGE
# With no reference edge the pump stays idle until the first fb edge, so this run and the closed run
# agree up to that edge.
{
  deck "first edge" ".param band=$band vlock=$vlock tref=1"
  cat "$root/benches/loop/closed.sp"
  cat <<END
.control
set num_threads=1
tran $step 30n 0 $step
let half = v(vdd)[0] / 2
let tfirst = 0
meas tran tfirst when v(fb)=\$&half rise=1
if tfirst <= 0
  echo "no feedback edge"
  quit 1
end
echo "tfirst = \$&tfirst"
quit 0
.endc
.end
END
} > "$dir/first.sp"
run first.sp first.log
tfirst=$(value tfirst "$dir/first.log")
[ -n "$tfirst" ] || fail "no first feedback edge"
tref=$(awk -v f="$tfirst" -v d="$tdriver" -v o="$offset" 'BEGIN { printf "%.6e", f - o - d }')

# CLOSED LOOP
average_from=$(awk -v s="$settle" 'BEGIN { printf "%.6e", s - 100e-9 }')
{
  deck "closed loop" ".param band=$band vlock=$vlock tref=$tref"
  cat "$root/benches/loop/closed.sp"
  cat <<END
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran $step $settle 0 $step
let supply = v(vdd)[0]
let current = 0
meas tran current avg i(vdd) from=$average_from to=$settle
if current >= 0
  echo "no supply current"
  quit 1
end
let power = -1000 * supply * current
echo "power_mw = \$&power"
wrdata edges.dat v(ref) v(fb) v(vctrl)
quit 0
.endc
.end
END
} > "$dir/closed.sp"
run closed.sp closed.log
power=$(value power_mw "$dir/closed.log")
[ -n "$power" ] || fail "no power figure"

# FIGURES
level=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }')
"$measure" phase "$dir/edges.dat" --ref 'v(ref)' --fb 'v(fb)' --level "$level" --last 10 > "$dir/phase.txt" \
  || fail "phase measurement failed"
cat "$dir/phase.txt"
echo "power_mw = $power"
echo "band = $band"
echo "vlock_v = $vlock"
