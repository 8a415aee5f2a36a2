* SUPPLIES
vdd vdd 0 {vdd}

* PRESET LEVEL SELECT
* Both low for the preset level and the noise run, each raised to vdd in turn for the upper and lower
* levels of the gain count.
vselect preset_high 0 0
vselect_low preset_low 0 0

* AC SOURCE
* The noise analysis needs an input with an AC value; it is not used.
vtest test 0 dc 0 ac 1
rtest test 0 1k

* PRESET AND RING BIAS LINE
* The bias cell feeds the preset buffer and the four rings' bias line, with the array's wire on it.
* The rings are disabled and rest at vpreset, which the preset switches of the filter put on vctrl.
xbias nbias_ring nbias_pump nbias_preset vpreset_ref preset_high preset_low vdd 0 bias
xpreset vpreset_ref vpreset nbias_preset vdd 0 pump_buffer
xfilter_preset vctrl vdd vpreset vdd 0 loop_filter
xring0 vctrl 0 0 0 0 spine0 out0 nbias_ring vdd 0 ring
xring1 vctrl 0 0 0 0 spine1 out1 nbias_ring vdd 0 ring
xring2 vctrl 0 0 0 0 spine2 out2 nbias_ring vdd 0 ring
xring3 vctrl 0 0 0 0 spine3 out3 nbias_ring vdd 0 ring
xspine spine0 spine1 spine2 spine3 middle 0 spine
cnbias nbias_ring 0 60f $ wire, bias line along the spine
cvctrl vctrl 0 60f $ wire, control line along the spine
cvpreset vpreset 0 10f $ wire from the preset buffer
cout0 out0 0 5f $ wire, ring to tap buffer
cout1 out1 0 5f $ wire, ring to tap buffer
cout2 out2 0 5f $ wire, ring to tap buffer
cout3 out3 0 5f $ wire, ring to tap buffer

.control
set num_threads=1

* RESULTS
setplot const
let preset_level = -1
let line_level = -1
let preset_high_level = -1
let preset_low_level = -1
let supply = -1
let count = 0
let point_frequency = 0
let point_density = 0

* OPERATING POINT
op
let preset_level = v(vpreset)
let line_level = v(nbias_ring)
let supply = v(vdd)
destroy
if preset_level <= 0
  echo "no preset operating point"
  quit 1
end
if line_level <= 0
  echo "no bias line operating point"
  quit 1
end
echo "vpreset_v = $&preset_level"
echo "nbias_ring_v = $&line_level"

* UPPER PRESET LEVEL
alter vselect dc = $&supply
op
let preset_high_level = v(vpreset)
destroy
alter vselect dc = 0
if preset_high_level <= preset_level
  echo "no upper preset operating point"
  quit 1
end
echo "vpreset_high_v = $&preset_high_level"

* LOWER PRESET LEVEL
alter vselect_low dc = $&supply
op
let preset_low_level = v(vpreset)
destroy
alter vselect_low dc = 0
if preset_low_level >= preset_level
  echo "no lower preset operating point"
  quit 1
end
if preset_low_level <= 0
  echo "no lower preset operating point"
  quit 1
end
echo "vpreset_low_v = $&preset_low_level"

* BIAS LINE NOISE
* The default sparse solver, since KLU breaks .noise.
noise v(nbias_ring) vtest dec 5 1e4 1e8
setplot previous
let noise_density = onoise_spectrum
let noise_frequency = frequency
let count = length(noise_frequency)
if count < 21
  echo "bias noise analysis failed"
  quit 1
end
let index = 0
while index < count
  let point_frequency = noise_frequency[index]
  let point_density = noise_density[index]
  echo "bias_noise $&point_frequency $&point_density"
  let index = index + 1
end
quit 0
.endc
.end
