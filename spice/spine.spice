* Width 2 um keeps the end-to-end Elmore delay near 10 ps while fringe, not
* area, sets the capacitance (272 fF in all). Each 75 um segment is 1.76 Ohm
* and 6.81 fF, split half to each end, so a tap pitch holds ten segments.

.subckt spine t0 t1 t2 t3 mid vss

* SEGMENTS
r0 wire0 wire1 sky130_fd_pr__res_generic_m4 w=2 l=75
r1 wire1 wire2 sky130_fd_pr__res_generic_m4 w=2 l=75
r2 wire2 wire3 sky130_fd_pr__res_generic_m4 w=2 l=75
r3 wire3 wire4 sky130_fd_pr__res_generic_m4 w=2 l=75
r4 wire4 t0 sky130_fd_pr__res_generic_m4 w=2 l=75
r5 t0 wire6 sky130_fd_pr__res_generic_m4 w=2 l=75
r6 wire6 wire7 sky130_fd_pr__res_generic_m4 w=2 l=75
r7 wire7 wire8 sky130_fd_pr__res_generic_m4 w=2 l=75
r8 wire8 wire9 sky130_fd_pr__res_generic_m4 w=2 l=75
r9 wire9 wire10 sky130_fd_pr__res_generic_m4 w=2 l=75
r10 wire10 wire11 sky130_fd_pr__res_generic_m4 w=2 l=75
r11 wire11 wire12 sky130_fd_pr__res_generic_m4 w=2 l=75
r12 wire12 wire13 sky130_fd_pr__res_generic_m4 w=2 l=75
r13 wire13 wire14 sky130_fd_pr__res_generic_m4 w=2 l=75
r14 wire14 t1 sky130_fd_pr__res_generic_m4 w=2 l=75
r15 t1 wire16 sky130_fd_pr__res_generic_m4 w=2 l=75
r16 wire16 wire17 sky130_fd_pr__res_generic_m4 w=2 l=75
r17 wire17 wire18 sky130_fd_pr__res_generic_m4 w=2 l=75
r18 wire18 wire19 sky130_fd_pr__res_generic_m4 w=2 l=75
r19 wire19 mid sky130_fd_pr__res_generic_m4 w=2 l=75
r20 mid wire21 sky130_fd_pr__res_generic_m4 w=2 l=75
r21 wire21 wire22 sky130_fd_pr__res_generic_m4 w=2 l=75
r22 wire22 wire23 sky130_fd_pr__res_generic_m4 w=2 l=75
r23 wire23 wire24 sky130_fd_pr__res_generic_m4 w=2 l=75
r24 wire24 t2 sky130_fd_pr__res_generic_m4 w=2 l=75
r25 t2 wire26 sky130_fd_pr__res_generic_m4 w=2 l=75
r26 wire26 wire27 sky130_fd_pr__res_generic_m4 w=2 l=75
r27 wire27 wire28 sky130_fd_pr__res_generic_m4 w=2 l=75
r28 wire28 wire29 sky130_fd_pr__res_generic_m4 w=2 l=75
r29 wire29 wire30 sky130_fd_pr__res_generic_m4 w=2 l=75
r30 wire30 wire31 sky130_fd_pr__res_generic_m4 w=2 l=75
r31 wire31 wire32 sky130_fd_pr__res_generic_m4 w=2 l=75
r32 wire32 wire33 sky130_fd_pr__res_generic_m4 w=2 l=75
r33 wire33 wire34 sky130_fd_pr__res_generic_m4 w=2 l=75
r34 wire34 t3 sky130_fd_pr__res_generic_m4 w=2 l=75
r35 t3 wire36 sky130_fd_pr__res_generic_m4 w=2 l=75
r36 wire36 wire37 sky130_fd_pr__res_generic_m4 w=2 l=75
r37 wire37 wire38 sky130_fd_pr__res_generic_m4 w=2 l=75
r38 wire38 wire39 sky130_fd_pr__res_generic_m4 w=2 l=75
r39 wire39 wire40 sky130_fd_pr__res_generic_m4 w=2 l=75

* WIRE CAPACITANCE
c0 wire0 vss 3.405f
c1 wire1 vss 6.81f
c2 wire2 vss 6.81f
c3 wire3 vss 6.81f
c4 wire4 vss 6.81f
c5 t0 vss 6.81f
c6 wire6 vss 6.81f
c7 wire7 vss 6.81f
c8 wire8 vss 6.81f
c9 wire9 vss 6.81f
c10 wire10 vss 6.81f
c11 wire11 vss 6.81f
c12 wire12 vss 6.81f
c13 wire13 vss 6.81f
c14 wire14 vss 6.81f
c15 t1 vss 6.81f
c16 wire16 vss 6.81f
c17 wire17 vss 6.81f
c18 wire18 vss 6.81f
c19 wire19 vss 6.81f
c20 mid vss 6.81f
c21 wire21 vss 6.81f
c22 wire22 vss 6.81f
c23 wire23 vss 6.81f
c24 wire24 vss 6.81f
c25 t2 vss 6.81f
c26 wire26 vss 6.81f
c27 wire27 vss 6.81f
c28 wire28 vss 6.81f
c29 wire29 vss 6.81f
c30 wire30 vss 6.81f
c31 wire31 vss 6.81f
c32 wire32 vss 6.81f
c33 wire33 vss 6.81f
c34 wire34 vss 6.81f
c35 t3 vss 6.81f
c36 wire36 vss 6.81f
c37 wire37 vss 6.81f
c38 wire38 vss 6.81f
c39 wire39 vss 6.81f
c40 wire40 vss 3.405f
.ends spine
