* SUPPLIES
vdd vdd 0 {vdd}
vhigh high 0 {vdd}

* PUMP CODE
* Shared by the three pumps and set in the control section.
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 {vdd}
vcode4 code4 0 0
vcode5 code5 0 {vdd}

* PUMPS
* As in the pump match bench, one pump has up forced on and one dn, each with its own buffer holding the
* off branch at vctrl. The third has both branches on, as during the reset pulse in lock, and its output
* current is read through a zero source and a noiseless transresistance of 1 Ohm for .noise.
xbias_pump nbias_ring_pump nbias_pump nbias_preset_pump vpreset_ref_pump 0 0 vdd 0 bias
cnbias_ring_pump nbias_ring_pump 0 150f
xpump_up high 0 0 high code0 code1 code2 code3 code4 code5 0 up_ctrl up_buf nbias_pump vdd 0 charge_pump
xbuffer_up up_ctrl up_buf nbias_pump vdd 0 pump_buffer
vup_ctrl up_ctrl 0 0.85
xpump_dn 0 high high 0 code0 code1 code2 code3 code4 code5 0 dn_ctrl dn_buf nbias_pump vdd 0 charge_pump
xbuffer_dn dn_ctrl dn_buf nbias_pump vdd 0 pump_buffer
vdn_ctrl dn_ctrl 0 0.85
xpump_both high 0 high 0 code0 code1 code2 code3 code4 code5 0 both_out both_buf nbias_pump vdd 0 charge_pump
xbuffer_both both_ctrl both_buf nbias_pump vdd 0 pump_buffer
vboth_sense both_out both_ctrl 0
vboth_ctrl both_ctrl 0 0.85
hboth_current both_current 0 vboth_sense 1
cup_buf up_buf 0 6f
cdn_buf dn_buf 0 6f
cboth_buf both_buf 0 6f

* FILTER
xfilter test_ctrl 0 test_preset vdd 0 loop_filter
vtest_ctrl test_ctrl 0 dc 0.85 ac 1
vtest_preset test_preset 0 0.85

.control
set num_threads=1

* RESULTS
* Results live in the const plot, which every analysis can see.
setplot const
let supply = 0
let up = 0
let dn = 0
let level = 0
let admittance_high = 0
let admittance_low = 0
let resistance = 0
let c1 = 0
let c2 = 0
let omega = 0
let step = 0
let count = 0
let point_frequency = 0
let point_density = 0

* SUPPLY VALUE
op
let supply = v(vdd)
destroy

* PUMP CURRENTS AT 0.85 V
foreach code 5 8 20 24 32 40 56
  foreach bit 0 1 2 3 4 5
    let level = supply * (floor($code / 2 ^ $bit) % 2)
    alter vcode$bit dc = $&level
  end
  let up = 0
  let dn = 0
  op
  let up = 1e6 * i(vup_ctrl)
  let dn = -1e6 * i(vdn_ctrl)
  destroy
  if up <= 0
    echo "pump code $code gave no up current"
    quit 1
  end
  if dn <= 0
    echo "pump code $code gave no down current"
    quit 1
  end
  echo "pump_ua $code $&up $&dn"
end

* FILTER VALUES
* At 100 MHz C1 is nearly a short and at 10 kHz R nearly vanishes beside C1, so R, C2 and C1 follow from
* the two admittances. The small terms each leaves are put back in two rounds.
ac lin 1 100meg 100meg
let admittance_high = -i(vtest_ctrl)
destroy
ac lin 1 10k 10k
let admittance_low = -i(vtest_ctrl)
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

* PUMP NOISE
* The default sparse solver, since KLU breaks .noise. The pumps are back at code 40, as the loop runs.
foreach bit 0 1 2 3 4 5
  let level = supply * (floor(40 / 2 ^ $bit) % 2)
  alter vcode$bit dc = $&level
end
noise v(both_current) vtest_ctrl dec 5 1e4 1e8
setplot previous
let noise_density = onoise_spectrum
let noise_frequency = frequency
let count = length(noise_frequency)
if count < 21
  echo "pump noise analysis failed"
  quit 1
end
let index = 0
while index < count
  let point_frequency = noise_frequency[index]
  let point_density = noise_density[index]
  echo "pump_noise $&point_frequency $&point_density"
  let index = index + 1
end
quit 0
.endc
.end
