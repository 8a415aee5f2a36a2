* SUPPLIES
* The IP and the drivers of the reference and hold have their own supplies.
vdd vdd 0 {vdd}
vdriver vdriver 0 {vdd}

* PUMP CODE
* N = 8, and the code of the logic's gain calibration in the chosen band, from the bench script
vicp0 icp0 0 {vdd * (icp - 2 * floor(icp / 2))}
vicp1 icp1 0 {vdd * (floor(icp / 2) - 2 * floor(icp / 4))}
vicp2 icp2 0 {vdd * (floor(icp / 4) - 2 * floor(icp / 8))}
vicp3 icp3 0 {vdd * (floor(icp / 8) - 2 * floor(icp / 16))}
vicp4 icp4 0 {vdd * (floor(icp / 16) - 2 * floor(icp / 32))}
vicp5 icp5 0 {vdd * floor(icp / 32)}

* HOLD
* hold starts high, so the operating point is the preset state: vctrl and C1 on vpreset through the
* preset switches, and the pump parked. It falls through two kit inverters, as from the logic's register,
* before the first edge of either clock reaches the PFD.
vrelease release 0 pwl(0 {vdd} {trelease} {vdd} {trelease + 50p} 0)
xhold1 release 0 0 vdriver vdriver releaseb sky130_fd_sc_hd__inv_1
xhold2 releaseb 0 0 vdriver vdriver hold sky130_fd_sc_hd__inv_2

* REFERENCE
vsource source 0 pulse(0 {vdd} {tref} 40p 40p 4.96n 10n)
xdrive1 source 0 0 vdriver vdriver sourceb sky130_fd_sc_hd__inv_2
xdrive2 sourceb 0 0 vdriver vdriver ref sky130_fd_sc_hd__inv_4

* LOOP CORE ON TRANSISTORS
xcore ref fb icp0 icp1 icp2 icp3 icp4 icp5 hold 0 vctrl up dn reference_delayed feedback_delayed nbias vdd vdd 0 pll_core

* BEHAVIOURAL OSCILLATOR AND DIVIDER
* The frequency node is driven by the tuning table of the chosen band, written above this deck. fb
* starts low, just past a falling edge, so its first rising edge comes within half its period.
xfeedback vctrl frequency fb vdd 0 behavioural_feedback n=8 delay={divider_delay} start=0.55

.option method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* RESULTS
setplot const
let half = 0
let tdriver = 0
let tfeedback = 0
let first = 0
let delay = 0
let vlock = 0

* DRIVER DELAY
* A short run with a reference edge at 0.5 ns
tran 10p 2n 0 10p
let half = v(vdd)[0] / 2
meas tran tdriver trig v(source) val=$&half rise=1 targ v(ref) val=$&half rise=1
destroy
if tdriver <= 0
  echo "no reference driver delay"
  quit 1
end

* FIRST FEEDBACK EDGE
* With no reference edge the PFD and pump stay idle, so the settling run repeats this run up to its
* first reference edge.
alterparam tref = 1
reset
tran 10p 12n 0 10p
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
alterparam tref = $&delay
reset

* SETTLING RUN
* Steps are held to 20 ps, as in the transistor runs. With steps of up to 200 ps each pump pulse left a
* different charge from cycle to cycle, so at ss the PFD error jumped by up to 20 ps between cycles, and
* at tt it sat 15 ps off. With 100 ps it sat 7 ps off at ss. Runs with 20 ps and 10 ps agreed within 0.1 ps.
* The run stops every 25 reference cycles from settle on, mid-cycle. Over whole cycles the time up is high
* less the time dn is high is the PFD error plus the PFD's own skew, so the run ends once its mean over the
* last 100 cycles has moved less than the drift limit from the 100 before, or at the longest length.
save v(ref) v(fb) v(vctrl) v(up) v(dn)
let period = 10e-9
let check = delay + settle + period / 2
let last_check = delay + longest + period / 2
let settled = 0
let drift = 0
stop when time > $&check
tran 20p $&last_check 0 20p
while settled = 0
  let late = check - 100 * period
  let early = late - 100 * period
  let up_late = 0
  let dn_late = 0
  let up_early = 0
  let dn_early = 0
  meas tran up_late integ v(up) from=$&late to=$&check
  meas tran dn_late integ v(dn) from=$&late to=$&check
  meas tran up_early integ v(up) from=$&early to=$&late
  meas tran dn_early integ v(dn) from=$&early to=$&late
  let drift = (up_late - dn_late - up_early + dn_early) / (200 * half)
  if abs(drift) < drift_limit
    let settled = 1
  else
    if check + 25 * period > last_check
      let settled = 2
    else
      let check = check + 25 * period
      delete all
      stop when time > $&check
      resume
    end
  end
end
let simulated = time[length(time) - 1]
echo "settle_length = $&simulated"
echo "pulse_drift = $&drift"
let tail = simulated - 100e-9
meas tran vlock avg v(vctrl) from=$&tail to=$&simulated
if vlock <= 0
  echo "no control voltage at the end of the settling run"
  quit 1
end
echo "vlock_v = $&vlock"
wrdata settle.dat v(ref) v(fb) v(vctrl)
quit 0
.endc
