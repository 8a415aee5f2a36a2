* SUPPLIES
vdd vdd 0 {vdd}
vload vload 0 {vdd}

* AC SOURCE
* The noise analysis needs an input with an AC value; it is not used.
vtest test 0 dc 0 ac 1
rtest test 0 1k

* CONTROLS
vctrl vctrl 0 @VCTRL@
vband0 band0 0 @BAND0@
vband1 band1 0 @BAND1@
vband2 band2 0 @BAND2@

* BIAS LINE
* A quiet source at the bias cell's operating point, since the line's own noise is common to the four
* rings and is carried apart.
vnbias nbias_ring 0 @NBIAS@

* STARVING LINES
* Quiet sources at the lines' operating points in the ring at the lock point (line_noise.sp), so that the
* stage noise holds the stages' own devices alone. The lines move every stage together, and their noise
* is carried apart as one term.
.include @WORK@/held_lines.spice

* RINGS WITH ONE NODE HELD
* One copy of the ring for each edge of the node (see the bench script), the node held in turn at the
* levels it passes through in the cycle. The current in the holding source is read through a noiseless
* transresistance of 1 Ohm.
.include @WORK@/ring_probe.spice
.include @WORK@/held_@NODE@.spice

.control
set num_threads=1

* RESULTS
setplot const
let supply = 0
let held = 0
let count = 0
let point_frequency = 0
let point_density = 0

* NOISE
* The default sparse solver, since KLU breaks .noise.
op
let supply = v(vdd)
destroy
foreach fraction 0.02 0.2 0.5 0.8 0.98
  let held = $fraction * supply
  foreach key @HELD@
    alter vheld_$key dc = $&held
  end
  foreach key @HELD@
    let count = 0
    noise v(current_$key) vtest dec 1 1e4 1e8
    setplot previous
    let noise_density = onoise_spectrum
    let noise_frequency = frequency
    let count = length(noise_frequency)
    if count < 5
      echo "stage noise analysis failed at $key"
      quit 1
    end
    let index = 0
    while index < count
      let point_frequency = noise_frequency[index]
      let point_density = noise_density[index]
      echo "stage_noise $key $fraction $&point_frequency $&point_density"
      let index = index + 1
    end
    destroy all
  end
end
quit 0
.endc
.end
