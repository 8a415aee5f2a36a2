# Phase shift per charge of each kick, from the edges of the kicked ring against the reference ring.
# Input: time, reference, kicked, then the reference ring's stage nodes in the order of nodes and the
# inputs of their inverters in the order of inputs. Variables: level, nodes, inputs, kicks (file of
# node, time, charge lines).
# Prints node, phase in cycles after the reference's rising edge, sensitivity in rad/C, the reference
# node's voltage at the kick, and the edge its inverter drives there (rising while its input is low).
BEGIN {
  columns = split(nodes, name, " ")
  if (split(inputs, input_name, " ") != columns) { print "one input for each node" > "/dev/stderr"; exit 1 }
  for (c = 1; c <= columns; c++) { column[name[c]] = c + 3; input_column[name[c]] = c + 3 + columns }
  while ((getline line < kicks) > 0) {
    split(line, part, " ")
    count++
    node[count] = part[1]; when[count] = part[2]; charge[count] = part[3]
  }
  if (count == 0) { print "no kicks" > "/dev/stderr"; exit 1 }
  next_kick = 1
}
{
  t = $1
  while (next_kick <= count && t >= when[next_kick]) {
    voltage[next_kick] = (NR > 1) ? held[node[next_kick]] : 0
    rising[next_kick] = (NR > 1) ? (driving[node[next_kick]] < level) : 1
    next_kick++
  }
  for (c = 1; c <= columns; c++) {
    held[name[c]] = $(column[name[c]])
    driving[name[c]] = $(input_column[name[c]])
  }
  if (NR > 1) {
    if (previous_reference < level && $2 >= level)
      reference[++references] = crossing(previous_time, t, previous_reference, $2)
    if (previous_kicked < level && $3 >= level)
      kicked[++kickeds] = crossing(previous_time, t, previous_kicked, $3)
  }
  previous_time = t; previous_reference = $2; previous_kicked = $3
}
# time at which the line from (t0, v0) to (t1, v1) crosses the level
function crossing(t0, t1, v0, v1) {
  return t0 + (level - v0) / (v1 - v0) * (t1 - t0)
}
# offset of the kicked ring's edge nearest the reference edge i, given the last offset
function offset(i, guess,   j, best, distance, d) {
  best = 1e9
  for (j = 1; j <= kickeds; j++) {
    d = kicked[j] - reference[i]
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
  if (references < 10 || kickeds < 10) { print "too few edges" > "/dev/stderr"; exit 1 }
  period = (reference[references] - reference[references - 8]) / 8
  last = 0
  for (k = 1; k <= count; k++) {
    i = before(when[k] - 0.05 * period)
    if (i < 2) { print "kick " k " before the edges" > "/dev/stderr"; exit 1 }
    following = (k < count) ? when[k + 1] : reference[references] + period / 2
    j = before(following - 0.05 * period)
    if (j <= i + 1) { print "kick " k " has no settled edge after it" > "/dev/stderr"; exit 1 }
    first = offset(i, last)
    last = offset(j, first)
    # the ring may still drift slowly, so each kick is scaled by its own cycle
    cycle = reference[i + 1] - reference[i]
    phase = (when[k] - reference[i]) / cycle
    phase -= int(phase)
    sensitivity = -2 * 3.14159265358979 * (last - first) / cycle / charge[k]
    printf "%s %.5f %.6e %.5f %s\n", node[k], phase, sensitivity, voltage[k], rising[k] ? "rising" : "falling"
  }
  printf "period %.6e\n", period
}
