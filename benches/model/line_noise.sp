* SUPPLIES
vdd vdd 0 {vdd}

* AC SOURCE
* The noise analysis needs an input with an AC value; it is not used.
vtest test 0 dc 0 ac 1
rtest test 0 1k

* CONTROLS
* vctrl is a quiet source, since its noise is the pump's and the filter's and is carried apart.
vctrl vctrl 0 @VCTRL@
vband0 band0 0 @BAND0@
vband1 band1 0 @BAND1@
vband2 band2 0 @BAND2@

* BIAS LINE
* A quiet source at the bias cell's operating point, as in the held-node decks.
vnbias nbias_ring 0 @NBIAS@

* RING
* The ring at the lock point, its starving lines brought out as line1, line2 and so on in the order of
* the bench's list. It is disabled, so its stages rest at the rails and load the lines with their gates,
* and the lines' noise is that of the ring's own control path: the V-to-I, its reference, the copies
* and the line diodes.
.include @WORK@/ring_probe.spice
xring vctrl band0 band1 band2 0 spine coupled nbias_ring vdd 0 @PORTS@ ring_probe
cspine spine 0 90f
ccoupled coupled 0 10f

.control
set num_threads=1

* RESULTS
setplot const
let level = 0
let supply = 0
let count = 0
let point_frequency = 0
let point_density = 0

* OPERATING POINT
* The held-node decks hold each line at this level.
op
let supply = v(vdd)
foreach line @LINES@
  let level = v(line$line)
  if level <= 0
    echo "no operating point of line $line"
    quit 1
  end
  if level >= supply
    echo "no operating point of line $line"
    quit 1
  end
  echo "line_v $line $&level"
end
destroy

* NOISE
* Each line alone, then the difference of each pair, from which the bench takes their correlation.
* The default sparse solver, since KLU breaks .noise.
foreach first @LINES@
  foreach second @LINES@
    if $first <= $second
      let count = 0
      if $first = $second
        noise v(line$first) vtest dec 5 1e4 1e8
      else
        noise v(line$first, line$second) vtest dec 5 1e4 1e8
      end
      setplot previous
      let noise_density = onoise_spectrum
      let noise_frequency = frequency
      let count = length(noise_frequency)
      if count < 21
        echo "line noise analysis failed at lines $first and $second"
        quit 1
      end
      let index = 0
      while index < count
        let point_frequency = noise_frequency[index]
        let point_density = noise_density[index]
        echo "line_noise $first $second $&point_frequency $&point_density"
        let index = index + 1
      end
      destroy all
    end
  end
end
quit 0
.endc
.end
