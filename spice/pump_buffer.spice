.subckt pump_buffer in out nbias vdd vss

* BIAS
* The pmos parts are lvt because a standard pfet needs 1.48 V of gate drive at ss and -40 C.
xbias_n pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA copy
xbias_p pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pmos tail reference
c1 pbias vss 3f $ local wire

* INPUT PAIRS
* Both pairs are needed to cover 0.45 to 1.25 V at 1.71 V.
xtail_n tail_n nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA
xn_in a1 in tail_n vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ short for speed, wide for gm
xn_out a2 out tail_n vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail_p tail_p pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA
xp_in fold_in in tail_p vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt keeps it on at 0.45 V
xp_out fold_out out tail_p vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
c2 tail_n vss 3f $ local wire
c3 tail_p vss 3f $ local wire

* SUMMING
* The pmos pair currents are folded into the opposite side, so both pairs pull the same way.
xfold_in fold_in fold_in vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode
xfold_out fold_out fold_out vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode
xsum_a2 a2 fold_in vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 mirror
xsum_a1 a1 fold_out vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 mirror
xload_a2 a2 a2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode, 1/8 of the output device
xload_a1 a1 a2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
c4 fold_in vss 3f $ local wire
c5 fold_out vss 3f $ local wire
c6 a1 vss 3f $ local wire
c7 a2 vss 3f $ local wire

* OUTPUT STAGE
xdrive out a1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 uA at rest, several hundred uA peak
xsink out nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 80 uA sink
xcomp comp out sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF Miller capacitor
xzero a1 comp vss sky130_fd_pr__res_high_po w=1.41 l=8 $ about 2 kOhm nulling resistor
c8 comp vss 2f $ local wire
c9 out vss 5f $ local wire

.ends pump_buffer
