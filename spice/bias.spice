.subckt bias nbias_ring nbias_pump nbias_preset vpreset_ref preset_high preset_low vdd vss

* CORE
* The pmos side is lvt because a standard pfet diode needs 1.48 V at ss and -40 C, which leaves no room for the nmos diode.
xn1 core_n core_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for low mismatch, wide for headroom
xn2 core_p core_n source vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ beta ratio of 4
xr1 source vss vss sky130_fd_pr__res_high_po w=1.41 l=38 $ sets 10 uA at tt
xp1 core_n core_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same size as every output mirror
xp2 core_p core_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
c1 core_n vss 5f $ local wire
c2 core_p vss 10f $ gate line to five mirrors
c3 source vss 3f $ local wire

* START-UP
* The pull-up stays at l=15 because the w=0.42 l=20 bin of the pfet fails its parameter check at ss.
xs1 start vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, under 1 uA
xs2 start core_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ overpowers the pull-up once running
xs3 core_p start core_n vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kicks the core out of zero current
c4 start vss 2f $ local wire

* PUMP OUTPUT
xp3 nbias_pump core_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copies 10 uA
xn3 nbias_pump nbias_pump vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference diode of the bias lines

* PRESET BUFFER OUTPUT
* The preset buffer runs at twice the pump's bias. At 10 uA it slewed down at 80 uA into the filter's 30 pF
* and rang for 300 ns near 0.36 vdd, where only its pmos input pair conducts.
xp5 nbias_preset core_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copies 10 uA
xp6 nbias_preset core_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ and 10 uA more
xn5 nbias_preset nbias_preset vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit at 20 uA, so the buffer's mirrors double
c17 nbias_preset vss 3f $ local wire

* RING OUTPUT
* The filter corner is about 500 kHz, below the loop bandwidth, and the line settles within 1% by 1.8 us after the supply ramp.
xp4 ring_diode core_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copies 10 uA
xn4 ring_diode ring_diode vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference diode of the bias lines
xr2 ring_diode nbias_ring vss sky130_fd_pr__res_high_po w=0.35 l=161 $ about 150 kOhm
xc1 nbias_ring vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ about 2 pF
c5 ring_diode vss 3f $ local wire

* PRESET REFERENCE
* One string of one width, so the three taps keep their share of vdd over the resistor corners.
* Each piece is a micron shorter than its share of the string, for the head resistance at its ends.
xr3 vdd tap_high vss sky130_fd_pr__res_high_po w=0.35 l=161.2 $ 0.583 of vdd below it, about 5 uA in all
xr5 tap_high tap_preset vss sky130_fd_pr__res_high_po w=0.35 l=41.8 $ the 0.11 vdd step of the upper gain count
xr6 tap_preset tap_low vss sky130_fd_pr__res_high_po w=0.35 l=41.8 $ the 0.11 vdd step of the lower gain count
xr4 tap_low vss vss sky130_fd_pr__res_high_po w=0.35 l=140.2 $ 0.363 of vdd below it
c6 vpreset_ref vss 3f $ local wire
c7 tap_high vss 3f $ local wire
c8 tap_preset vss 3f $ local wire
c11 tap_low vss 3f $ local wire

* PRESET SELECT
* The switches carry only the preset buffer's gate charge, so their resistance sets no error.
* They are lvt: at ss and -40 C the reference then settles in 12 ns, against 50 ns with a standard pair near 1 V.
* preset_high wins over preset_low, so two taps are never joined.
xinv_n preset_high_n preset_high vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
xinv_p preset_high_n preset_high vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnor_n1 select_preset preset_high vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum NOR of the two selects
xnor_n2 select_preset preset_low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnor_p1 select_stack preset_high vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ slow rise does no harm, the taps settle for 32 cycles
xnor_p2 select_preset preset_low select_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsel_n select_preset_n select_preset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
xsel_p select_preset_n select_preset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhigh_n tap_high preset_high vpreset_ref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small, only a gate load behind it
xhigh_p tap_high preset_high_n vpreset_ref vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shortest lvt pfet
xpreset_n tap_preset select_preset vpreset_ref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpreset_p tap_preset select_preset_n vpreset_ref vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Near 0.36 vdd a pfet would barely conduct at ss and -40 C, so the lower tap has nfets alone, in series for the priority.
xlow_n1 tap_low preset_low low_stack vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as small as the other nfet switches
xlow_n2 low_stack preset_high_n vpreset_ref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
c9 preset_high vss 3f $ local wire
c10 preset_high_n vss 3f $ local wire
c12 preset_low vss 3f $ local wire
c13 select_preset vss 3f $ local wire
c14 select_preset_n vss 3f $ local wire
c15 select_stack vss 1f $ local wire
c16 low_stack vss 1f $ local wire

.ends bias
