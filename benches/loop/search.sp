* SUPPLIES
vdd vdd 0 {vdd}
vload vload 0 {vdd}

* STATIC CODES
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0
vctrl vctrl 0 0.85
ven enable 0 pwl(0 0 1n 0 1.05n {vdd})
renable enable en 1k
cenable en 0 10f

* ARRAY WITH ITS LOADS
xbias nbias_ring nbias_pump vpreset_ref vdd 0 bias
xarray vctrl band0 band1 band2 en en en en nbias_ring tap0 tap1 tap2 tap3 fbclk vdd 0 array
xdivider fbclk vdd vdd fb vdd 0 divider
xload0 tap0 vload 0 tap_load
xload1 tap1 vload 0 tap_load
xload2 tap2 vload 0 tap_load
xload3 tap3 vload 0 tap_load

.option method=trap
.control
set num_threads=1

* RESULTS
* Results live in the const plot, which every analysis can see. A measure that fails leaves no vector
* in its own plot, so the test on it reads the sentinel set here.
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
let tstart = 0
let tend = 0
let frequency = 0
let distance = 0
let voltage = 0.85
let previousvoltage = 0.85
let previousfrequency = 0
let slope = 250
let step = 0
let found = 0

op
let supply = v(vdd)
let half = supply / 2
destroy

* BAND SCAN AT THE PRESET VOLTAGE
* Band 0 is the fastest, so the scan stops at the first band below the target, and the band nearer
* the target at 0.85 V is kept, as the band search of the logic does.
while band < 8
  let level0 = supply * (band % 2)
  let level1 = supply * (floor(band / 2) % 2)
  let level2 = supply * (floor(band / 4) % 2)
  alter vband0 dc = $&level0
  alter vband1 dc = $&level1
  alter vband2 dc = $&level2
  alter vctrl dc = 0.85
  let tstart = 0
  let tend = 0
  tran 20p 26n 0 20p
  meas tran tstart when v(tap0)=$&half rise=1 from=10n
  meas tran tend when v(tap0)=$&half rise=6 from=10n
  let frequency = 0
  if tend > tstart
    let frequency = 5e-6 / (tend - tstart)
  end
  destroy
  echo "scan band $&band vctrl 0.85 frequency_mhz $&frequency"
  let distance = abs(frequency - target)
  if frequency > 0
    if distance < bestdistance
      let bestdistance = distance
      let best = band
    end
  end
  if frequency < target
    break
  end
  let band = band + 1
end
if best < 0
  echo "search failed: no band oscillates"
  quit 1
end

* SECANT SEARCH OF VCTRL IN THAT BAND
let level0 = supply * (best % 2)
let level1 = supply * (floor(best / 2) % 2)
let level2 = supply * (floor(best / 4) % 2)
alter vband0 dc = $&level0
alter vband1 dc = $&level1
alter vband2 dc = $&level2
while step < 7
  alter vctrl dc = $&voltage
  let tstart = 0
  let tend = 0
  tran 20p 46n 0 20p
  meas tran tstart when v(tap0)=$&half rise=1 from=12n
  meas tran tend when v(tap0)=$&half rise=21 from=12n
  let frequency = 0
  if tend > tstart
    let frequency = 2e-5 / (tend - tstart)
  end
  destroy
  if frequency <= 0
    echo "search failed: no oscillation at vctrl $&voltage"
    quit 1
  end
  echo "search step $&step vctrl $&voltage frequency_mhz $&frequency"
  if abs(frequency - target) < 0.2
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
  echo "search failed: 800 MHz not reached"
  quit 1
end
echo "band = $&best"
echo "vlock = $&voltage"
quit 0
.endc
