.subckt tap_buffer in out vdd vss

* INPUT STAGE
* Its threshold offset, over the spine's slope of about 7 mV/ps, is the
* largest part of the skew under mismatch. At 0.75 um by 0.15 um one sample
* put a tap 15 ps late, so the input pair is five times larger in area, at
* the cost of 20 fF on the spine.
xfirst_p middle in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ three times the nfet for a mid-rail threshold at this length
xfirst_n middle in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
cmiddle middle vss 2f $ wire, between the stages

* OUTPUT STAGE
* Fan-out of about seven into 140 fF of clkbuf_16 inputs and lane wire.
xsecond_p out middle vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsecond_n out middle vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends tap_buffer
