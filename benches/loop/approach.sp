.option method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* RESULTS
setplot const
let half = 0
let tfeedback = 0
let first = 0
let delay = 0

* FIRST FEEDBACK EDGE
* With no reference edge the PFD and pump stay idle, so the settling run repeats this run up to its
* first reference edge. The reference driver's delay tdriver comes from the driver deck.
alterparam tref = 1
reset
tran 10p 12n 0 10p
let half = v(vdd)[0] / 2
meas tran tfeedback when v(fb)=$&half rise=1
destroy
if tfeedback <= 0
  echo "no feedback edge"
  quit 1
end

* REFERENCE PHASE
* The first reference edge reaches the PFD the lead before that fb edge, after hold has fallen.
let first = tfeedback - lead
let delay = first - tdriver
if delay < trelease + 1e-9
  echo "the first fb edge comes too soon after the release"
  quit 1
end
echo "tdriver = $&tdriver"
echo "release = $&trelease"
echo "first_edge = $&first"
echo "reference_delay = $&delay"
alterparam tref = $&delay
reset

* APPROACH
* Steps of up to 100 ps bring the loop near its lock point at a fifth of the cost. They leave it some
* picoseconds off, so the bench hands the state at the end to a run held to 20 ps steps. Every node is
* kept over the last 16 ns for that state, or over the whole run where kept reaches back past its start.
let approach_end = delay + approach
let keep = approach_end - kept
if keep < 0
  let keep = 0
end
tran 100p $&approach_end $&keep 100p
wrdata approach.dat all
let reached = time[length(time) - 1]
* ngspice may end a few picoseconds short of a stop time that lies off its breakpoints, as at ss on the
* second ring, 3.0045e-6 for 3.0045023e-6. Half a step short is still the whole run.
if reached < approach_end - 50e-12
  echo "the approach stopped at $&reached"
  quit 1
end
echo "approach_length = $&reached"
destroy

* START
* The first cycles after the release again with 20 ps steps, for the PFD error at the first edges
save v(ref) v(fb)
let start_end = trelease + 26e-9
tran 20p $&start_end 0 20p
wrdata start.dat v(ref) v(fb)
quit 0
.endc
