* SUPPLIES
vdd vdd 0 {vdd}
vload vload 0 {vdd}

* BIAS
xbias nbias_ring nbias_pump vpreset_ref 0 vdd 0 bias

* CONTROLS
* Ring 3 has its own control voltage, set in the control section for each detune.
vctrl vctrl 0 @VCTRL@
vdetuned vctrl_detuned 0 @VCTRL@
vband0 band0 0 @BAND0@
vband1 band1 0 @BAND1@
vband2 band2 0 @BAND2@

* ENABLE
ven enable 0 pwl(0 0 1n 0 1.05n {vdd})
renable enable en 1k
cenable en 0 10f

* RINGS
* The array is wired here so that ring 3 can have its own control voltage.
xring0 vctrl band0 band1 band2 en spine0 coupled0 nbias_ring vdd 0 ring
xring1 vctrl band0 band1 band2 en spine1 coupled1 nbias_ring vdd 0 ring
xring2 vctrl band0 band1 band2 en spine2 coupled2 nbias_ring vdd 0 ring
xring3 vctrl_detuned band0 band1 band2 en spine3 coupled3 nbias_ring vdd 0 ring

* SPINE
xspine spine0 spine1 spine2 spine3 middle 0 spine

* BUFFERS
xtap0 coupled0 tap0 vdd 0 tap_buffer
xtap1 coupled1 tap1 vdd 0 tap_buffer
xtap2 coupled2 tap2 vdd 0 tap_buffer
xtap3 coupled3 tap3 vdd 0 tap_buffer
xfeedback middle fbclk vdd 0 tap_buffer

* WIRES
ccoupled0 coupled0 0 3f $ wire, ring to tap buffer
ccoupled1 coupled1 0 3f $ wire, ring to tap buffer
ccoupled2 coupled2 0 3f $ wire, ring to tap buffer
ccoupled3 coupled3 0 3f $ wire, ring to tap buffer
cvctrl vctrl 0 60f $ wire, control line along the spine
cnbias nbias_ring 0 60f $ wire, bias line along the spine

* LOADS
xload0 tap0 vload 0 tap_load
xload1 tap1 vload 0 tap_load
xload2 tap2 vload 0 tap_load
xload3 tap3 vload 0 tap_load

* FEEDBACK LOAD
* An inverter stands in for the divider's clock input.
xdivider_input fbclk 0 0 vload vload divider_input sky130_fd_sc_hd__inv_2
cfeedback fbclk 0 20f $ wire, feedback buffer to divider

.save v(tap0) v(tap1) v(tap2) v(tap3)
.option method=trap
.control
set num_threads=1
set wr_singlescale
let stop = @STOP@
foreach detune @DETUNES@
  let control = @VCTRL@ + $detune / 100 * @FREQUENCY@ / @GAIN@
  alter vdetuned dc = $&control
  tran 20p @STOP@ 0 20p
  let reached = time[length(time) - 1]
  if reached < 0.999 * stop
    echo "coupling run stopped at $&reached"
    quit 1
  end
  wrdata coupling$detune v(tap0) v(tap1) v(tap2) v(tap3)
  destroy
end
quit 0
.endc
.end
