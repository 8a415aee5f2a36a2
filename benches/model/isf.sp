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

* REFERENCE RING
xbias_reference nbias_reference nbias_pump_reference vpreset_reference 0 vdd 0 bias
xreference vctrl band0 band1 band2 en spine_reference coupled_reference nbias_reference vdd_reference 0 ring
xshare_reference spine_reference coupled_reference tap_reference vdd vload 0 ring_share

* KICKED RINGS
* One copy of the ring for each stage node, with its stage nodes brought out and that node kicked by the
* charges of the kick file. The copies are kicked at the same times, each against the reference ring.
.include @WORK@/ring_probe.spice
.include @WORK@/kicked.spice
.include @WORK@/kicks.spice

* RING WITH ITS BIAS LINE SHIFTED
* The same ring with its bias line raised by a small step in a source of this bench alone.
vshift nbias_shifted nbias_reference @SHIFT@
xshifted vctrl band0 band1 band2 en spine_shifted coupled_shifted nbias_shifted vdd 0 ring
xshare_shifted spine_shifted coupled_shifted tap_shifted vdd vload 0 ring_share

.save v(spine_reference) @KICKED@ @SAVES@ v(tap_reference) v(tap_shifted) i(vring_reference)
* A kick moves an edge by a few ps, and the default tolerance let the two rings drift apart by tenths of
* a ps between kicks, which moved the ring noise at 100 kHz by 4 dB.
.option method=trap reltol=1e-4
.control
set num_threads=1
set wr_singlescale
tran @STEP@ @STOP@ 0 @STEP@
let stop = @STOP@
let reached = time[length(time) - 1]
if reached < 0.999 * stop
  echo "kick run stopped at $&reached"
  quit 1
end
wrdata isf.txt v(spine_reference) @KICKED@ @SAVES@
wrdata reference.txt v(tap_reference) i(vring_reference)
wrdata shifted.txt v(tap_shifted)
quit 0
.endc
.end
