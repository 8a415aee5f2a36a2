# Time constant of the ring frequency's first-order response to a control step.
# Input: time reference stepped, the taps of two like rings of which the second has its control stepped.
# Variables: level, onset (middle of the step's edge), from (start of the fit, before the onset),
# least_step (Hz, the smallest step taken for a response), column (of the stepped ring, 3 unless set),
# either_sign (set where a falling response is a response too).
# Each cycle of the stepped ring gives its mean frequency less the reference ring's over the same time.
# A first-order response f0 + df (1 - exp(-(t - onset) / tau)) averaged over each cycle is fitted by least
# squares in f0 and df for each tau of a geometric grid, and the tau of the smallest residual is kept.
function crossing(previous_value, value) {
  return previous_time + (level - previous_value) / (value - previous_value) * (t - previous_time)
}
# integral of the unit response from the onset to time x
function area(x, tau,   s) {
  s = x - onset
  if (s <= 0) return 0
  return s - tau * (1 - exp(-s / tau))
}
BEGIN { if (column == "") column = 3 }
{
  t = $1
  if (NR > 1) {
    if (previous_reference < level && $2 >= level) reference[++references] = crossing(previous_reference, $2)
    if (previous_stepped < level && $column >= level) stepped[++steppeds] = crossing(previous_stepped, $column)
  }
  previous_time = t; previous_reference = $2; previous_stepped = $column
}
END {
  # REFERENCE FREQUENCY
  for (i = 1; i < references; i++) {
    reference_time[i] = (reference[i] + reference[i + 1]) / 2
    reference_frequency[i] = 1 / (reference[i + 1] - reference[i])
  }
  # DIFFERENCE CYCLE BY CYCLE
  n = 0; after = 0; k = 1
  for (i = 1; i < steppeds; i++) {
    if (stepped[i] < from) continue
    middle = (stepped[i] + stepped[i + 1]) / 2
    while (k < references - 2 && reference_time[k + 1] < middle) k++
    if (middle < reference_time[k] || middle > reference_time[k + 1]) continue
    base = reference_frequency[k] + (reference_frequency[k + 1] - reference_frequency[k]) \
      * (middle - reference_time[k]) / (reference_time[k + 1] - reference_time[k])
    n++
    start[n] = stepped[i]; stop_edge[n] = stepped[i + 1]
    difference[n] = 1 / (stop_edge[n] - start[n]) - base
    if (start[n] > onset) after++
  }
  if (n < 20 || after < 15) {
    printf "too few cycles for the fit: %d, %d after the step\n", n, after > "/dev/stderr"
    exit 1
  }
  # FIT
  mean = 0
  for (i = 1; i <= n; i++) mean += difference[i] / n
  best = -1
  lowest = 0.05e-9; highest = 100e-9
  for (tau = lowest; tau <= highest; tau *= 1.03) {
    shape_mean = 0
    for (i = 1; i <= n; i++) {
      shape[i] = (area(stop_edge[i], tau) - area(start[i], tau)) / (stop_edge[i] - start[i])
      shape_mean += shape[i] / n
    }
    spread = 0; product = 0
    for (i = 1; i <= n; i++) {
      spread += (shape[i] - shape_mean) ^ 2
      product += (shape[i] - shape_mean) * (difference[i] - mean)
    }
    if (spread <= 0) continue
    step = product / spread
    offset = mean - step * shape_mean
    error = 0
    for (i = 1; i <= n; i++) error += (difference[i] - offset - step * shape[i]) ^ 2
    if (best < 0 || error < best) { best = error; best_tau = tau; best_step = step; best_offset = offset }
  }
  rms = sqrt(best / n)
  printf "fit: tau %.4g ns, step %.4g MHz, offset %.4g MHz, rms %.4g MHz over %d cycles, %d after the step\n",
    best_tau * 1e9, best_step / 1e6, best_offset / 1e6, rms / 1e6, n, after > "/dev/stderr"
  if (best < 0) { print "no fit" > "/dev/stderr"; exit 1 }
  size = (either_sign != "" && best_step < 0) ? -best_step : best_step
  if (size < least_step) { printf "no frequency step (%.4g MHz)\n", best_step / 1e6 > "/dev/stderr"; exit 1 }
  if (best_tau < 1.03 * lowest || best_tau * 1.03 > highest) {
    print "the time constant lies at an end of the search" > "/dev/stderr"; exit 1
  }
  if (rms > 0.3 * size) { print "the response is not first order" > "/dev/stderr"; exit 1 }
  printf "%.4f %.4f %.4f\n", best_tau * 1e9, best_step / 1e6, rms / 1e6
}
