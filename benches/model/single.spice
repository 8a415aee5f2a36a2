* ONE RING'S SHARE OF THE ARRAY
* In the array without mismatch the four rings switch together, so no current crosses the spine between
* taps and each ring sees only its own quarter of it. This is that quarter, 375 um either side of the
* tap in the spine cell's segments, with the ring's tap buffer and the loop bench's tap load.
.subckt ring_share spine coupled tap vdd vload vss
xtap coupled tap vdd vss tap_buffer
ccoupled coupled vss 3f $ wire, ring to tap buffer
xload tap vload vss joined_tap_load

* SPINE QUARTER
r0 wire0 wire1 sky130_fd_pr__res_generic_m4 w=2 l=75
r1 wire1 wire2 sky130_fd_pr__res_generic_m4 w=2 l=75
r2 wire2 wire3 sky130_fd_pr__res_generic_m4 w=2 l=75
r3 wire3 wire4 sky130_fd_pr__res_generic_m4 w=2 l=75
r4 wire4 spine sky130_fd_pr__res_generic_m4 w=2 l=75
r5 spine wire6 sky130_fd_pr__res_generic_m4 w=2 l=75
r6 wire6 wire7 sky130_fd_pr__res_generic_m4 w=2 l=75
r7 wire7 wire8 sky130_fd_pr__res_generic_m4 w=2 l=75
r8 wire8 wire9 sky130_fd_pr__res_generic_m4 w=2 l=75
r9 wire9 wire10 sky130_fd_pr__res_generic_m4 w=2 l=75
c0 wire0 vss 3.405f
c1 wire1 vss 6.81f
c2 wire2 vss 6.81f
c3 wire3 vss 6.81f
c4 wire4 vss 6.81f
c5 spine vss 6.81f
c6 wire6 vss 6.81f
c7 wire7 vss 6.81f
c8 wire8 vss 6.81f
c9 wire9 vss 6.81f
c10 wire10 vss 3.405f
.ends ring_share
