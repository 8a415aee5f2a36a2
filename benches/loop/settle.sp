.option method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* SETTLING RUN
* Steps are held to 20 ps, as in the transistor runs. With steps of up to 200 ps each pump pulse left a
* different charge from cycle to cycle, so at ss the PFD error jumped by up to 20 ps between cycles, and
* at tt it sat 15 ps off. With 100 ps it sat 7 ps off at ss. Runs with 20 ps and 10 ps agreed within 0.1 ps.
* The run goes on from the approach's state and stops every 25 reference cycles from settle on,
* mid-cycle. Over whole cycles the time up is high less the time dn is high is the PFD error plus the
* PFD's own skew, so the run ends once its mean over the last 100 cycles has moved less than the drift
* limit from the 100 before, or at the longest length.
setplot const
let vlock = 0
save v(ref) v(fb) v(vctrl) v(up) v(dn)
let period = 10e-9
let check = tref + settle + period / 2
let last_check = tref + longest + period / 2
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
