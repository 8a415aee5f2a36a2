#!/usr/bin/env bash
set -euo pipefail

mode=${1:-}
root=$(pwd)
dir=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
measure=$root/build/measure/nepmeasure
model=$root/build/model/nepmodel
cells=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
params=$dir/params.txt

target_mhz=800
lead_ps=300
step_ps=200
model_cycles=100
approach=${LOOP_APPROACH:-3e-6}
# With LOOP_TRACE set the approach keeps vctrl from the release for the datasheet's lock plot
# (make plots), which costs a larger waveform file and no figure.
if [ -n "${LOOP_TRACE:-}" ]; then kept=1; else kept=16e-9; fi
settle=2e-6
longest=8e-6
drift_limit_ps=2
# The step run's reference takes the array's own rate, so the free run need only come within 0.5% of
# the target.
frequency_tolerance_mhz=4
free_time=60e-9

fail() { echo "loop bench failed: $*" >&2; exit 1; }
source "$root/benches/figures.sh"
case $mode in
  model) scope=full ;;
  loop) scope=short ;;
  *) fail "the mode must be model or loop, not '$mode'" ;;
esac
[ -x "$measure" ] || fail "no $measure; run make first"
[ -x "$model" ] || fail "no $model; run make first"
[ -f "$cells" ] || fail "no kit cells at $cells"

# PRIORITY
# The loop bench at ss sets the wall time of a sign-off run, so its block measurements, free runs and
# lock run keep the normal priority, and every other ngspice run of the loop and model benches starts
# at a lower one. The figures do not depend on it.
if [ "$mode" = loop ] && [ "$SIGNOFF_CORNER" = ss ]; then leading=0; else leading=10; fi
priority() {
  case $1 in
    free | driver | lock) echo "$leading" ;;
    *) echo 10 ;;
  esac
}

# BLOCK PARAMETERS
MODEL_PRIORITY=$leading bash "$root/benches/model/measure.sh" "$scope" > "$dir/measure.log" || fail "the block measurements failed, see $dir/measure.log"
[ -s "$params" ] || fail "the block measurements wrote no $params"

# MODEL
if [ "$mode" = model ]; then
  "$model" figures "$params" --noise "$dir/noise.txt" > "$dir/model.txt" || fail "the model failed on $params"
  cat "$dir/model.txt"
  # The cold start at N = 8 cycle by cycle, for the datasheet's lock plot. It gives no figure, so a start
  # that does not lock is reported here and judged by the cold_start row.
  "$model" acquire "$params" --n 8 --out "$dir/acquire.dat" 2>&1 | sed 's/^\([^#]\)/# lock plot trace: \1/' || true
  exit 0
fi

# PIECES
cpu_lines=()
if compgen -G "$dir/model/*.cpu" > /dev/null; then
  cpu_lines+=("# cpu: block measurements $(cat "$dir"/model/*.cpu | awk '{ total += $1 + $2 } END { print total }') s")
fi

parameter() {
  awk -v key="$1" '{ sub(/#.*/, "") } $1 == key && NF >= 2 { print $2; found = 1; exit } END { exit !found }' "$params" \
    || fail "$params has no $1"
}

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

# One ngspice run in the bench folder, with its CPU time kept for the summary.
# The whole PLL's operating point at ss and ff is found or missed by small changes of the control
# voltage, and a missed one leaves the rings stopped. A deck with the solver line of the whole PLL is run
# again with the next settings only where ngspice reported failed stepping, and the bench prints each
# setting it tried.
operating_point_settings=("" "noopiter gminsteps=10" "noopiter gminsteps=20" "gminsteps=20 srcsteps=20")

run() {
  local name=$1
  local seconds=0
  local settings
  local tried=0
  TIMEFORMAT='%3U %3S'
  for settings in "${operating_point_settings[@]}"; do
    sed -i "s/^\.option method=trap klu.*\$/.option method=trap klu $settings/" "$dir/$name.sp"
    tried=$((tried + 1))
    if { time (cd "$dir" && nice -n "$(priority "$name")" ngspice -b "$name.sp" > "$name.log" 2>&1); } 2> "$dir/$name.cpu"; then
      seconds=$(awk -v before="$seconds" '{ print before + $1 + $2 }' "$dir/$name.cpu")
      cpu_lines+=("# cpu: $name $seconds s")
      return 0
    fi
    seconds=$(awk -v before="$seconds" '{ print before + $1 + $2 }' "$dir/$name.cpu")
    grep -q 'stepping failed' "$dir/$name.log" && grep -q '^\.option method=trap klu' "$dir/$name.sp" \
      && [ "$tried" -lt "${#operating_point_settings[@]}" ] \
      || fail "ngspice failed on $name.sp, see $dir/$name.log"
    cpu_lines+=("# $name: no operating point with the settings '${settings:-default}', run again with the next")
  done
}

level=$(calculate "$SIGNOFF_VDD / 2")
vpreset=$(parameter vpreset_v)
divider_delay=$(calculate "$(parameter divider_delay_ps) * 1e-12")

# BAND AT VPRESET
# The band that the logic's search keeps at vpreset, from the block measurements' settled tuning of
# every band at the control voltage nearest vpreset: a binary search, MSB first, that keeps a bit while
# the band still counts 64 fb edges in 64 reference cycles, then the nearer of that band and the next
# slower one with the slower one's distance weighed four times, a tie going to the faster. A band or
# control step on a running ring takes 100 ns or more to settle, so counts on the array from rest would
# need some 50 ns a band, and the first cycles from rest run several percent off.
awk '{ sub(/#.*/, "") } $1 == "tuning" { print $2, $3, $4 }' "$params" > "$dir/tuning.txt"
read -r band fpreset count_control < <(awk -v preset="$vpreset" '
  { distance = $2 - preset; if (distance < 0) distance = -distance
    if (NR == 1 || distance < nearest - 1e-9) { nearest = distance; control = $2 } }
  { frequency[$1, $2] = $3 }
  END {
    # The short mode leaves out bands it only scanned. One whose slower neighbour reaches the target is taken as fast as that neighbour, and any other as dead.
    for (b = 7; b >= 0; b--) if (!((b, control) in frequency)) frequency[b, control] = (b < 7 && frequency[b + 1, control] >= 800) ? frequency[b + 1, control] : 0
    for (b = 0; b < 8; b++) count[b] = ((b, control) in frequency) ? int(frequency[b, control] * 0.08) : 0
    result = 0
    for (bit = 4; bit >= 1; bit /= 2)
      if (count[result + bit] >= 64) result += bit
    choice = result
    if (result < 7) {
      here = count[result] - 64
      slower = count[result + 1] - 64
      if (4 * (slower < 0 ? -slower : slower) < (here < 0 ? -here : here)) choice = result + 1
    }
    print choice, frequency[choice, control], control
  }' "$dir/tuning.txt") || fail "$params lacks the tuning of every band near vpreset"

# TUNING OF THE CHOSEN BAND
# The behavioural oscillator follows the band's tuning points from the block measurements, joined by
# straight lines and extended along the end segments.
table=$(awk -v band="$band" '{ sub(/#.*/, "") } $1 == "tuning" && $2 == band { print $3, $4 }' "$params" | sort -g)
[ "$(echo "$table" | grep -c .)" -ge 2 ] || fail "$params has fewer than two tuning points in band $band"
tuning=$(echo "$table" | awk '{ printf ", %s, %.6f", $1, $2 / 1000 }')
table_slope() {
  echo "$table" | awk -v v="$1" '
    { control[NR] = $1; frequency[NR] = $2 }
    END {
      k = 1
      while (k < NR - 1 && control[k + 1] < v) k++
      printf "%.6g", (frequency[k + 1] - frequency[k]) / (control[k + 1] - control[k]) * 1e6
    }'
}

# PUMP CODE AND MODEL STEP
# The Verilated logic's own gain calibration in the chosen band gives the pump code that every
# transistor deck runs with, and the same model run gives the step response to compare with. The model
# reads every band's tuning and needs two points a band, while the short mode counts the far bands at one
# control voltage only, so those rows are left out of the model's copy.
awk '{ line[NR] = $0; key[NR] = $1; band[NR] = $2; if ($1 == "tuning") points[$2]++ }
  END { for (i = 1; i <= NR; i++) if (key[i] != "tuning" || points[band[i]] >= 2) print line[i] }' \
  "$params" > "$dir/params_step.txt"
"$model" step "$dir/params_step.txt" --n 8 --band "$band" --step-ps "$step_ps" --out "$dir/model_step.txt" \
  --cycles "$model_cycles" > "$dir/model_step.log" || fail "the model's step run failed, see $dir/model_step.log"
icp=$(value icp "$dir/model_step.log")

# CYCLES OF THE COMPARISON
# The comparison needs the overshoot peak and the settling after it, so the transistor step run goes on
# ten cycles past the model's peak: 32 cycles at tt, where the peak is at cycle 22, and 44 at ss.
model_peak=$(awk -v step="$step_ps" '!/^#/ && $1 > 10 {
    value = step > 0 ? $3 : -$3
    if (best == "" || value > best) { best = value; at = $1 - 10 }
  } END { if (at == "") exit 1; print at }' "$dir/model_step.txt") || fail "no overshoot peak in the model's step response"
step_cycles=$((model_peak + 10))
[ $((10 + step_cycles)) -le "$model_cycles" ] || fail "the model's peak at cycle $model_peak leaves too few of its $model_cycles cycles"

# SETTLING RUN
# The loop core on transistors around the behavioural oscillator and divider, from the preset state
# through the release of hold. The approach runs for $approach with steps of up to 100 ps (approach.sp),
# and a run held to 20 ps steps goes on from its state. That run judges its own settling every 25 cycles
# once it holds 200 cycles and stops once settled (settle.sp), so it is never run again. The bench then
# judges it on the edges.
settling_deck() {
  local title=$1 body=$2
  shift 2
  deck "$title" ".include $root/benches/behavioural/feedback.spice" \
    ".param lead=${lead_ps}e-12 divider_delay=$divider_delay icp=$icp" "$@" \
    "btuning frequency 0 v = pwl(v(vctrl)$tuning)"
  cat "$root/benches/loop/settling.spice" "$root/benches/loop/$body"
  echo ".end"
}

# BACKGROUND RUNS
# Each background run keeps its CPU time in its own file, since its summary line stays in its subshell.
# A failure of the bench stops the run with it.
kill_tree() {
  local child
  for child in $(pgrep -P "$1"); do kill_tree "$child"; done
  kill "$1" 2> /dev/null || true
}
background=""
trap 'for job in $background; do kill_tree "$job"; done' EXIT

# REFERENCE DRIVER DELAY
# The kit inverters' delay from the source to the PFD's reference input, in the settling deck, for the
# approach and for the runs in lock, which place their reference edges before the approach has run
settling_deck "driver delay" driver.sp ".param trelease=1e-9 tref=0.5e-9 holding=1" > "$dir/driver.sp"
run driver
tdriver=$(value tdriver "$dir/driver.log")

# SETTLING IN THE BACKGROUND
# The approach and settling run go on beside the runs on the whole PLL, and the bench reads their
# figures from their files once they are done.
settling() {
  settling_deck "approach" approach.sp \
    ".param trelease=1e-9 tref=0.5e-9 holding=1 approach=$approach tdriver=$tdriver kept=$kept" \
    ".csparam trelease=trelease" ".csparam approach=approach" ".csparam lead=lead" ".csparam tdriver=tdriver" \
    ".csparam kept=kept" > "$dir/approach.sp"
  run approach
  release=$(value release "$dir/approach.log")
  reference_delay=$(value reference_delay "$dir/approach.log")

  # STATE AT THE END OF THE APPROACH
  # Every node 4 ns before the approach's last fb edge, but those that sources drive. The 20 ps run starts
  # there, with its reference edges where the approach's would have come.
  "$measure" state "$dir/approach.dat" --signal fb --level "$level" --lead 4e-9 --out "$dir/handover.ic" \
    --skip vdd,vdriver,icp0,icp1,icp2,icp3,icp4,icp5,release,source,frequency,xfeedback.divided \
    > "$dir/handover.txt" || fail "no state at the end of the approach"
  if [ -n "${LOOP_TRACE:-}" ]; then
    awk 'NR == 1 { for (i = 1; i <= NF; i++) if ($i == "vctrl" || $i == "v(vctrl)") column = i; if (!column) exit 1; next }
      $1 >= next_time { print $1, $column; next_time = $1 + 1e-9 }' "$dir/approach.dat" > "$dir/approach_trace.dat" \
      || fail "no vctrl in the approach's waveform"
  fi
  rm -f "$dir/approach.dat"
  handed=$(calculate "$(value state_time_ns "$dir/handover.txt") * 1e-9")
  continued_reference=$(awk -v delay="$reference_delay" -v at="$handed" \
    'BEGIN { k = int((at - delay) / 10e-9) + 1; printf "%.9g", delay + k * 10e-9 - at }')
  settling_deck "settling" settle.sp \
    ".param trelease=1e-9 tref=$continued_reference holding=0 settle=$settle longest=$(calculate "$longest - $handed")" \
    ".param half=$level drift_limit=${drift_limit_ps}e-12" \
    ".csparam tref=tref" ".csparam settle=settle" ".csparam longest=longest" ".csparam half=half" \
    ".csparam drift_limit=drift_limit" ".include $dir/handover.ic" > "$dir/settle.sp"
  run settle
  vlock=$(value vlock_v "$dir/settle.log")
  simulated=$(value settle_length "$dir/settle.log")
  settle_us=$(calculate "($handed + $simulated) * 1e6")

  # ACQUISITION TRACE
  # vctrl from the release over the approach and the 20 ps run, a point a nanosecond, in us from the release
  if [ -n "${LOOP_TRACE:-}" ]; then
    awk -v release="$release" -v handed="$handed" '
      FNR == 1 { for (i = 1; i <= NF; i++) if ($i == "v(vctrl)") column = i; file++
        if (file == 2) { if (!column) exit 1; next_time = 0 } }
      file == 1 && $1 < handed { printf "%.6f %s\n", ($1 - release) * 1e6, $2 }
      file == 2 && FNR > 1 && $1 >= next_time { printf "%.6f %s\n", ($1 + handed - release) * 1e6, $column; next_time = $1 + 1e-9 }' \
      "$dir/approach_trace.dat" "$dir/settle.dat" > "$dir/acquisition.dat" || fail "no vctrl in the settling run's waveform"
  fi

  # 100-CYCLE MEANS
  # The last 100 cycles against the 100 before, their spread, and the last ten for the lock row, all from
  # the 20 ps run. The PFD error at the first edges comes from the approach deck's own 20 ps run from the
  # release.
  "$measure" phase "$dir/settle.dat" --ref 'v(ref)' --fb 'v(fb)' --level "$level" --from "$(calculate "$simulated - 2.05e-6")" \
    --last 100 --drift --spread > "$dir/settle_means.txt" || fail "the 100-cycle means of the settling run failed"
  drift=$(value drift_ps "$dir/settle_means.txt")
  awk -v d="$drift" -v limit="$drift_limit_ps" 'BEGIN { exit !(d < limit && d > -limit) }' \
    || fail "the 100-cycle mean of the phase error still moved by $drift ps in a settling run of $settle_us us"
  "$measure" phase "$dir/settle.dat" --ref 'v(ref)' --fb 'v(fb)' --level "$level" --from "$(calculate "$simulated - 400e-9")" \
    --last 10 > "$dir/settle_phase.txt" || fail "the phase measurement of the settling run failed"
  "$measure" phase "$dir/start.dat" --ref 'v(ref)' --fb 'v(fb)' --level "$level" --from "$release" \
    --to "$(calculate "$release + 25e-9")" --last 1 > "$dir/start_phase.txt" || fail "no phase error after the release"
  awk -v v="$vlock" 'BEGIN { exit !(v >= 0.45 && v <= 1.25) }' \
    || fail "the loop settled at vctrl = $vlock V, outside the window of 0.45 to 1.25 V"
}
(settling) & settling_job=$!
background="$background $settling_job"

# LOCK POINT ON TRANSISTORS
# The whole transistor PLL with its PFD's reference input tied to fb, so the pump only cancels its own
# reset pulses and vctrl stays where it is started. The first run starts from rest at the control
# voltage where the band's tuning meets the target, and the array settles within 30 ns (at tt
# 799.44 MHz at 21 ns, then 799.19 to 799.30 MHz from 31 to 150 ns), so 60 ns give the frequency over
# the last eight ring cycles and the state from the last fb period. Where the array runs off the
# target, a second run goes on from the first run's state at a vctrl corrected along the band's
# tuning. Started from rest instead, a second run at ff found another operating point, 772.3 MHz for a
# vctrl 7 mV lower; continued, it gave 800.1 MHz. The step run's reference then takes the array's own
# rate, so it starts in lock.
control=$(echo "$table" | awk -v target="$target_mhz" '
  { control[NR] = $1; frequency[NR] = $2 }
  END {
    k = 1
    while (k < NR - 1 && frequency[k + 1] < target) k++
    printf "%.6f", control[k] + (target - frequency[k]) * (control[k + 1] - control[k]) / (frequency[k + 1] - frequency[k])
  }')
state_skip=vdd,vload,vdriver,vdd_ring0,vdd_ring1,vdd_ring2,vdd_ring3,vdd_buffer,vdd_divider,vdd_loop,vdd_bias,n0,n1,band0,band1,band2,icp0,icp1,icp2,icp3,icp4,icp5,hold,enable,source
for iteration in 1 2; do
  {
    if [ "$iteration" = 1 ]; then
      deck "lock point" ".param band=$band control=$control free_time=$free_time icp=$icp enabled=0" ".csparam free_time=free_time"
    else
      deck "lock point, continued" ".param band=$band control=$control free_time=$free_time icp=$icp enabled={vdd}" \
        ".csparam free_time=free_time" ".include $dir/free_start.ic"
    fi
    cat "$root/benches/loop/free.sp"
    echo ".end"
  } > "$dir/free.sp"
  run free
  frequency=$(value frequency_mhz "$dir/free.log")
  echo "# lock point: vctrl $control V gives $frequency MHz (free run $iteration)" >> "$dir/free_summary.txt"
  if awk -v f="$frequency" -v t="$target_mhz" -v tolerance="$frequency_tolerance_mhz" \
    'BEGIN { exit !(f - t < tolerance && t - f < tolerance) }'; then
    break
  fi
  [ "$iteration" = 1 ] || fail "the array runs at $frequency MHz at vctrl = $control V, off the target of $target_mhz MHz"
  # the filter's nodes take the corrected vctrl from free.sp
  "$measure" state "$dir/state.dat" --signal fb --level "$level" --lead 4e-9 --out "$dir/free_start.ic" \
    --skip "$state_skip" > "$dir/free_start.txt" || fail "no state from the first free run"
  sed -i -e '/^\.ic v(vctrl)=/d' -e '/^\.ic v(xpll\.xcore\.xfilter\./d' "$dir/free_start.ic"
  control=$(calculate "$control + ($target_mhz - $frequency) * 1e6 / $(table_slope "$control")")
done
awk -v v="$control" 'BEGIN { exit !(v >= 0.45 && v <= 1.25) }' \
  || fail "the array reaches $target_mhz MHz at vctrl = $control V, outside the window of 0.45 to 1.25 V"
"$measure" state "$dir/state.dat" --signal fb --level "$level" --lead 4e-9 --out "$dir/state.ic" \
  --skip "$state_skip" > "$dir/state.txt" || fail "no state from the lock point run"
rm -f "$dir/state.dat"
next_edge=$(value next_edge_ns "$dir/state.txt")
period=$(calculate "8 / ($frequency * 1e6)")

# RUNS IN LOCK
# The whole transistor PLL from the lock point's state: the reference edges reach the PFD a given phase
# ahead of fb, and from the step cycle on a step run's come later by the step. static_phase_error is
# held at ss alone, so only there do 100 cycles in lock come before the step, for its 100-cycle mean; at
# the other corners the mean is taken over the few cycles that the power and the comparison's baseline
# need. At ss the step run first settles for 20 cycles, since from the restart of the array from its
# state it starts about 30 ps from its later course, and came within 5 ps of it by cycle 25.
# At ss the 100 cycles in lock are a run of their own, started as soon as the lock point is known and
# beside the settling run, so the bench's wall time is that run's. Its reference edges come in phase
# with fb, since the settling run's static phase is not known yet, and it settles for 10 cycles. In the
# bench at ss by signoff sim on commit c40b87a, such a run started 34 ps off, came within 3 ps of fb by
# cycle 11, and then swung out to 19 ps and back to 10 ps over the next 110 cycles, about three times
# the 36 cycles of the filter's zero. Its 100-cycle mean from cycle 11 differed from that from cycle 21
# by 0.5 ps, and lock_drift_ps prints what the swing leaves between the two halves of the 100 cycles.
# The step run takes the settling run's static phase.
case $SIGNOFF_CORNER in
  ss) settle_cycles=20; lock_settle_cycles=10; lock_cycles=100; step_lock_cycles=4 ;;
  *) settle_cycles=0; lock_settle_cycles=0; lock_cycles=4; step_lock_cycles=4 ;;
esac

# One run from the state: its name, the cycles in lock before the step, whether it steps, the time of
# its first reference edge at the PFD, and the cycles it settles for.
write_run() {
  local name=$1 in_lock=$2 stepping=$3 first=$4 settle_count=$5
  local at=$((settle_count + in_lock + 1))
  local after=$step_cycles
  [ "$stepping" = yes ] || after=0
  local end_time
  end_time=$(calculate "$first + ($at + $after) * $period + 3e-9")
  local edges
  edges=$(awk -v first="$first" -v driver="$tdriver" -v period="$period" -v step="$step_ps" \
    -v at="$at" -v stepping="$stepping" -v cycles="$((at + after + 1))" -v vdd="$SIGNOFF_VDD" 'BEGIN {
      printf "0 0"
      for (k = 0; k < cycles; k++) {
        rise = first - driver + k * period + (stepping == "yes" && k >= at ? step * 1e-12 : 0)
        fall = rise + period / 2
        printf " %.6e 0 %.6e %s %.6e %s %.6e 0", rise - 20e-12, rise + 20e-12, vdd, fall - 20e-12, vdd, fall + 20e-12
      }
    }')
  {
    deck "$name" ".param band=$band step_end=$end_time icp=$icp" ".csparam step_end=step_end" \
      ".param in_lock_from=$(calculate "$first + ($settle_count + 1) * $period") in_lock_to=$(calculate "$first + $at * $period")" \
      ".csparam in_lock_from=in_lock_from" ".csparam in_lock_to=in_lock_to" \
      "vsource source 0 pwl($edges)" ".include $dir/state.ic"
    sed "s/step\.dat/$name.dat/" "$root/benches/loop/step.sp"
    echo ".end"
  } > "$dir/$name.sp"
}

# LOCK RUN AT SS
if [ "$lock_cycles" != "$step_lock_cycles" ]; then
  lock_run=lock
  lock_reference=$(calculate "$next_edge * 1e-9")
  write_run lock "$lock_cycles" no "$lock_reference" "$lock_settle_cycles"
  (run lock) & lock_job=$!
  background="$background $lock_job"
fi

# SETTLING FIGURES
wait "$settling_job" || fail "the settling run failed, see $dir/approach.log and $dir/settle.log"
for name in approach settle; do
  cpu_lines+=("# cpu: $name $(awk '{ print $1 + $2 }' "$dir/$name.cpu") s")
done
release=$(value release "$dir/approach.log")
handed=$(calculate "$(value state_time_ns "$dir/handover.txt") * 1e-9")
vlock=$(value vlock_v "$dir/settle.log")
simulated=$(value settle_length "$dir/settle.log")
settle_us=$(calculate "($handed + $simulated) * 1e6")
fine_us=$(calculate "$simulated * 1e6")
drift=$(value drift_ps "$dir/settle_means.txt")

# STEP RUN
step_reference=$(calculate "$next_edge * 1e-9 - $(value static_phase_ps "$dir/settle_means.txt") * 1e-12")
step_cycle=$((settle_cycles + step_lock_cycles + 1))
step_time=$(calculate "$step_reference + $step_cycle * $period")
write_run step "$step_lock_cycles" yes "$step_reference" "$settle_cycles"
run step
if [ "$lock_cycles" = "$step_lock_cycles" ]; then
  lock_run=step
  lock_reference=$step_reference
  lock_settle_cycles=$settle_cycles
else
  wait "$lock_job" || fail "the lock run failed, see $dir/lock.log"
  cpu_lines+=("# cpu: lock $(awk '{ print $1 + $2 }' "$dir/lock.cpu") s")
fi
trap - EXIT
lock_end=$(calculate "$lock_reference + ($lock_settle_cycles + $lock_cycles + 1) * $period")
power=$(value power_mw "$dir/$lock_run.log")

# STATIC PHASE IN LOCK
# The cycles between the first reference edge and the step, or the end of the lock run
"$measure" phase "$dir/$lock_run.dat" --ref 'v(ref)' --fb 'v(fb)' --level "$level" --from "$(calculate "$lock_reference + $lock_settle_cycles * $period - 2e-9")" \
  --to "$(calculate "$lock_end - 2e-9")" --last "$lock_cycles" --spread > "$dir/lock_phase.txt" \
  || fail "the phase measurement of the run in lock failed"
if [ "$lock_run" = lock ]; then
  half_cycles=$((lock_cycles / 2))
  "$measure" phase "$dir/lock.dat" --ref 'v(ref)' --fb 'v(fb)' --level "$level" --from "$(calculate "$lock_reference + $lock_settle_cycles * $period - 2e-9")" \
    --to "$(calculate "$lock_end - 2e-9")" --last "$half_cycles" --drift > "$dir/lock_halves.txt" \
    || fail "the halves of the lock run's cycles in lock failed"
fi

# POWER BY BLOCK
# Each supply pin's power from the step run's cycles in lock. The spine has no supply of its own: the
# rings charge it through their coupling gates, so its share of the rings' power is vdd f C V for its
# wire capacitance C and the mean swing V of its ring ports and midpoint.
spine_ff=$(awk '{ sub(/\*.*/, ""); sub(/\$.*/, "") } tolower($1) ~ /^c/ && $4 ~ /f$/ { total += $4 + 0 } END { print total }' \
  "$root/spice/spine.spice")
awk -v c="$spine_ff" 'BEGIN { exit !(c > 0) }' || fail "no wire capacitance in spice/spine.spice"
spine_swing=$(value spine_swing_v "$dir/$lock_run.log")
power_spine=$(calculate "$SIGNOFF_VDD * $frequency * 1e6 * $spine_ff * 1e-15 * $spine_swing * 1e3")
for block in ring0 ring1 ring2 ring3 buffer divider loop bias; do
  value "power_${block}_mw" "$dir/$lock_run.log" > /dev/null
done
blocks_total=$(awk '/^power_(ring[0-3]|buffer|divider|loop|bias)_mw = / { total += $3 } END { printf "%.4f", total }' "$dir/$lock_run.log")

# COUNT AND CORRECTION
"$measure" count "$dir/step.dat" --clock 'v(xpll.fbclk)' --divided 'v(fb)' --level "$level" > "$dir/count.txt" \
  || fail "the count of the step run failed"
least=$(value least_cycles "$dir/count.txt")
most=$(value most_cycles "$dir/count.txt")
[ "$least" = 8 ] && [ "$most" = 8 ] || fail "fb came every $least to $most ring cycles, not every 8"
"$measure" correction "$dir/step.dat" --ref 'v(ref)' --fb 'v(fb)' --control 'v(vctrl)' --level "$level" \
  --from "$(calculate "$step_time - 2e-9")" --cycles 10 > "$dir/correction.txt" || fail "the correction measurement failed"
awk -v start="$(value start_error_ps "$dir/correction.txt")" -v end="$(value end_error_ps "$dir/correction.txt")" \
  -v change="$(value control_change_mv "$dir/correction.txt")" \
  'BEGIN { exit !((end - start) * start < 0 && change * start > 0) }' \
  || fail "the loop did not correct the step: $(tr '\n' ' ' < "$dir/correction.txt")"

# STEP AGAINST THE MODEL
"$measure" step "$dir/step.dat" --ref 'v(ref)' --fb 'v(fb)' --level "$level" --model "$dir/model_step.txt" \
  --step-time "$step_time" --step-ps "$step_ps" --cycles "$step_cycles" --baseline 3 > "$dir/compare.txt" \
  || fail "the step comparison failed"

# FIGURES
echo "# settling run: PFD, pump, buffers, filter, bias and preset on transistors, behavioural oscillator"
echo "# and divider fitted at this corner, from the preset state through the release of hold"
echo "# band at vpreset $vpreset V from the tuning at $count_control V: band $band at $fpreset MHz"
echo "# pump code $icp from the Verilated logic's gain calibration in band $band (model step run)"
echo "# settling run of $settle_us us, the last $fine_us us of it with steps of at most 20 ps and the approach"
echo "# before them of at most 100 ps: start_error_ps at the first reference edge after release (20 ps steps),"
echo "# lock_error_ps over the last ten cycles, settle_static_phase_ps and dither_ps (largest less smallest PFD"
echo "# error) over the last 100, whose mean moved by settle_drift_ps from the 100 before"
echo "settle_length_us = $settle_us"
echo "settle_fine_length_us = $fine_us"
sed -n '/^start_error_ps = /p' "$dir/start_phase.txt"
sed -n '/^lock_error_ps = /p' "$dir/settle_phase.txt"
settle_mean=$(value static_phase_ps "$dir/settle_means.txt")
echo "# the settling run's mean PFD error over its last 100 cycles is $settle_mean ps, positive where fb lags"
echo "settle_static_phase_ps = $(calculate "($settle_mean < 0 ? 0 - ($settle_mean) : $settle_mean)")"
echo "dither_ps = $(value spread_ps "$dir/settle_means.txt")"
echo "settle_drift_ps = $drift"
echo "vlock_v = $vlock"
echo "band = $band"
echo "icp = $icp"
cat "$dir/free_summary.txt"
echo "# step run: the whole transistor PLL with the extracted rings, started in lock, $settle_cycles cycles to settle and"
echo "# $step_lock_cycles cycles in lock, then a $step_ps ps reference step and $step_cycles cycles after it, ten past the model's peak"
[ "$lock_run" = step ] || echo "# lock run: the same from the same state with its reference in phase with fb, $lock_settle_cycles cycles to settle and $lock_cycles in lock, with no step"
echo "# static_phase_ps: mean PFD error over the $lock_cycles cycles in lock of the $lock_run run, which spread over"
echo "# $(value spread_ps "$dir/lock_phase.txt") ps"
lock_mean=$(value static_phase_ps "$dir/lock_phase.txt")
echo "# the mean PFD error over them is $lock_mean ps, positive where fb lags, and static_phase_ps its size"
echo "static_phase_ps = $(calculate "($lock_mean < 0 ? 0 - ($lock_mean) : $lock_mean)")"
echo "static_phase_cycles = $lock_cycles"
if [ "$lock_run" = lock ]; then
  echo "# the mean over the last $half_cycles of them less the mean over the $half_cycles before"
  echo "lock_drift_ps = $(value drift_ps "$dir/lock_halves.txt")"
fi
echo "# power over the $lock_cycles cycles in lock, by supply pin; the pins sum to $blocks_total mW."
echo "# power_spine_mw is the part of the four rings' power that swings the spine's wire ($spine_ff fF, $spine_swing V)"
echo "power_mw = $power"
for block in ring0 ring1 ring2 ring3 buffer divider loop bias; do
  echo "power_${block}_mw = $(value "power_${block}_mw" "$dir/$lock_run.log")"
done
echo "power_spine_mw = $power_spine"
echo "# step run: fb every $least to $most ring cycles; ten cycles after the step the error went from"
echo "# $(value start_error_ps "$dir/correction.txt") to $(value end_error_ps "$dir/correction.txt") ps and vctrl moved $(value control_change_mv "$dir/correction.txt") mV"
echo "# step comparison with the model over $(value cycles "$dir/compare.txt") cycles: peak $(value bench_peak_ps "$dir/compare.txt") ps at cycle $(value bench_peak_cycle "$dir/compare.txt") against $(value model_peak_ps "$dir/compare.txt") ps at cycle $(value model_peak_cycle "$dir/compare.txt")"
echo "# peak difference $(value peak_difference_pct "$dir/compare.txt") %, settling difference $(value settling_difference_pct "$dir/compare.txt") % of the step"
echo "step_mismatch_pct = $(value mismatch_pct "$dir/compare.txt")"
printf '%s\n' "${cpu_lines[@]}"
