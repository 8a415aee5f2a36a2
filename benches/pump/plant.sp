* FILTER
* Its switches held open, as the model's block measurements take it.
xfilter filter_ctrl vss filter_preset vdd vss loop_filter
vfilter_ctrl filter_ctrl 0 dc 0.85 ac 1
vfilter_preset filter_preset 0 0.85

.save v(lane) v(vdd) i(vfilter_ctrl)
.option method=trap klu

.control
set num_threads=1
set wr_singlescale

* RESULTS
* Results live in the const plot, which every analysis can see.
setplot const
let supply = 0
let level = 0
let control = 0
let reached = 0
let admittance_high = 0
let admittance_low = 0
let resistance = 0
let c1 = 0
let c2 = 0
let omega = 0
let step = 0
op
let supply = v(vdd)
destroy

* FILTER VALUES
* At 100 MHz C1 is nearly a short and at 10 kHz R nearly vanishes beside C1, so R, C2 and C1 follow from
* the two admittances. The small terms each leaves are put back in two rounds.
ac lin 1 100meg 100meg
let admittance_high = -i(vfilter_ctrl)
destroy
ac lin 1 10k 10k
let admittance_low = -i(vfilter_ctrl)
destroy
let resistance = 1 / real(admittance_high)
let c2 = imag(admittance_high) / (2 * pi * 100e6)
let c1 = imag(admittance_low) / (2 * pi * 10e3) - c2
foreach round 1 2
  let omega = 2 * pi * 100e6
  let step = omega * resistance * c1
  let resistance = (1 / real(admittance_high)) / (1 + 1 / (step * step))
  let c2 = (imag(admittance_high) - omega * c1 / (1 + step * step)) / omega
  let omega = 2 * pi * 10e3
  let step = omega * resistance * c1
  let c1 = (imag(admittance_low) / omega - c2) * (1 + step * step)
end
if resistance <= 0
  echo "no filter resistance"
  quit 1
end
if c1 <= 0
  echo "no filter capacitance"
  quit 1
end
if c2 <= 0
  echo "no filter capacitance"
  quit 1
end
echo "filter $&resistance $&c1 $&c2"

* EVERY BAND AT THE THREE PRESET LEVELS
* The logic counts at vpreset, 0.473 vdd, in its band search and at 0.363 or 0.583 vdd as well in its
* gain calibration. Each point starts from rest and runs 35 ns in steps of 20 ps, as the model's tuning
* points do, and its settled frequency is read from the waveform afterwards.
foreach share 0.363 0.473 0.583
  let control = supply * $share
  alter vtune dc = $&control
  foreach band 0 1 2 3 4 5 6 7
    foreach bit 0 1 2
      let level = supply * (floor($band / 2 ^ $bit) % 2)
      alter vband$bit dc = $&level
    end
    tran 20p 35n 0 20p
    let reached = time[length(time) - 1]
    if reached < 34.9e-9
      echo "plant run stopped at $&reached s in band $band at $share vdd"
      quit 1
    end
    wrdata plant_{$share}_$band v(lane)
    destroy
  end
end
quit 0
.endc
