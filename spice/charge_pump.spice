.subckt charge_pump_enable code holdb enable enableb vdd vss
* enableb = not (code and holdb)
xnand_p1 enableb code vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum gate, static code
xnand_p2 enableb holdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnand_n1 enableb code stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnand_n2 stack holdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv_n enable enableb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv_p enable enableb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
c1 enableb vss 2f $ local wire
c2 enable vss 3f $ local wire to the two bit switches
c3 stack vss 0.5f $ local wire
.ends charge_pump_enable

.subckt charge_pump up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 hold vctrl vbuf nbias vdd vss

* REFERENCE VOLTAGE
xdiv_top vdd reference vss sky130_fd_pr__res_high_po w=0.35 l=204 $ reference = 0.469 vdd, about 5 uA
xdiv_bottom reference vss vss sky130_fd_pr__res_high_po w=0.35 l=180
c1 reference vss 3f $ local wire

* REFERENCE CURRENT
* The amplifier sets the source gate line so that eight units drive 0.469 vdd across eight segments
* of exactly the loop filter's resistor, so Icp R holds within the supply's tolerance at every corner.
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA
xin_plus pmirror reference tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt leaves the tail room at ff and -40 C
xin_minus sense force tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_diode sense sense vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load
xload pmirror sense vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xforce force pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ eight units
xref1 force ref1 vss sky130_fd_pr__res_high_po w=1.41 l=51
xref2 ref1 ref2 vss sky130_fd_pr__res_high_po w=1.41 l=51
xref3 ref2 ref3 vss sky130_fd_pr__res_high_po w=1.41 l=51
xref4 ref3 ref4 vss sky130_fd_pr__res_high_po w=1.41 l=51
xref5 ref4 ref5 vss sky130_fd_pr__res_high_po w=1.41 l=51
xref6 ref5 ref6 vss sky130_fd_pr__res_high_po w=1.41 l=51
xref7 ref6 ref7 vss sky130_fd_pr__res_high_po w=1.41 l=51
xref8 ref7 vss vss sky130_fd_pr__res_high_po w=1.41 l=51
c2 tail vss 3f $ local wire
c3 sense vss 3f $ local wire
c4 force vss 5f $ wire to the resistor
c5 ref1 vss 2f $ local wire
c6 ref2 vss 2f $ local wire
c7 ref3 vss 2f $ local wire
c8 ref4 vss 2f $ local wire
c9 ref5 vss 2f $ local wire
c10 ref6 vss 2f $ local wire
c11 ref7 vss 2f $ local wire

* MIRROR LINES
* Every mirror device is a unit of 1.1 uA. Long channels keep the up and down currents matched over the control window.
* The source gate line carries about 10 pF of gates, which is the dominant pole of the reference loop.
xpcopy nmirror pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ eight units
xndiode nmirror nmirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ eight units
c12 pmirror vss 20f $ gate line along the source array
c13 nmirror vss 20f $ gate line along the sink array

* BIT ENABLES
xinv_n holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
xinv_p holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xenable0 icp0 holdb enable0 enableb0 vdd vss charge_pump_enable
xenable1 icp1 holdb enable1 enableb1 vdd vss charge_pump_enable
xenable2 icp2 holdb enable2 enableb2 vdd vss charge_pump_enable
xenable3 icp3 holdb enable3 enableb3 vdd vss charge_pump_enable
xenable4 icp4 holdb enable4 enableb4 vdd vss charge_pump_enable
xenable5 icp5 holdb enable5 enableb5 vdd vss charge_pump_enable
c14 holdb vss 10f $ wire to six gates

* SOURCES
xsource0 source0 pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weight 1
xsource1 source1 pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weight 2
xsource2 source2 pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weight 4
xsource3 source3 pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weight 8
xsource4 source4 pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 m=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weight 16
xsource5 source5 pmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 m=32 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weight 32
xsw_p0 up_common enableb0 source0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wider where the weight is larger
xsw_p1 up_common enableb1 source1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw_p2 up_common enableb2 source2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw_p3 up_common enableb3 source3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw_p4 up_common enableb4 source4 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsw_p5 up_common enableb5 source5 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
c15 source0 vss 1f $ local wire
c16 source1 vss 1f $ local wire
c17 source2 vss 2f $ local wire
c18 source3 vss 2f $ local wire
c19 source4 vss 3f $ local wire
c20 source5 vss 4f $ local wire

* SINKS
xsink0 sink0 nmirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weight 1
xsink1 sink1 nmirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weight 2
xsink2 sink2 nmirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weight 4
xsink3 sink3 nmirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weight 8
xsink4 sink4 nmirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weight 16
xsink5 sink5 nmirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=32 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weight 32
xsw_n0 dn_common enable0 sink0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wider where the weight is larger
xsw_n1 dn_common enable1 sink1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw_n2 dn_common enable2 sink2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw_n3 dn_common enable3 sink3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw_n4 dn_common enable4 sink4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw_n5 dn_common enable5 sink5 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
c21 sink0 vss 1f $ local wire
c22 sink1 vss 1f $ local wire
c23 sink2 vss 2f $ local wire
c24 sink3 vss 2f $ local wire
c25 sink4 vss 3f $ local wire
c26 sink5 vss 4f $ local wire

* STEERING
* The off branch goes to vbuf, which the pump buffer holds at vctrl, so a common node keeps its voltage when its current changes branch.
* With body effect a switch drops up to 0.3 V at ss and 125 C, but only where the control voltage leaves
* its current source that much room, so the match holds over the whole window.
xup_on vctrl upb up_common vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ minimum length for fast steering
xup_off vbuf up up_common vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdn_on vctrl dn dn_common vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum length for fast steering
xdn_off vbuf dnb dn_common vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhold_vbuf vbuf vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF holds vbuf through the switching edges
c27 up_common vss 8f $ wire across the source array
c28 dn_common vss 8f $ wire across the sink array
c29 vbuf vss 5f $ local wire

.ends charge_pump
