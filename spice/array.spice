.subckt array vctrl band0 band1 band2 en0 en1 en2 en3 nbias tap0 tap1 tap2 tap3 fbclk vdd_ring0 vdd_ring1 vdd_ring2 vdd_ring3 vdd_buffer vss
* Each ring and the buffers have their own supply pin, so that a bench can read the power of each.

* RINGS
xring0 vctrl band0 band1 band2 en0 spine0 coupled0 nbias vdd_ring0 vss ring
xring1 vctrl band0 band1 band2 en1 spine1 coupled1 nbias vdd_ring1 vss ring
xring2 vctrl band0 band1 band2 en2 spine2 coupled2 nbias vdd_ring2 vss ring
xring3 vctrl band0 band1 band2 en3 spine3 coupled3 nbias vdd_ring3 vss ring

* SPINE
xspine spine0 spine1 spine2 spine3 middle vss spine

* TAP BUFFERS
xtap0 coupled0 tap0 vdd_buffer vss tap_buffer
xtap1 coupled1 tap1 vdd_buffer vss tap_buffer
xtap2 coupled2 tap2 vdd_buffer vss tap_buffer
xtap3 coupled3 tap3 vdd_buffer vss tap_buffer

* FEEDBACK BUFFER
xfeedback middle fbclk vdd_buffer vss tap_buffer

* WIRES
ccoupled0 coupled0 vss 3f $ wire, ring to tap buffer
ccoupled1 coupled1 vss 3f $ wire, ring to tap buffer
ccoupled2 coupled2 vss 3f $ wire, ring to tap buffer
ccoupled3 coupled3 vss 3f $ wire, ring to tap buffer
cvctrl vctrl vss 60f $ wire, control line along the 3 mm spine
cnbias nbias vss 60f $ wire, bias line along the 3 mm spine
.ends array
