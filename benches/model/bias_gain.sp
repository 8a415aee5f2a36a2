* SUPPLIES
vdd vdd 0 {vdd}
vload vload 0 {vdd}

* CONTROLS
vctrl vctrl 0 @VCTRL@
vband0 band0 0 @BAND0@
vband1 band1 0 @BAND1@
vband2 band2 0 @BAND2@
ven enable 0 pwl(0 0 1n 0 1.05n {vdd})
renable enable en 1k
cenable en 0 10f

* BIAS
* The second ring's bias line is raised by a small step in a source of this bench alone.
xbias nbias_ring nbias_pump vpreset_ref 0 vdd 0 bias
vshift nbias_shifted nbias_ring @SHIFT@

* RINGS
xreference vctrl band0 band1 band2 en spine_reference coupled_reference nbias_ring vdd 0 ring
xshare_reference spine_reference coupled_reference tap_reference vdd vload 0 ring_share
xshifted vctrl band0 band1 band2 en spine_shifted coupled_shifted nbias_shifted vdd 0 ring
xshare_shifted spine_shifted coupled_shifted tap_shifted vdd vload 0 ring_share

.save v(tap_reference) v(tap_shifted)
.option method=trap
.control
set num_threads=1
set wr_singlescale
tran 20p @STOP@ 0 20p
let stop = @STOP@
let reached = time[length(time) - 1]
if reached < 0.999 * stop
  echo "bias gain run stopped at $&reached"
  quit 1
end
wrdata reference.txt v(tap_reference)
wrdata shifted.txt v(tap_shifted)
quit 0
.endc
.end
