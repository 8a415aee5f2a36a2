nepsync preset from power-up

* DESIGNED PRESET
* vctrl is judged against 0.473 vdd, the value the band search assumes.
* Against vpreset it would read the closed gates alone.
.csparam preset_designed = {0.473*vdd}
.csparam preset_high_designed = {0.583*vdd}
.csparam preset_low_designed = {0.363*vdd}

* SUPPLY RAMP
vsupply vdd 0 pwl(0 0 100n {vdd})
vground vss 0 0

* GAIN COUNT LEVELS
* preset_high rises after the preset reading and preset_low after the return from it. Each level is
* read after the logic's wait of 32 reference cycles, 320 ns, and dropped as it is read.
vpreset_high preset_high 0 pwl(0 0 2.01u 0 2.0101u {vdd} 2.33u {vdd} 2.3301u 0)
vpreset_low preset_low 0 pwl(0 0 2.66u 0 2.6601u {vdd} 2.98u {vdd} 2.9801u 0)

* BIAS AND PRESET
xbias nbias_ring nbias_pump nbias_preset vpreset_ref preset_high preset_low vdd vss bias
xpreset vpreset_ref vpreset nbias_preset vdd vss pump_buffer
xfilter vctrl vdd vpreset vdd vss loop_filter

* PARKED PUMP
* hold is high from the first instant, as the sequencer holds it through reset.
xpfd vss vss up upb dn dnb vdd vss pfd
xpump up upb dn dnb vss vss vss vdd vss vdd vdd vctrl vbuf nbias_pump vdd vss charge_pump
xbuffer vctrl vbuf nbias_pump vdd vss pump_buffer

* DISABLED RINGS
xring0 vctrl vss vss vss vss tap0 out0 nbias_ring vdd vss ring
xring1 vctrl vss vss vss vss tap1 out1 nbias_ring vdd vss ring
xring2 vctrl vss vss vss vss tap2 out2 nbias_ring vdd vss ring
xring3 vctrl vss vss vss vss tap3 out3 nbias_ring vdd vss ring
xspine tap0 tap1 tap2 tap3 mid vss spine

* BIAS CURRENT PROBE
* A copy of the pump bias line, so the cells themselves carry no probe.
xprobe probe nbias_pump vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vprobe vdd probe 0

* ESTIMATED WIRE LOADS
cup up vss 4f
cupb upb vss 4f
cdn dn vss 4f
cdnb dnb vss 4f
cvbuf vbuf vss 6f
cvpreset vpreset vss 10f
cvctrl vctrl vss 150f
cnbias_ring nbias_ring vss 150f
cnbias_pump nbias_pump vss 20f
cvpreset_ref vpreset_ref vss 5f
cpreset_high preset_high vss 10f
cpreset_low preset_low vss 10f
cout0 out0 vss 5f
cout1 out1 vss 5f
cout2 out2 vss 5f
cout3 out3 vss 5f

.option method=trap
.control
set num_threads=1
tran 1n 3.35u
meas tran vctrl_end find v(vctrl) at=2u
meas tran vpreset_end find v(vpreset) at=2u
meas tran probe_end find i(vprobe) at=2u
meas tran vctrl_high find v(vctrl) at=2.33u
meas tran vctrl_return find v(vctrl) at=2.65u
meas tran vctrl_low find v(vctrl) at=2.98u
meas tran vctrl_low_return find v(vctrl) at=3.3u

* GUARDED FIGURES
* A failed measure leaves its vector undefined, and the test below then fails.
set valid = 0
if vctrl_end > -10
  if vpreset_end > -10
    if probe_end > -1
      if vctrl_high > -10
        if vctrl_return > -10
          if vctrl_low > -10
            if vctrl_low_return > -10
              set valid = 1
            end
          end
        end
      end
    end
  end
end
if $valid = 0
  echo preset bench: a measure failed
  quit 1
end
let error_mv = 1000 * abs(vctrl_end - preset_designed)
let ibias_ua = 1e6 * probe_end
let vctrl_v = vctrl_end
let vpreset_v = vpreset_end
echo "error_mv = $&error_mv"
echo "ibias_ua = $&ibias_ua"
echo "vctrl_v = $&vctrl_v"
echo "vpreset_v = $&vpreset_v"
let high_error_mv = 1000 * abs(vctrl_high - preset_high_designed)
let return_error_mv = 1000 * abs(vctrl_return - preset_designed)
echo "high_error_mv = $&high_error_mv"
echo "return_error_mv = $&return_error_mv"
let low_error_mv = 1000 * abs(vctrl_low - preset_low_designed)
let low_return_error_mv = 1000 * abs(vctrl_low_return - preset_designed)
echo "low_error_mv = $&low_error_mv"
echo "low_return_error_mv = $&low_return_error_mv"

* SETTLING AFTER EACH EDGE
* The last time point at which vctrl lies more than 4 mV from the level it is read against;
* 320 ns means that it has not settled by the reading.
let time_high = time * (time ge 2.01e-6) * (time le 2.33e-6)
let away_high = time_high * (abs(v(vctrl) - preset_high_designed) gt 0.004)
let high_settle_ns = 1e9 * (vecmax(away_high) - 2.01e-6)
let time_return = time * (time ge 2.3301e-6) * (time le 2.65e-6)
let away_return = time_return * (abs(v(vctrl) - preset_designed) gt 0.004)
let return_settle_ns = 1e9 * (vecmax(away_return) - 2.3301e-6)
echo "high_settle_ns = $&high_settle_ns"
echo "return_settle_ns = $&return_settle_ns"
let time_low = time * (time ge 2.66e-6) * (time le 2.98e-6)
let away_low = time_low * (abs(v(vctrl) - preset_low_designed) gt 0.004)
let low_settle_ns = 1e9 * (vecmax(away_low) - 2.66e-6)
let time_low_return = time * (time ge 2.9801e-6) * (time le 3.3e-6)
let away_low_return = time_low_return * (abs(v(vctrl) - preset_designed) gt 0.004)
let low_return_settle_ns = 1e9 * (vecmax(away_low_return) - 2.9801e-6)
echo "low_settle_ns = $&low_settle_ns"
echo "low_return_settle_ns = $&low_return_settle_ns"

* PRESET TIME
* The time at which vctrl comes within 20 mV of its final value; it is printed only when found.
let near = vctrl_end - 0.02
meas tran reach when v(vctrl)=$&near rise=1
if reach > 0
  let preset_ns = 1e9 * reach
  echo "preset_ns = $&preset_ns"
end
quit 0
.endc
.end
