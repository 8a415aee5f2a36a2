.subckt loop_filter vctrl hold vpreset vdd vss

* FILTER
xr1 vctrl zero vss sky130_fd_pr__res_high_po w=1.41 l=51 $ 12 kOhm, same width as the pump's reference resistor
xc1 zero vss sky130_fd_pr__cap_mim_m3_1 w=61 l=61 $ four plates of 7.5 pF make C1 = 30 pF
xc2 zero vss sky130_fd_pr__cap_mim_m3_1 w=61 l=61
xc3 zero vss sky130_fd_pr__cap_mim_m3_1 w=61 l=61
xc4 zero vss sky130_fd_pr__cap_mim_m3_1 w=61 l=61
xc5 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ C2 = 0.5 pF, C1/C2 = 60, so the pole sits far enough above the crossover to leave room for the ring's lag and the sampling delay
c1 zero vss 20f $ wire across the capacitor array
c2 vctrl vss 10f $ wire to the pump and the rings' input

* HOLD COMPLEMENT
xinv_n holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
xinv_p holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
c3 holdb vss 3f $ local wire

* PRESET SWITCHES
* C1 is preset through its own switch, so it does not pull vctrl away when hold falls.
xsv_n vctrl hold vpreset vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, since C2 alone hangs on vctrl
xsv_p vctrl holdb vpreset vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold, so the gain count's upper level settles at 1.71 V and -40 C
xsz_n zero hold vpreset vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ charges 30 pF in tens of ns
xsz_p zero holdb vpreset vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low threshold, as above
c4 vpreset vss 10f $ wire from the preset buffer

.ends loop_filter
