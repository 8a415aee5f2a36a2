# Phase noise of one ring from its impulse sensitivity and its stage noise currents (estimate).
# Input files: the kick points (node, phase, rad/C, node voltage, edge) and the stage noise lines
# (stage_noise node_edge level frequency A/rtHz, level a fraction of the supply). Variables: supply,
# offsets (Hz), white (frequency taken as the white floor). A density between the analysed frequencies
# is joined log-log, so that one analysis a decade serves any offset.
# The noise of each stage node is cyclostationary: at each kick phase it is read at the node's voltage
# and edge there, between the held levels. Following Hajimiri and Lee (A general theory of phase noise in
# electrical oscillators, sections on cyclostationary and 1/f noise), the white floor is weighted by the
# rms of the effective sensitivity and the rest by its mean, and the b half of the ring doubles the sum:
#   L(df) = 2 sum over nodes [ <(s a)^2> S_white + <s a>^2 S_rest(df) ] / (8 pi^2 df^2)
FNR == NR {
  if ($1 == "period") next
  n = ++points[$1]
  phase[$1, n] = $2; sensitivity[$1, n] = $3; volt[$1, n] = $4; edge[$1, n] = $1 "_" $5
  next
}
$1 == "stage_noise" {
  key = $2 SUBSEP $3
  if (!(key in seen)) { seen[key] = 1; levels[$2]++; level[$2, levels[$2]] = $3 }
  density[$2, $3, $4 + 0] = $5
  if (!(($4 + 0) in analysed)) { analysed[$4 + 0] = 1; frequencies++; frequency[frequencies] = $4 + 0 }
}
# density of a node and level at a frequency, log-log between the analysed ones and held beyond them
function density_at(node, level, f,   k, low, high) {
  if (f <= frequency[1]) return density[node, level, frequency[1]]
  for (k = 2; k <= frequencies; k++) {
    low = frequency[k - 1]; high = frequency[k]
    if (f <= high)
      return exp(log(density[node, level, low]) + log(density[node, level, high] / density[node, level, low]) \
        * log(f / low) / log(high / low))
  }
  return density[node, level, frequency[frequencies]]
}
# density of a node at a voltage and a frequency, between the held levels and flat beyond them
function noise_at(node, v, f,   x, k, a, b, low, high) {
  x = v / supply
  f = f + 0
  if (x <= level[node, 1]) return density_at(node, level[node, 1], f) ^ 2
  for (k = 2; k <= levels[node]; k++) {
    low = level[node, k - 1]; high = level[node, k]
    if (x <= high) {
      a = density_at(node, low, f) ^ 2; b = density_at(node, high, f) ^ 2
      return a + (b - a) * (x - low) / (high - low)
    }
  }
  return density_at(node, level[node, levels[node]], f) ^ 2
}
END {
  pi = 3.14159265358979
  count = split(offsets, offset, " ")
  # analysed frequencies in order
  for (i = 2; i <= frequencies; i++)
    for (j = i; j > 1 && frequency[j] < frequency[j - 1]; j--) { swap = frequency[j]; frequency[j] = frequency[j - 1]; frequency[j - 1] = swap }
  if (frequencies < 2) { print "too few analysed frequencies" > "/dev/stderr"; exit 1 }
  for (node in points) {
    if (!((node "_rising") in levels) || !((node "_falling") in levels)) {
      print "no stage noise for " node > "/dev/stderr"
      exit 1
    }
    if (points[node] < 8) { print "too few kicks at " node > "/dev/stderr"; exit 1 }
  }
  for (o = 1; o <= count; o++) {
    f = offset[o] + 0
    total = 0
    for (node in points) {
      n = points[node]
      # order by phase
      for (i = 1; i <= n; i++) order[i] = i
      for (i = 2; i <= n; i++) for (j = i; j > 1 && phase[node, order[j]] < phase[node, order[j - 1]]; j--) {
        swap = order[j]; order[j] = order[j - 1]; order[j - 1] = swap
      }
      largest_gap = 0
      square = 0; mean = 0
      for (i = 1; i <= n; i++) {
        a = order[i]; b = (i < n) ? order[i + 1] : order[1]
        width = phase[node, b] - phase[node, a]; if (i == n) width += 1
        if (width > largest_gap) largest_gap = width
        for (end = 0; end < 2; end++) {
          p = end ? b : a
          floor_density = noise_at(edge[node, p], volt[node, p], white)
          rest = noise_at(edge[node, p], volt[node, p], f) - floor_density
          if (rest < 0) rest = 0
          square += width / 2 * sensitivity[node, p] ^ 2 * floor_density
          mean += width / 2 * sensitivity[node, p] * sqrt(rest)
        }
      }
      if (largest_gap > 0.25) {
        print "the kicks at " node " leave a gap of " largest_gap " cycles" > "/dev/stderr"
        exit 1
      }
      total += 2 * (square + mean ^ 2) / (8 * pi ^ 2 * f ^ 2)
    }
    printf "ring_noise %g %.2f\n", f, 10 * log(total) / log(10)
  }
}
