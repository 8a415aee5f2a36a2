nepsync pump in lock at 800 MHz

* SUPPLIES
vsupply vdd 0 {vdd}
vground vss 0 0
vload vload 0 {vdd}
vhigh high 0 {vdd}

.subckt bench_inverter in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bench_inverter

* CLOCKS
* ref and fb come from one pulse shape through equal inverter pairs, so fb is aligned as in lock.
vref_source ref_source 0 pulse(0 {vdd} 40n 50p 50p 4.95n 10n)
vfb_source fb_source 0 pulse(0 {vdd} 40n 50p 50p 4.95n 10n)
rref ref_source ref_in 200
rfb fb_source fb_in 200
xref1 ref_in ref_mid vdd vss bench_inverter
xref2 ref_mid ref vdd vss bench_inverter
xfb1 fb_in fb_mid vdd vss bench_inverter
xfb2 fb_mid fb vdd vss bench_inverter

* HOLD
vhold_source hold_source 0 pwl(0 {vdd} 60n {vdd} 60.1n 0)
rhold hold_source hold 1k
chold hold vss 10f

* PRESET REFERENCE
* The reference is the lock voltage found by the ring search below, through a high source impedance like the bias divider's.
vlock_source lock_source 0 0.85
rlock lock_source vpreset_ref 100k

* LOOP CORE
xbias nbias_ring nbias_pump bias_preset vdd vss bias
xpreset vpreset_ref vpreset nbias_pump vdd vss pump_buffer
xpfd ref fb up upb dn dnb vdd vss pfd
xpump up upb dn dnb vss vss vss high vss high hold vctrl vbuf nbias_pump vdd vss charge_pump
xbuffer vctrl vbuf nbias_pump vdd vss pump_buffer
xfilter vctrl hold vpreset vdd vss loop_filter

* RING FOR THE GAIN
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0
vtune tune 0 0.85
venable enable_source 0 pulse(0 {vdd} 1n 50p 50p 1 2)
renable enable_source enable 1k
xring tune band0 band1 band2 enable spine_share tap nbias_ring vdd vss ring
xtap tap lane vdd vss tap_buffer
xlane lane vss vss vload vload lane_out sky130_fd_sc_hd__clkbuf_16
clane lane_out vss 20f
cinputs lane vss 51.8f $ seven more clkbuf_16 inputs
cwire lane vss 80f $ lane wire
cspine spine_share vss 68f $ quarter of the spine

* ESTIMATED WIRE LOADS
cref ref vss 5f
cfb fb vss 8f
cup up vss 4f
cupb upb vss 4f
cdn dn vss 4f
cdnb dnb vss 4f
cvbuf vbuf vss 6f
cvpreset vpreset vss 10f
cvctrl vctrl vss 200f $ four rings' control gates and their wire
cnbias_ring nbias_ring vss 150f
cenable enable vss 10f

.option method=trap
.control
set num_threads=1

* RESULTS
* Every result lives in the const plot, which each analysis can see; a measure that fails leaves no
* vector in its own plot, so the test on it fails rather than reading an older value.
setplot const
let supply = 0
let half = 0
let target = 800
let best = -1
let bestdistance = 1e12
let band = 0
let level0 = 0
let level1 = 0
let level2 = 0
let frequency = 0
let distance = 0
let voltage = 0.85
let previousvoltage = 0.85
let previousfrequency = 0
let slope = 250
let step = 0
let found = 0
let lock_voltage = 0
let frequencies = vector(2)
let side = 0
let tuned = 0
let kv = 0
let kv_hz = 0
let ripple_pp_mv = 0
let vctrl_mean = 0
let lock_end = 0

op
let supply = v(vdd)
let half = supply / 2

* BAND SCAN AT 0.85 V
* Band 0 is the fastest, so the scan stops at the first band below the target.
while band < 8
  let level0 = supply * (band % 2)
  let level1 = supply * (floor(band / 2) % 2)
  let level2 = supply * (floor(band / 4) % 2)
  alter vband0 dc = $&level0
  alter vband1 dc = $&level1
  alter vband2 dc = $&level2
  alter vtune dc = 0.85
  tran 20p 26n 0 20p
  let frequency = 0
  meas tran scanstart when v(tap)=$&half rise=1 from=10n
  meas tran scanend when v(tap)=$&half rise=11 from=10n
  if scanend > scanstart
    let frequency = 1e-5 / (scanend - scanstart)
  end
  let distance = abs(frequency - target)
  if frequency > 0
    if distance < bestdistance
      let bestdistance = distance
      let best = band
    end
  end
  destroy
  if frequency < target
    break
  end
  let band = band + 1
end
if best < 0
  echo pump bench: no band oscillates
  quit 1
end

* LOCK VOLTAGE IN THAT BAND
let level0 = supply * (best % 2)
let level1 = supply * (floor(best / 2) % 2)
let level2 = supply * (floor(best / 4) % 2)
alter vband0 dc = $&level0
alter vband1 dc = $&level1
alter vband2 dc = $&level2
while step < 7
  alter vtune dc = $&voltage
  tran 20p 36n 0 20p
  let frequency = 0
  meas tran searchstart when v(tap)=$&half rise=1 from=12n
  meas tran searchend when v(tap)=$&half rise=16 from=12n
  if searchend > searchstart
    let frequency = 1.5e-5 / (searchend - searchstart)
  end
  destroy
  if frequency <= 0
    echo pump bench: the ring stopped at vctrl $&voltage
    quit 1
  end
  if abs(frequency - target) < 0.5
    let found = 1
    break
  end
  if step = 0
    let slope = 250
  else
    let slope = (frequency - previousfrequency) / (voltage - previousvoltage)
  end
  let previousvoltage = voltage
  let previousfrequency = frequency
  let voltage = voltage + (target - frequency) / slope
  if voltage < 0.3
    let voltage = 0.3
  end
  if voltage > 1.45
    let voltage = 1.45
  end
  let step = step + 1
end
if found = 0
  echo pump bench: 800 MHz not reached
  quit 1
end
let lock_voltage = voltage

* RING GAIN
while side < 2
  let tuned = lock_voltage - 0.05 + 0.1 * side
  alter vtune dc = $&tuned
  tran 20p 36n 0 20p
  let frequency = 0
  meas tran gainstart when v(tap)=$&half rise=1 from=12n
  meas tran gainend when v(tap)=$&half rise=16 from=12n
  if gainend > gainstart
    let frequency = 1.5e-5 / (gainend - gainstart)
  end
  destroy
  if frequency <= 0
    echo pump bench: the ring stopped at vctrl $&tuned
    quit 1
  end
  let frequencies[side] = frequency
  let side = side + 1
end
let kv = (frequencies[1] - frequencies[0]) / 0.1

* LOCK
* The gain ring is stopped, vctrl is preset to the lock voltage and released at 60 ns,
* and only the last 13 reference cycles are kept. The step is 17 ps because a step of 20 ps
* collapsed at a reference edge at ss, a breakpoint clash in ngspice rather than a circuit fault.
alter @venable[pulse] = [ 0 0 1n 50p 50p 1 2 ]
alter vlock_source dc = $&lock_voltage
tran 17p 320n 190n 17p
let lock_end = time[length(time) - 1]
if lock_end < 319e-9
  echo pump bench: the lock run failed
  quit 1
end
let ripple_pp_mv = 1000 * (vecmax(v(vctrl)) - vecmin(v(vctrl)))
let vctrl_mean = mean(v(vctrl))
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata vctrl.txt v(vctrl)
let kv_hz = 1e6 * kv
echo "$&kv_hz" > kv_hz_per_v.txt

* FIGURES
echo "band = $&best"
echo "vlock_v = $&lock_voltage"
echo "kv_mhz_per_v = $&kv"
echo "ripple_pp_mv = $&ripple_pp_mv"
echo "vctrl_v = $&vctrl_mean"
quit 0
.endc
.end
