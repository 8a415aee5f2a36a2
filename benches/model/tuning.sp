* SUPPLIES
* The ring has a supply of its own, so that its power can be read.
vdd vdd 0 {vdd}
vring vdd_ring 0 {vdd}
vload vload 0 {vdd}

* CONTROLS
* vctrl stays at one value and the band is set before each run.
vctrl vctrl 0 @VCTRL@
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0
ven enable 0 pwl(0 0 1n 0 1.05n {vdd})
renable enable en 1k
cenable en 0 10f

* BIAS AND RING
xbias nbias_ring nbias_pump nbias_preset vpreset_ref 0 0 vdd 0 bias
xring vctrl band0 band1 band2 en spine coupled nbias_ring vdd_ring 0 ring
xshare spine coupled tap vdd vload 0 ring_share

.save v(tap) v(vdd) i(vring)
.option method=trap
.control
set num_threads=1
set wr_singlescale

* RESULTS
* Results live in the const plot, which every analysis can see.
setplot const
let supply = 0
let half = 0
let level = 0
let reached = 0
let first = -1
let last = -1
let frequency = 0
let period = 0
let step = @STEP@
let stop = @STOP@
let from = 0
op
let supply = v(vdd)
let half = supply / 2
destroy

* BANDS
* Each band starts from the operating point with the ring disabled. With a scan, the run stops after
* the first band below the target, as the search of the logic does.
* The bands come fastest first. Each band after the first takes its step and length from the band
* before it, a sixtieth of that band's period, which is what the first band has at 800 MHz, and sixteen
* of its periods, at least the first band's length. A slower band has less current to settle its
* starving lines, so its run grows with its period.
foreach band @BANDS@
  foreach bit 0 1 2
    let level = supply * (floor($band / 2 ^ $bit) % 2)
    alter vband$bit dc = $&level
  end
  tran $&step $&stop 0 $&step
  let reached = time[length(time) - 1]
  if reached < 0.999 * stop
    echo "tuning run stopped at $&reached in band $band"
    quit 1
  end
  wrdata @NAME@_$band v(tap) i(vring)
  let first = -1
  let last = -1
  let from = stop / 2
  meas tran first when v(tap)=$&half rise=1 from=$&from
  meas tran last when v(tap)=$&half rise=4 from=$&from
  if first > 0
    if last > first
      let period = (last - first) / 3
      let frequency = 1 / period
      let step = period / 60
      let stop = 16 * period
      if stop < @STOP@
        let stop = @STOP@
      end
    end
  end
  if @SCAN@ = 1
    if first <= 0
      echo "no oscillation in band $band"
      quit 1
    end
    if last <= first
      echo "no oscillation in band $band"
      quit 1
    end
    if frequency < @TARGET@
      destroy
      break
    end
  end
  destroy
end
quit 0
.endc
.end
