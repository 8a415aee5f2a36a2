# Phase shift per charge of each kick, from the edges of each kicked ring against the reference ring.
# Input: time, reference, the kicked ring of each node in the order of nodes, then the reference ring's
# stage nodes in the order of nodes and the inputs of their inverters in the order of inputs. Variables:
# level, nodes, inputs, kicks (file of node, time, charge lines).
# Prints node, phase in cycles after the reference's rising edge, sensitivity in rad/C, the reference
# node's voltage at the kick, and the edge its inverter drives there (rising while its input is low).
BEGIN {
  columns = split(nodes, name, " ")
  if (split(inputs, input_name, " ") != columns) { print "one input for each node" > "/dev/stderr"; exit 1 }
  for (c = 1; c <= columns; c++) {
    kicked_column[name[c]] = c + 2
    column[name[c]] = c + 2 + columns
    input_column[name[c]] = c + 2 + 2 * columns
  }
  while ((getline line < kicks) > 0) {
    split(line, part, " ")
    count++
    node[count] = part[1]; when[count] = part[2]; charge[count] = part[3]
    if (!(part[1] in kicked_column)) { print "a kick at " part[1] ", which has no kicked ring" > "/dev/stderr"; exit 1 }
  }
  if (count == 0) { print "no kicks" > "/dev/stderr"; exit 1 }
  # kicks in order of time, for reading the voltages as the run passes them
  for (k = 1; k <= count; k++) order[k] = k
  for (k = 2; k <= count; k++)
    for (m = k; m > 1 && when[order[m]] < when[order[m - 1]]; m--) { swap = order[m]; order[m] = order[m - 1]; order[m - 1] = swap }
  next_kick = 1
}
{
  t = $1
  while (next_kick <= count && t >= when[order[next_kick]]) {
    k = order[next_kick]
    voltage[k] = (NR > 1) ? held[node[k]] : 0
    rising[k] = (NR > 1) ? (driving[node[k]] < level) : 1
    next_kick++
  }
  for (c = 1; c <= columns; c++) {
    held[name[c]] = $(column[name[c]])
    driving[name[c]] = $(input_column[name[c]])
  }
  if (NR > 1) {
    if (previous_reference < level && $2 >= level)
      reference[++references] = crossing(previous_time, t, previous_reference, $2)
    for (c = 1; c <= columns; c++) {
      v = $(kicked_column[name[c]])
      if (previous_kicked[c] < level && v >= level) kicked[c, ++kickeds[c]] = crossing(previous_time, t, previous_kicked[c], v)
    }
  }
  previous_time = t; previous_reference = $2
  for (c = 1; c <= columns; c++) previous_kicked[c] = $(kicked_column[name[c]])
}
# time at which the line from (t0, v0) to (t1, v1) crosses the level
function crossing(t0, t1, v0, v1) {
  return t0 + (level - v0) / (v1 - v0) * (t1 - t0)
}
# offset of ring c's edge nearest the reference edge i, given the last offset
function offset(c, i, guess,   j, best, distance, d) {
  best = 1e9
  for (j = 1; j <= kickeds[c]; j++) {
    d = kicked[c, j] - reference[i]
    distance = d - guess; if (distance < 0) distance = -distance
    if (distance < best) { best = distance; result = d }
  }
  return result
}
# the last reference edge that is at least a cycle before time t
function before(t,   i) {
  for (i = references; i >= 1; i--) if (reference[i] < t) return i
  return 0
}
END {
  if (references < 10) { print "too few edges" > "/dev/stderr"; exit 1 }
  for (c = 1; c <= columns; c++) if (kickeds[c] < 10) { print "too few edges at " name[c] > "/dev/stderr"; exit 1 }
  period = (reference[references] - reference[references - 8]) / 8
  for (k = 1; k <= count; k++) {
    c = kicked_column[node[k]] - 2
    i = before(when[k] - 0.05 * period)
    if (i < 2) { print "kick " k " before the edges" > "/dev/stderr"; exit 1 }
    # the next kick of the same ring, or the end of the run
    following = reference[references] + period / 2
    for (m = k + 1; m <= count; m++) if (node[m] == node[k]) { following = when[m]; break }
    j = before(following - 0.05 * period)
    if (j <= i + 1) { print "kick " k " has no settled edge after it" > "/dev/stderr"; exit 1 }
    if (!(c in last)) last[c] = 0
    first = offset(c, i, last[c])
    last[c] = offset(c, j, first)
    # the ring may still drift slowly, so each kick is scaled by its own cycle
    cycle = reference[i + 1] - reference[i]
    phase = (when[k] - reference[i]) / cycle
    phase -= int(phase)
    sensitivity = -2 * 3.14159265358979 * (last[c] - first) / cycle / charge[k]
    printf "%s %.5f %.6e %.5f %s\n", node[k], phase, sensitivity, voltage[k], rising[k] ? "rising" : "falling"
  }
  printf "period %.6e\n", period
}
