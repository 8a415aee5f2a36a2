# nepsync datasheet

nepsync multiplies a 100 MHz reference by N = 5 to 8 and drives four taps, 750 um apart on a 3 mm met4 spine, from four rings that injection-lock through the spine. It runs from one 1.8 V supply (plus and minus 5%) from -40 to 125 C. This sheet covers the first loop, whose blocks are schematics with junction areas and estimated wire loads. Static codes stand in for the control logic.

## Ports of the PLL

| Port | Direction | Meaning |
|---|---|---|
| ref | in | 100 MHz reference |
| n0, n1 | in | divider ratio, N = 5 + n0 + 2 n1 |
| band0, band1, band2 | in | shared band code, 0 is the fastest band |
| en0 .. en3 | in | ring enables |
| icp0 .. icp5 | in | pump code, 5 x N in normal use, unit 1.1 uA |
| hold | in | holds vctrl at vpreset and parks the pump |
| tap0 .. tap3 | out | tap clocks, each into eight clkbuf_16 inputs and 80 fF of lane wire |
| fb | out | divided clock, for the lock detector |
| up, dn | out | PFD outputs, for the lock detector |
| vctrl | analog | control voltage, for test |
| vdd, vss | supply | 1.8 V and ground |

## Blocks

| Cell | Design |
|---|---|
| pfd | two resettable flip-flops of hand-sized transistors, a NAND reset with an RC delay of 156 to 243 ps, drivers that align each output with its complement |
| charge_pump | current-steering pump of 1.1 uA units, binary weighted to a six-bit code, whose unit is set by 0.469 vdd across res_high_po segments equal to the filter's resistor |
| pump_buffer | folded amplifier with nmos and pmos input pairs, used as the pump's unity-gain buffer and as the preset driver |
| loop_filter | 12 kOhm res_high_po, C1 of 30 pF and C2 of 1.0 pF in cap_mim_m3_1, with preset switches on vctrl and on C1 |
| ring | pseudo-differential four-stage current-starved ring with keepers, a 3-bit MIM band on every node, a degenerated V-to-I on top of a fixed bias current, and an always-on coupling gate to the spine |
| spine | 2 um met4 wire, 3 mm in 40 segments, 70 Ohm and 272 fF end to end |
| tap_buffer | two-stage buffer from the spine side of the coupling gate into the lane loads |
| divider | three-bit TSPC down counter that loads N - 1 after zero, with a static retiming flip-flop on fb |
| bias | beta multiplier with start-up, 10 uA copies for the rings and the pumps, a 500 kHz filter on the rings' line, and vpreset_ref at 0.473 vdd |

## Operation

The logic, once built, holds the filter at vpreset, enables the rings one at a time, searches the band at vpreset and releases the loop. In this first loop the loop bench stands in for that sequence. It searches the band and vctrl for 800 MHz on the array alone, presets the filter there, and starts the closed loop with the reference 300 ps ahead of fb.

![Ring tuning at tt](plots/tuning_tt.png)

![Closed-loop vctrl at tt](plots/lock_tt.png)

Both plots come from the tt runs of the ring and loop benches and are redrawn by `make plots`.
