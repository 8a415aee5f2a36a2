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

* REFERENCE RING
xbias_reference nbias_reference nbias_pump_reference nbias_preset_reference vpreset_reference 0 0 vdd 0 bias
xreference vctrl band0 band1 band2 en spine_reference coupled_reference nbias_reference vdd 0 ring
xshare_reference spine_reference coupled_reference tap_reference vdd vload 0 ring_share

* KICKED RING
* The same ring with its stage nodes brought out, each of the run's nodes kicked in turn by the charges
* of its kick file.
.include @WORK@/ring_probe.spice
xbias_kicked nbias_kicked nbias_pump_kicked nbias_preset_kicked vpreset_kicked 0 0 vdd 0 bias
xkicked vctrl band0 band1 band2 en spine_kicked coupled_kicked nbias_kicked vdd 0 @PORTS@ ring_probe
xshare_kicked spine_kicked coupled_kicked tap_kicked vdd vload 0 ring_share
.include @WORK@/kicks_@PART@.spice

.save v(spine_reference) v(spine_kicked) @SAVES@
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
wrdata isf_@PART@.txt v(spine_reference) v(spine_kicked) @SAVES@
quit 0
.endc
.end
