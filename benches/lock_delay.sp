lock detector delay bench

* SUPPLIES
* The delay cell has its own supply source, so its power can be read alone.
vdd vdd 0 {vdd}
vdelay delay_vdd 0 {vdd}
vss vss 0 0
vhalf half 0 {vdd/2}

* REFERENCE
* ref and fb come from one 100 MHz source through equal chains of kit inverters, so their edges coincide
* and the PFD's pulses are those of a locked loop. The window is then the phase by which fb may lag and still read clean.
vsource source 0 pulse(0 {vdd} 1n 30p 30p 4.97n 10n)
xref_first source vss vss vdd vdd ref_bar sky130_fd_sc_hd__inv_2
xref_second ref_bar vss vss vdd vdd reference sky130_fd_sc_hd__inv_4
xfb_first source vss vss vdd vdd fb_bar sky130_fd_sc_hd__inv_2
xfb_second fb_bar vss vss vdd vdd fb sky130_fd_sc_hd__inv_4
cref_middle ref_bar vss 2f
cfb_middle fb_bar vss 2f
cref reference vss 10f $ wire to the PFD and the logic
cfb fb vss 8f

* DELAY AND ITS LOAD
* The sampling flip-flop is a real dfrtp_1, and 20 fF stands for about 150 um of route into the logic.
xdelay reference reference_delayed delay_vdd vss lock_delay
cwire reference_delayed vss 20f
xflop reference_delayed vss vdd vss vss vdd vdd sampled sky130_fd_sc_hd__dfrtp_1

* DETECTOR
xpfd reference fb up upb dn dnb vdd vss pfd
cup up vss 10f
cupb upb vss 10f
cdn dn vss 10f
cdnb dnb vss 10f

.control
set num_threads=1
option method=trap
option klu
tran 2p 31n
let end_time = time[length(time)-1]
if end_time lt 30.99n
  echo "simulation stopped at $&end_time"
  quit 1
end
let h = v(half)[0]
let low = 0.1*h*2
let high = 0.9*h*2

* EDGES OF THE THIRD CYCLE
let in_rise = -1
let in_fall = -1
let out_rise = -1
let out_fall = -1
let out_low_rise = -1
let out_high_rise = -1
let out_high_fall = -1
let out_low_fall = -1
let up_fall = -1
let dn_fall = -1
meas tran in_rise when v(reference)=$&h rise=1 td=20.5n > /dev/null
meas tran in_fall when v(reference)=$&h fall=1 td=20.5n > /dev/null
meas tran out_rise when v(reference_delayed)=$&h rise=1 td=20.5n > /dev/null
meas tran out_fall when v(reference_delayed)=$&h fall=1 td=20.5n > /dev/null
meas tran out_low_rise when v(reference_delayed)=$&low rise=1 td=20.5n > /dev/null
meas tran out_high_rise when v(reference_delayed)=$&high rise=1 td=20.5n > /dev/null
meas tran out_high_fall when v(reference_delayed)=$&high fall=1 td=20.5n > /dev/null
meas tran out_low_fall when v(reference_delayed)=$&low fall=1 td=20.5n > /dev/null
meas tran up_fall when v(up)=$&h fall=1 td=20.5n > /dev/null
meas tran dn_fall when v(dn)=$&h fall=1 td=20.5n > /dev/null
let found = (in_rise gt 0) and (in_fall gt in_rise) and (out_rise gt in_rise) and (out_fall gt in_fall)
let found = found and (out_high_rise gt out_low_rise) and (out_low_rise gt in_rise) and (out_low_fall gt out_high_fall) and (out_high_fall gt in_fall)
let found = found and (up_fall gt in_rise) and (dn_fall gt in_rise)
if found eq 0
  echo "delay or detector edges missing"
  quit 1
end

* POWER OVER ONE REFERENCE CYCLE
let supply = 0
meas tran supply avg i(vdelay) from=20n to=30n > /dev/null

* FIGURES
* The PFD's outputs are clear once the later of up and dn has fallen, and the window runs from there to the sampling edge.
let last_fall = (up_fall + dn_fall)/2 + abs(up_fall - dn_fall)/2
let clear_ps = 1e12*(last_fall - in_rise)
let delay_ps = 1e12*(out_rise - in_rise)
let fall_delay_ps = 1e12*(out_fall - in_fall)
let rise_ps = 1e12*(out_high_rise - out_low_rise)
let fall_ps = 1e12*(out_low_fall - out_high_fall)
let window_ps = 1e12*(out_rise - last_fall)
let power_uw = -1e6*supply*2*h
echo "delay_ps = $&delay_ps"
echo "fall_delay_ps = $&fall_delay_ps"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "clear_ps = $&clear_ps"
echo "window_ps = $&window_ps"
echo "power_uw = $&power_uw"
.endc
.end
