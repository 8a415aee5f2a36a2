#!/usr/bin/env bash
# Block measurements for the loop model at one corner, written to $SIGNOFF_DIR/params.txt.
set -euo pipefail

mode=${1:-}
case $mode in
  full|short) ;;
  *) echo "usage: bash benches/model/measure.sh full|short" >&2; exit 2 ;;
esac

root=$(pwd)
here=$root/benches/model
dir=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
: "${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}" "${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}"
: "${SIGNOFF_CORNER:?SIGNOFF_CORNER is not set}" "${SIGNOFF_VDD:?SIGNOFF_VDD is not set}"
: "${SIGNOFF_TEMP:?SIGNOFF_TEMP is not set}"
cells=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
work=$dir/model
params=$dir/params.txt
target=800e6

fail() { echo "model measurement failed: $*" >&2; exit 1; }
[ -f "$cells" ] || fail "no kit cells at $cells"
mkdir -p "$work"
rm -f "$params"

# DECK PIECES
# A deck is the corner's header and netlist, the kit cells, the bench pieces and one body from this
# folder, whose @NAME@ fields are filled in from the arguments NAME=value.
deck() {
  local name=$1 body=$2
  shift 2
  local substitute=() pair
  for pair in "$@"; do substitute+=(-e "s|@${pair%%=*}@|${pair#*=}|g"); done
  {
    echo "nepsync model $name"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include $cells"
    echo ".include $root/benches/loop/loads.spice"
    echo ".include $here/single.spice"
    sed "${substitute[@]:--e s/^//}" "$here/$body"
  } > "$work/$name.sp"
  if grep -q '@[A-Z0-9_]*@' "$work/$name.sp"; then fail "unfilled field in $name.sp"; fi
}

# RUNS
# Each run is one ngspice on one thread, and at most four run at once, or MODEL_SLOTS where it is set
# for a machine shared with other work, at the niceness MODEL_PRIORITY. finish waits for them all.
slots=${MODEL_SLOTS:-4}
priority=${MODEL_PRIORITY:-0}
start() {
  while [ "$(jobs -rp | wc -l)" -ge "$slots" ]; do wait -n || true; done
  rm -f "$work/$1.status"
  (cd "$work" && TIMEFORMAT="%U %S" && { time nice -n "$priority" ngspice -b "$1.sp" > "$1.log" 2>&1; } 2> "$1.cpu"
    echo $? > "$1.status") &
  pids[$1]=$!
  names+=("$1")
}
# One run, while the others go on. A run that a slot's wait has already reaped has written its status.
wait_for() {
  wait "${pids[$1]}" 2> /dev/null || true
  [ "$(cat "$work/$1.status" 2>/dev/null)" = 0 ] || fail "ngspice failed on $1.sp, see $work/$1.log"
}
finish() {
  local name status=0
  wait
  for name in "${names[@]}"; do
    if [ "$(cat "$work/$name.status" 2>/dev/null)" != 0 ]; then
      echo "ngspice failed on $name.sp, see $work/$name.log" >&2
      status=1
    fi
  done
  names=()
  [ $status -eq 0 ] || fail "a simulation failed"
}
names=()
declare -A pids

value() {
  sed -n "s/^$1 = \([-+0-9.eE]*\)\$/\1/p" "$work/$2.log" | tail -n 1
}
need() {
  [ -n "$1" ] || fail "no $2"
}
calc() {
  awk "BEGIN { printf \"%.9g\", $1 }"
}

# TUNING
# One ring with its share of the array stands in for the array, whose run time is six times the ring's.
# Without mismatch the four rings switch together, and at tt, band 0 and 0.85 V the array ran 0.25%
# slower than the ring alone, from the feedback buffer on its spine.
# Each point starts from the operating point with the ring disabled, as the logic's search starts each
# band. The first band of a run has 20 ps steps and 20 ns, and each later band takes a sixtieth and
# sixteen times the period of the band before it (see the deck). Its settled frequency is taken by
# settled.awk, which moved by under 0.013% at tt and 0.85 V from runs of 35 ns in every band. The
# ring's own supply current over the same cycles gives its power.
point_length=20e-9
tuning_deck() {
  local name=$1 control=$2 scan=$3
  shift 3
  deck "$name" tuning.sp NAME="$name" VCTRL="$control" BANDS="$*" SCAN="$scan" TARGET="$target" \
    STEP=20p STOP="$point_length"
}
tuning_read() {
  local name=$1 control=$2 level file band
  level=$(calc "$SIGNOFF_VDD / 2")
  for file in "$work/${name}_"[0-7]; do
    [ -f "$file" ] || fail "tuning run $name wrote no waveform"
    band=${file##*_}
    awk -v level="$level" -v segments="0:1:$band" -v skip=5e-9 -f "$here/settled.awk" "$file" \
      || fail "tuning run $name gave no frequency in band $band"
  done > "$work/$name.frequencies"
  awk -v control="$control" '{ print "tuning", $1, control, $2 }' "$work/$name.frequencies" \
    >> "$work/tuning.table"
  awk -v control="$control" -v supply="$SIGNOFF_VDD" 'NF < 7 || $7 >= 0 { exit 1 }
    { printf "ring_power %s %s %.4f\n", $1, control, -$7 * supply * 1e3 }' "$work/$name.frequencies" \
    >> "$work/power.table" || fail "tuning run $name gave no supply current of the ring"
  # a point is flagged where its last two groups of cycles differ by more than 0.1%, since a slow band
  # starts some percent fast and its first group may still carry that
  awk -v control="$control" '{ drift = ($5 - $4) / $5 } drift > 0.001 || drift < -0.001 {
    printf "# band %s at %s V drifted %.2f%% over its last cycles and may not have settled\n", $1, control, 100 * drift }' \
    "$work/$name.frequencies" >> "$work/unsettled.txt"
}

# RING COPY WITH ITS STAGE NODES AND STARVING LINES AS PORTS
# The impulse sensitivity and the noise currents are taken at the ring's stage nodes, which are named
# here with the node that drives each one's inverter. The a and b halves of the ring are alike, so the
# a nodes stand for both.
# Each starving line is brought out twice, the line itself and its gates. The gates of kit transistors
# that do not drive the line and the ports of the netlist's own subcircuits, the schematic's drivers,
# go to the gates. Every other connection stays on the line. A deck ties the two ports together, holds
# them with a source or puts a source between them. The copy fails where a named line is missing or
# has no gate or no other connection.
stage_nodes="a0n a1n a2n a3n"
stage_inputs="b3n a0n a1n a2n"
probe_nodes="a0n a1n a2n a3n b3n"
line_nodes="nstarve"
probe_ring() {
  awk -v nodes="$probe_nodes" -v lines="$line_nodes" '
    BEGIN {
      count = split(nodes, node, " ")
      line_count = split(lines, line, " ")
      for (k = 1; k <= line_count; k++) is_line[line[k]] = 1
    }
    inside == 0 && tolower($1) == ".subckt" && $2 == "ring" { inside = 1; header = $0; next }
    inside == 1 && /^\+/ { header = header " " substr($0, 2); next }
    inside == 1 { inside = 2 }
    inside == 2 && tolower($1) == ".ends" { inside = 3; next }
    inside == 2 {
      for (last = 2; last <= NF && $last !~ /^[$;]/; last++) seen[$last] = 1
      model = ""
      if ($1 ~ /^[xX]/) { for (m = last - 1; m > 2 && $m ~ /=/; m--); model = $m }
      transistor = model ~ /^sky130_fd_pr__[np]fet/
      own = model != "" && model !~ /^sky130_fd_pr__/
      for (i = 2; i < last; i++) {
        if (!($i in is_line)) continue
        if (transistor) to_gate = i == 3 && $2 != $i && $4 != $i
        else to_gate = own
        if (to_gate) { gates[$i]++; $i = $i "_gates" } else kept[$i]++
      }
      body = body $0 "\n"
    }
    END {
      if (inside != 3) { print "no ring subcircuit in the netlist" > "/dev/stderr"; exit 1 }
      for (k = 1; k <= count; k++)
        if (!(node[k] in seen)) { print "no node " node[k] " in the ring" > "/dev/stderr"; exit 1 }
      for (k = 1; k <= line_count; k++) {
        if (!(line[k] in seen)) { print "no line " line[k] " in the ring" > "/dev/stderr"; exit 1 }
        if (!gates[line[k]]) { print "the line " line[k] " reaches no gate in the ring" > "/dev/stderr"; exit 1 }
        if (!kept[line[k]]) { print "the line " line[k] " has no driver in the ring" > "/dev/stderr"; exit 1 }
        if ((line[k] "_gates") in seen) { print "the ring already has a node " line[k] "_gates" > "/dev/stderr"; exit 1 }
      }
      ports = nodes
      for (k = 1; k <= line_count; k++) ports = ports " " line[k] " " line[k] "_gates"
      n = split(header, word, " ")
      text = ".subckt ring_probe"
      placed = 0
      for (i = 3; i <= n; i++) {
        if (!placed && index(word[i], "=") > 0) { text = text " " ports; placed = 1 }
        text = text " " word[i]
      }
      if (!placed) text = text " " ports
      print text
      printf "%s", body
      print ".ends ring_probe"
    }' "$SIGNOFF_NETLIST" > "$work/ring_probe.spice" || fail "cannot copy the ring with its stage nodes and lines"
}
# Ports of the starving lines of one copy: each line tied to its gates, on nets named with the prefix
# and the line's place in the list.
line_ports() {
  local prefix=$1 index=0 line
  for line in $line_nodes; do
    index=$((index + 1))
    printf " %s%d %s%d" "$prefix" "$index" "$prefix" "$index"
  done
}
line_indices() {
  local index=0 line
  for line in $line_nodes; do index=$((index + 1)); printf "%d " "$index"; done
}
# Ports of the stage nodes of one copy, on nets of their own.
free_ports() {
  local node
  for node in $probe_nodes; do printf " %s_%s" "$1" "$node"; done
}

# RINGS OF THE LINE STEP RUN
# The reference ring with a supply of its own, the ring whose bias line is shifted, which shares the
# reference's bias cell, and a ring for each line with that line's series source stepped.
line_rings() {
  local step=$1 onset=$2 ring supply index ports source
  for ring in reference shifted $(for index in $(line_indices); do printf "line%d " "$index"; done); do
    if [ "$ring" = reference ]; then supply=vdd_reference; else supply=vdd; fi
    [ "$ring" = shifted ] || echo "xbias_$ring nbias_$ring nbias_pump_$ring nbias_preset_$ring vpreset_ref_$ring 0 0 vdd 0 bias"
    ports=""
    for index in $(line_indices); do ports="$ports ${ring}_line$index ${ring}_gates$index"; done
    echo "x$ring vctrl band0 band1 band2 en spine_$ring coupled_$ring nbias_$ring $supply 0$(free_ports "$ring")$ports ring_probe"
    for index in $(line_indices); do
      if [ "$ring" = "line$index" ]; then source="pwl(0 0 $onset 0 $(calc "$onset + 50e-12") $step)"; else source=0; fi
      echo "vseries_${ring}_$index ${ring}_gates$index ${ring}_line$index $source"
    done
    echo "xshare_$ring spine_$ring coupled_$ring tap_$ring vdd vload 0 ring_share"
  done
}

# RINGS WITH ONE STAGE NODE HELD
# For a stage node and each direction of its edge, a copy of the ring with that node held and its
# inverter's input held at the rail it has during that edge, so the stage carries the cycle's current
# into the holding source. Holding the input also keeps the rest of the ring from amplifying its own
# noise into the node, which a ring with only one node held does near mid-rail. Each node has its own
# run, since every noise analysis solves the whole circuit again.
# The starving lines are held at their operating points (held_lines), so the stage noise holds the
# stages' own devices alone. The lines' noise moves every stage together and is carried apart.
held_rings() {
  local held=$1 input=$2 direction key port ports level
  for direction in rising falling; do
    key=${held}_$direction
    ports=""
    for port in $probe_nodes; do
      if [ "$port" = "$held" ]; then ports="$ports held_$key"
      elif [ "$port" = "$input" ]; then ports="$ports input_$key"
      else ports="$ports free_${key}_$port"; fi
    done
    if [ $direction = rising ]; then level=0; else level="{vdd}"; fi
    echo "xheld_$key vctrl band0 band1 band2 vdd spine_$key coupled_$key nbias_ring vdd 0$ports$(line_ports held_line) ring_probe"
    echo "cspine_$key spine_$key 0 90f"
    echo "ccoupled_$key coupled_$key 0 10f"
    echo "vinput_$key input_$key 0 $level"
    echo "vheld_$key held_$key 0 {vdd / 2}"
    echo "hcurrent_$key current_$key 0 vheld_$key 1"
  done
}

# KICKS
# Charges of 2 fC, alternately positive and negative so that the phase does not run away, 16 to a node,
# each 2 + 1/16 cycles after the last so that they walk once through the cycle. The two rings run alike
# from enable, so what is left of their settling cancels between them, and the kicks start at 15 ns.
# Ten kicks a node moved the ring noise at ff by 3 dB from twenty. At tt, sixteen kicks from 15 ns gave
# -59.66, -82.91, -103.67 and -117.76 dBc/Hz at 0.1, 1, 10 and 50 MHz, twenty kicks from 30 ns -59.75,
# -82.93, -103.66 and -117.74, and twenty from 15 ns -57.68, -82.17, -103.49 and -117.68. The figure at
# 100 kHz carries some 2 dB of numerical scatter, those at 10 and 50 MHz, which carry the jitter, under
# 0.3 dB. Four kicked rings side by side, one for each node, cost more than one ring kicked in turn.
# The nodes are kicked in two runs of two nodes each, which run side by side.
kick_charge=2e-15
kicks_per_node=16
kick_start=15e-9
kick_file() {
  local period=$1 part=$2 node j t sign line spacing index=0
  shift 2
  spacing=$(calc "$period * (2 + 1 / $kicks_per_node)")
  : > "$work/kicks_$part.table"
  for node in "$@"; do
    line="ikick_$node 0 kick_$node pwl(0 0"
    for ((j = 0; j < kicks_per_node; j++)); do
      t=$(calc "$kick_start + $index * $spacing")
      sign=$(( index % 2 == 0 ? 1 : -1 ))
      line="$line $(calc "$t - 10e-12") 0 $t $(calc "$sign * $kick_charge / 10e-12") $(calc "$t + 10e-12") 0"
      echo "$node $t $(calc "$sign * $kick_charge")" >> "$work/kicks_$part.table"
      index=$((index + 1))
    done
    echo "$line)"
  done > "$work/kicks_$part.spice"
  kick_stop=$(calc "$kick_start + ($index + 1) * $spacing")
}

# LOCK POINT
# The band that the search of the logic keeps for a target (Hz), from counts of fb edges at N = target
# / 100 MHz over its count window at the control voltage nearest vpreset, and the control voltage and
# gain there from the tuning table, between the two nearest control voltages. With a second argument of
# "pair", the two bands that the search compares instead.
lock_point() {
  awk -v target="$(calc "$1 / 1e6")" -v preset="$vpreset" -v pair="${2:-}" '
    { f[$2, $3] = $4; voltages[$3] = 1 }
    END {
      found = 0
      for (v in voltages) {
        distance = v - preset; if (distance < 0) distance = -distance
        if (!found || distance < nearest - 1e-9) { nearest = distance; control = v; found = 1 }
      }
      if (!found || !((0, control) in f)) { print "no tuning of band 0 near vpreset" > "/dev/stderr"; exit 1 }
      # a scan stops after the first band below the target, and the bands after it are slower still
      for (b = 0; b < 8; b++) count[b] = ((b, control) in f) ? int(f[b, control] * 64 / target) : 0
      result = 0
      for (bit = 4; bit >= 1; bit /= 2) if (count[result + bit] >= 64) result += bit
      # the slower band weighs its distance four times, as the logic does
      band = result
      if (result < 7) {
        d1 = count[result] - 64; d2 = count[result + 1] - 64
        if (4 * (d2 < 0 ? -d2 : d2) < (d1 < 0 ? -d1 : d1)) band = result + 1
      }
      if (pair != "") { if (result < 7) print result, result + 1; else print 6, 7; exit 0 }
      n = 0
      for (v in voltages) if ((band, v) in f) list[++n] = v + 0
      for (i = 2; i <= n; i++)
        for (j = i; j > 1 && list[j] < list[j - 1]; j--) { t = list[j]; list[j] = list[j - 1]; list[j - 1] = t }
      if (n < 2) { print "too few control voltages in band " band > "/dev/stderr"; exit 1 }
      k = 1
      while (k < n - 1 && f[band, list[k + 1]] < target) k++
      low = list[k]; high = list[k + 1]
      gain = (f[band, high] - f[band, low]) / (high - low)
      if (gain <= 0) { print "the tuning does not rise with vctrl in band " band > "/dev/stderr"; exit 1 }
      control = low + (target - f[band, low]) / gain
      printf "%d %.4f %.4f\n", band, control, gain
    }' "$work/tuning.table"
}
band_levels() {
  local band=$1 bit
  for bit in 0 1 2; do
    printf "BAND%d=%s " "$bit" "$(calc "$SIGNOFF_VDD * (int($band / 2 ^ $bit) % 2)")"
  done
}

# BLOCKS AND TUNING
: > "$work/tuning.table"
: > "$work/power.table"
: > "$work/unsettled.txt"
controls="0.45 0.65 0.85 1.05 1.25"
deck pump pump.sp
deck line line.sp
deck detector detector.sp
if [ "$mode" = full ]; then
  for control in $controls; do tuning_deck "tuning_$control" "$control" 0 0 1 2 3 4 5 6 7; done
  start tuning_0.45; start tuning_0.65; start tuning_0.85; start tuning_1.05
  start tuning_1.25; start pump; start line; start detector; finish
  for control in $controls; do tuning_read "tuning_$control" "$control"; done
  vpreset=$(value vpreset_v line)
  need "$vpreset" "preset voltage"
else
  # the two bands that the search compares, from a scan at vpreset first
  start line; start pump; start detector; finish
  vpreset=$(value vpreset_v line)
  need "$vpreset" "preset voltage"
  preset_control=$(calc "int($vpreset * 1e4 + 0.5) / 1e4")
  tuning_deck tuning_preset "$preset_control" 1 0 1 2 3 4 5 6 7
  start tuning_preset; finish
  tuning_read tuning_preset "$preset_control"
  near=$(lock_point "$target" pair) || fail "no band reaches the lock point"
  for control in 0.45 0.65 1.05 1.25; do tuning_deck "tuning_$control" "$control" 0 $near; done
  start tuning_0.45; start tuning_0.65; start tuning_1.05; start tuning_1.25; finish
  for control in 0.45 0.65 1.05 1.25; do tuning_read "tuning_$control" "$control"; done
fi
lock=$(lock_point "$target") || fail "no lock point in the tuning"
set -- $lock
lock_band=$1 lock_control=$2 lock_gain=$3
echo "lock point at 800 MHz: band $lock_band, vctrl $lock_control V, gain $lock_gain MHz/V"

# LOCK POINTS AT EACH N
# The full mode measures the control lag at the lock point of every N, in the band that the logic keeps
# for N x 100 MHz. The short mode measures it at 800 MHz alone, all that the loop bench's step run at
# N = 8 needs.
if [ "$mode" = full ]; then lag_ns="5 6 7 8"; else lag_ns=8; fi
for n in $lag_ns; do
  point=$(lock_point "$(calc "$n * 100e6")") || fail "no lock point for N = $n in the tuning"
  echo "$n $point"
done > "$work/lock_points.txt"
awk '{ printf "lock point for N = %s: band %s, vctrl %s V, gain %s MHz/V\n", $1, $2, $3, $4 }' "$work/lock_points.txt"

# CONTROL LAG
# At each lock point two rings settle from enable for 20 ns, then one has its control stepped by 20 mV
# and both run 60 ns more, five lags of the second ring's 11.9 ns at ss. With 30 ns after the step the
# fit took the unfinished rise for a lag of 35 ns and a step twice the ring's gain.
# Steps are 20 ps, about 60 a cycle at 800 MHz, which leaves some 0.2 MHz of noise on each cycle's
# frequency. The fit starts 10 ns before the step, where the two rings still run alike, and their
# difference carries no settling from enable.
lag_step=0.02
lag_onset=20e-9
while read -r n band control gain; do
  deck "lag_$n" lag.sp NAME="lag_$n" VCTRL="$control" $(band_levels "$band") STEP="$lag_step" \
    STEP_TIME="$lag_onset" STOP=80e-9 TIME_STEP=20p
done < "$work/lock_points.txt"
if [ "$mode" = short ]; then
  start lag_8; finish
fi

# FULL MODE
# Ring noise at four offsets, out to where the ring's own slope is -20 dB/dec.
noise_offsets="1e5 1e6 1e7 5e7"
if [ "$mode" = full ]; then
  nbias=$(value nbias_ring_v line)
  need "$nbias" "bias line operating point"
  level=$(calc "$SIGNOFF_VDD / 2")
  probe_ring

  # starving lines
  # Their operating points and noise come first, since the held-node decks hold the lines there.
  deck line_noise line_noise.sp VCTRL="$lock_control" $(band_levels "$lock_band") WORK="$work" NBIAS="$nbias" \
    PORTS="$(free_ports free)$(line_ports line)" LINES="$(line_indices)"

  # impulse sensitivity
  # The lock point runs at the target by construction, so the kicks are spaced from the target's period.
  # isf.awk reads each kick's phase from the waveforms, so a ring a little off the target only shifts
  # the walk through the cycle.
  ports="" saves=""
  for node in $probe_nodes; do ports="$ports kick_$node"; done
  ports="$ports$(line_ports kicked_line)"
  for node in $stage_nodes $stage_inputs; do saves="$saves v(xreference.$node)"; done
  set -- $stage_nodes
  kick_file "$(calc "1 / $target")" first "$1" "$2"
  deck isf_first isf.sp VCTRL="$lock_control" $(band_levels "$lock_band") WORK="$work" PORTS="$ports" \
    SAVES="$saves" STEP=20p STOP="$kick_stop" PART=first
  kick_file "$(calc "1 / $target")" second "$3" "$4"
  deck isf_second isf.sp VCTRL="$lock_control" $(band_levels "$lock_band") WORK="$work" PORTS="$ports" \
    SAVES="$saves" STEP=20p STOP="$kick_stop" PART=second
  start line_noise; start isf_first; start isf_second
  wait_for line_noise

  # held lines
  index=0
  for line in $line_nodes; do
    index=$((index + 1))
    held=$(awk -v line="$index" '$1 == "line_v" && $2 == line { print $3 }' "$work/line_noise.log")
    need "$held" "operating point of the line $line"
    echo "vline$index held_line$index 0 $held \$ $line"
  done > "$work/held_lines.spice"

  # rings with one node held
  set -- $stage_inputs
  for node in $stage_nodes; do
    held_rings "$node" "$1" > "$work/held_$node.spice"
    shift
    deck "stage_noise_$node" stage_noise.sp VCTRL="$lock_control" $(band_levels "$lock_band") \
      WORK="$work" NODE="$node" HELD="${node}_rising ${node}_falling" NBIAS="$nbias"
  done

  # line gains, bias gain and the ring's power
  # Each stepped ring steps one line by 5 mV in a source between the line and its gates, once the rings
  # have settled from enable for 20 ns, and both run 60 ns more, as in the lag runs. The gates at first
  # take only part of the step, since their charge comes from the line, which then settles with about
  # the control lag, so the step is the first-order fit's final value (lag.awk).
  # A ring with its bias line raised by 10 mV and the reference ring are not stepped, so their settled
  # cycles give the bias gain and the ring's frequency and power at the lock point.
  line_step=0.005
  bias_shift=0.01
  line_rings "$line_step" "$lag_onset" > "$work/line_rings.spice"
  taps=""
  for index in $(line_indices); do taps="$taps v(tap_line$index)"; done
  deck line_step line_step.sp VCTRL="$lock_control" $(band_levels "$lock_band") WORK="$work" TAPS="$taps" \
    SHIFT="$bias_shift" STOP=80e-9 TIME_STEP=20p

  for n in $lag_ns; do start "lag_$n"; done
  start line_step
  for node in $stage_nodes; do start "stage_noise_$node"; done
  finish

  # bias gain and the ring's power
  for ring in reference shifted; do
    awk -v level="$level" -v segments="0:1:$ring" -v skip=5e-9 -f "$here/settled.awk" \
      "$work/$ring.txt" > "$work/$ring.frequency" || fail "no frequency of the $ring ring in the line step run"
  done
  reference=$(awk '{ print $2 * 1e6 }' "$work/reference.frequency")
  shifted=$(awk '{ print $2 * 1e6 }' "$work/shifted.frequency")
  kbias=$(calc "($shifted - $reference) / $bias_shift")
  noise_point=$(awk -v band="$lock_band" -v control="$lock_control" -v supply="$SIGNOFF_VDD" \
    'NF >= 7 && $7 < 0 { printf "%s %s %.4f %.4f\n", band, control, $2, -$7 * supply * 1e3; found = 1 }
    END { exit !found }' "$work/reference.frequency") || fail "no supply current of the reference ring"

  # line gains
  # A line may slow the ring as it rises. A step under a tenth of what vctrl's gain gives for the same
  # step is taken for no step at all.
  index=0
  for line in $line_nodes; do
    index=$((index + 1))
    step=$(awk -v level="$level" -v onset="$(calc "$lag_onset + 25e-12")" -v from="$(calc "$lag_onset - 10e-9")" \
      -v column=$((index + 2)) -v either_sign=1 -v least_step="$(calc "0.1 * $lock_gain * 1e6 * $line_step")" \
      -f "$here/lag.awk" "$work/line_step.txt" 2> "$work/line_step_$index.fit") \
      || { cat "$work/line_step_$index.fit" >&2; fail "no frequency step for the line $line"; }
    set -- $step
    echo "$index $line $(calc "$2 * 1e6 / $line_step") $2 $1 $3"
  done > "$work/line_gains.txt"

  # figures
  for part in first second; do
    awk -v level="$level" -v nodes="$stage_nodes" -v inputs="$stage_inputs" -v kicks="$work/kicks_$part.table" \
      -f "$here/isf.awk" "$work/isf_$part.txt" || fail "no impulse sensitivity from the $part kick run"
  done > "$work/isf.points"
  awk -v supply="$SIGNOFF_VDD" -v offsets="$noise_offsets" -v white=1e8 -f "$here/phase_noise.awk" \
    "$work/isf.points" "$work"/stage_noise_*.log > "$work/ring_noise.txt" || fail "no ring noise"
  awk -v lines="$(line_indices)" -f "$here/line_noise.awk" "$work/line_noise.log" > "$work/line_noise.txt" \
    || fail "no line noise"
fi

# CONTROL LAG FIGURES
while read -r n band control gain; do
  lag=$(awk -v level="$(calc "$SIGNOFF_VDD / 2")" -v onset="$(calc "$lag_onset + 25e-12")" \
    -v from="$(calc "$lag_onset - 10e-9")" -v least_step="$(calc "0.25 * $gain * 1e6 * $lag_step")" \
    -f "$here/lag.awk" "$work/lag_$n.txt" 2> "$work/lag_$n.fit") \
    || { cat "$work/lag_$n.fit" >&2; fail "no first-order fit to the control step for N = $n"; }
  echo "N = $n, $(cat "$work/lag_$n.fit")"
  echo "$n $band $control $lag"
done < "$work/lock_points.txt" > "$work/lags.txt"
grep '^N = ' "$work/lags.txt"
grep -v '^N = ' "$work/lags.txt" > "$work/lag.table"
control_tau=$(awk '$1 == 8 { print $4 }' "$work/lag.table")
need "$control_tau" "control lag at 800 MHz"

# PARAMETER FILE
{
  echo "# Block figures for the loop model, $mode mode, from benches/model at corner $SIGNOFF_CORNER."
  echo "corner $SIGNOFF_CORNER"
  echo "vdd_v $SIGNOFF_VDD"
  echo "temp_c $SIGNOFF_TEMP"
  echo "# tuning band vctrl_v frequency_mhz: one ring with its share of the array, settled"
  # the model takes no band with a single point, so the scan's other bands are left out
  awk '{ points[$2]++ }
    END { for (b = 0; b < 8; b++) if ((b in points) && points[b] < 2) left = left " " b
      if (left != "") print "# bands counted at vpreset alone and left out:" left }' "$work/tuning.table"
  awk 'NR == FNR { points[$2]++; next } points[$2] >= 2' "$work/tuning.table" "$work/tuning.table" \
    | sort -k2,2n -k3,3n
  awk 'NR == FNR { points[$2]++; next } points[$3] >= 2' "$work/tuning.table" "$work/unsettled.txt"
  echo "# pump currents at vctrl 0.85 V"
  grep '^pump_ua ' "$work/pump.log" || true
  echo "pfd_reset_ps $(value pfd_reset_ps detector)"
  echo "pfd_delay_ps $(value pfd_delay_ps detector)"
  grep '^filter ' "$work/pump.log" || true
  echo "vpreset_v $(value vpreset_v line)"
  echo "vpreset_high_v $(value vpreset_high_v line)"
  echo "vpreset_low_v $(value vpreset_low_v line)"
  echo "divider_delay_ps $(value divider_delay_ps detector)"
  echo "# first-order lag of the ring frequency after a $(calc "$lag_step * 1000") mV control step at the lock point"
  echo "# of 800 MHz, band $lock_band, vctrl $lock_control V"
  echo "control_tau_ns $control_tau"
  echo "# the same at each N's lock point: control_tau_at_n N band vctrl_v tau_ns, after it the frequency"
  echo "# step (MHz) and the fit's residual (MHz rms)"
  awk '{ printf "control_tau_at_n %s %s %s %s # %s MHz, %s MHz rms\n", $1, $2, $3, $4, $5, $6 }' "$work/lag.table"
  if [ "$mode" = full ]; then
    echo "# estimate: one free ring's impulse sensitivity from charge kicks and its stage noise currents"
    echo "# from .noise; devices are silent in transient, so this is no simulation of the noise itself"
    cat "$work/ring_noise.txt"
    echo "# the ring where its noise is measured: band, vctrl, its own frequency (MHz) and power (mW)"
    echo "ring_noise_point $noise_point"
    echo "# the ring's own power at each tuning point, in mW"
    sort -k2,2n -k3,3n "$work/power.table"
    echo "# the rings' bias line with the four rings' load"
    grep '^bias_noise ' "$work/line.log" || true
    echo "# ring frequency change per volt on its bias line at the lock point"
    echo "kbias_hz_per_v $kbias"
    echo "# the ring's starving lines, numbered in the bench's order: the frequency change per volt from a"
    echo "# $(calc "$line_step * 1000") mV step in series with each line at the lock point, and behind the record the fit's"
    echo "# frequency step (MHz), time constant (ns) and residual (MHz rms)"
    awk '{ printf "line_gain_hz_per_v %s %.6g # %s, %s MHz, %s ns, %s MHz rms\n", $1, $3, $2, $4, $5, $6 }' \
      "$work/line_gains.txt"
    echo "# .noise of each line (V/rtHz) with the ring's control path noisy, the ring disabled as its load, and"
    echo "# the correlation of each pair from the noise of their difference"
    cat "$work/line_noise.txt"
    echo "# pump at code 40 with both branches on, as during the reset pulse in lock"
    grep '^pump_noise ' "$work/pump.log" || true
  fi
} > "$params.new"

# CHECKS
# Every key once with its numbers, and every point the mode asks for.
count() { grep -c "^$1 " "$params.new" || true; }
for key in corner vdd_v temp_c pfd_reset_ps pfd_delay_ps filter vpreset_v vpreset_high_v vpreset_low_v divider_delay_ps \
  control_tau_ns; do
  [ "$(count $key)" -eq 1 ] || fail "no $key"
done
awk '{ sub(/#.*/, "") } NF == 0 { next }
  NF < 2 { bad = bad " " $1 }
  $1 != "corner" { for (i = 2; i <= NF; i++) if ($i !~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/) bad = bad " " $1 }
  END { if (bad != "") { print "figures missing or not numbers:" bad > "/dev/stderr"; exit 1 } }' \
  "$params.new" || fail "a figure is missing"
awk '$1 == "filter" && NF != 4 { exit 1 }' "$params.new" || fail "a filter value is missing"
awk '{ level[$1] = $2 } END { exit !(level["vpreset_low_v"] < level["vpreset_v"] && level["vpreset_v"] < level["vpreset_high_v"]) }' \
  "$params.new" || fail "the preset levels are out of order"
[ "$(count pump_ua)" -eq 7 ] || fail "pump currents missing"
awk '$1 == "tuning" { points[$2]++ } END { for (b in points) if (points[b] < 2) exit 1 }' "$params.new" \
  || fail "a band with a single tuning point"
if [ "$mode" = full ]; then
  [ "$(count tuning)" -eq 40 ] || fail "tuning points missing"
  [ "$(count ring_noise)" -eq 4 ] || fail "ring noise missing"
  [ "$(count ring_noise_point)" -eq 1 ] || fail "ring noise point missing"
  [ "$(count ring_power)" -eq 40 ] || fail "ring power missing"
  [ "$(count bias_noise)" -ge 5 ] || fail "bias noise missing"
  [ "$(count pump_noise)" -ge 5 ] || fail "pump noise missing"
  [ "$(count kbias_hz_per_v)" -eq 1 ] || fail "bias gain missing"
  [ "$(count control_tau_at_n)" -eq 4 ] || fail "a control lag at an N missing"
  lines=$(echo $line_nodes | wc -w)
  [ "$(count line_gain_hz_per_v)" -eq "$lines" ] || fail "line gains missing"
  [ "$(count line_noise)" -ge $((5 * lines)) ] || fail "line noise missing"
  [ "$(count line_correlation)" -ge $((5 * lines * (lines - 1) / 2)) ] || fail "line correlations missing"
else
  [ "$(awk -v b="$lock_band" '$1 == "tuning" && $2 == b' "$params.new" | wc -l)" -eq 5 ] \
    || fail "tuning points missing"
fi
mv "$params.new" "$params"

# CPU TIME
cat "$work"/*.cpu | awk -v mode="$mode" '{ total += $1 + $2 }
  END { printf "model measurements: %s mode, %.0f CPU seconds\n", mode, total }'
for file in "$work"/*.cpu; do
  awk -v name="$(basename "$file" .cpu)" '{ printf "  %s %.0f s\n", name, $1 + $2 }' "$file"
done
echo "model parameters written to $params"
