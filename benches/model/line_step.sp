* SUPPLIES
* The reference ring has a supply of its own, so that its power can be read.
vdd vdd 0 {vdd}
vring_reference vdd_reference 0 {vdd}
vload vload 0 {vdd}

* CONTROLS
vctrl vctrl 0 @VCTRL@
vband0 band0 0 @BAND0@
vband1 band1 0 @BAND1@
vband2 band2 0 @BAND2@
ven enable 0 pwl(0 0 1n 0 1.05n {vdd})
renable enable en 1k
cenable en 0 10f

* RINGS
* Like rings at the lock point, each with its starving lines brought out and a source in series between
* each line and its gates (line_rings, written by the bench). The reference ring's sources stay at 0 V.
* In each stepped ring one line's source rises by the step once the rings have settled from enable, so
* that ring's frequency less the reference's is the line's frequency step. A ring has a bias cell of its
* own, so that no step reaches another ring through the bias line.
.include @WORK@/ring_probe.spice
.include @WORK@/line_rings.spice

* RING WITH ITS BIAS LINE SHIFTED
* The reference ring's bias line raised by a small step in a source of this bench alone.
vshift nbias_shifted nbias_reference @SHIFT@

.save v(tap_reference) v(tap_shifted) @TAPS@ i(vring_reference)
.option method=trap
.control
set num_threads=1
set wr_singlescale
tran @TIME_STEP@ @STOP@ 0 @TIME_STEP@
let stop = @STOP@
let reached = time[length(time) - 1]
if reached < 0.999 * stop
  echo "line step run stopped at $&reached"
  quit 1
end
wrdata line_step.txt v(tap_reference) @TAPS@
wrdata reference.txt v(tap_reference) i(vring_reference)
wrdata shifted.txt v(tap_shifted)
quit 0
.endc
.end
