* SUPPLIES
vdd vdd 0 {vdd}
vload vload 0 {vdd}

* CONTROLS
* Two like rings run side by side. The stepped ring's control rises by the step with a 50 ps edge once
* both have settled from enable and the other's stays, so their difference is the step's response alone,
* free of what is left of the settling.
vctrl_reference vctrl_reference 0 @VCTRL@
vctrl_stepped vctrl_stepped 0 pwl(0 @VCTRL@ @STEP_TIME@ @VCTRL@ {@STEP_TIME@ + 50e-12} {@VCTRL@ + @STEP@})
vband0 band0 0 @BAND0@
vband1 band1 0 @BAND1@
vband2 band2 0 @BAND2@
ven enable 0 pwl(0 0 1n 0 1.05n {vdd})
renable enable en 1k
cenable en 0 10f

* BIAS
* A bias cell for each ring, so that the step does not reach the reference ring through the bias line.
xbias_reference nbias_reference nbias_pump_reference nbias_preset_reference vpreset_ref_reference 0 0 vdd 0 bias
xbias_stepped nbias_stepped nbias_pump_stepped nbias_preset_stepped vpreset_ref_stepped 0 0 vdd 0 bias

* RINGS
xreference vctrl_reference band0 band1 band2 en spine_reference coupled_reference nbias_reference vdd 0 ring
xshare_reference spine_reference coupled_reference tap_reference vdd vload 0 ring_share
xstepped vctrl_stepped band0 band1 band2 en spine_stepped coupled_stepped nbias_stepped vdd 0 ring
xshare_stepped spine_stepped coupled_stepped tap_stepped vdd vload 0 ring_share

.save v(tap_reference) v(tap_stepped)
.option method=trap
.control
set num_threads=1
set wr_singlescale
tran @TIME_STEP@ @STOP@ 0 @TIME_STEP@
let stop = @STOP@
let reached = time[length(time) - 1]
if reached < 0.999 * stop
  echo "lag run stopped at $&reached"
  quit 1
end
wrdata @NAME@.txt v(tap_reference) v(tap_stepped)
quit 0
.endc
.end
