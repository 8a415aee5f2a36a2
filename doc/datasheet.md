# nepsync datasheet

nepsync multiplies a 100 MHz reference by N = 5 to 8 and drives four taps, 750 um apart on a 3 mm met4 spine, from four rings that injection-lock through the spine. It runs from one 1.8 V supply (plus and minus 5%) from -40 to 125 C. The ring is drawn and every bench that holds it simulates its extraction; every other block is a schematic simulated with junction areas and estimated wire loads. The control logic nepsync_ctrl calibrates the loop at start-up, and the loop model built around it gives the bandwidth, margin, jitter and lock time.

## From coupled discrete oscillators to the clock spine

The technique is that of "Clock distribution using coupled oscillators" (Galton, Towne, Rosenberg and Jensen): oscillators tied by short lines lock in frequency and nearly in phase, so every point of the line switches together (sections 1 and 2), and a phase detector and loop filter steer their shared frequency control to a reference (section 3). nepsync keeps that arrangement and changes its parts for a 130 nm chip.

| In the paper | In nepsync | Why |
|---|---|---|
| push-pull RC oscillators with hysteresis, built of discrete parts | pseudo-differential four-stage current-starved rings with keepers, each stage a number of unit fingers | a ring is the oscillator that a standard CMOS process builds well, and its control current sets the frequency over a 3 to 1 range |
| frequency range by the RC values | a 3-bit band of MIM units switched onto the eight ring nodes, with the control current kept high in every band | the band sets the range while vctrl tunes within it, and the logic's gain count takes up the gain's spread over bands and corners |
| a 7.5 inch microstrip, nearly lossless at 91.8 MHz | a 3 mm, 2 um met4 wire, 70 Ohm and 272 fF end to end, an RC ladder that is electrically short at 800 MHz | the spine is a lossy RC wire, so each ring drives its own share and the coupling gate's drop, not a standing wave, sets the residual skew |
| an analog phase detector | a tristate PFD with a 150 to 250 ps reset pulse and a charge pump of 1.1 uA units | a type-2 loop has no static phase error from its detector, and its gain follows N by the pump code |
| sinusoidal outputs turned square by limiters | square edges taken from the rings, read on the spine side of each coupling gate by a two-stage buffer | a ring's edges are already square, and reading the spine keeps the rings' gate drops out of the skew |

## Ports of the PLL

| Port | Direction | Meaning |
|---|---|---|
| ref | in | 100 MHz reference |
| n0, n1 | in | divider ratio, N = 5 + n0 + 2 n1 (the logic's n_sel) |
| band0, band1, band2 | in | shared band code, 0 is the fastest band |
| en0 .. en3 | in | ring enables |
| icp0 .. icp5 | in | pump code from the logic's gain calibration, unit 1.1 uA |
| hold | in | holds vctrl at vpreset and parks the pump |
| preset_high | in | with hold, moves the preset from 0.473 vdd to 0.583 vdd for the gain count |
| preset_low | in | with hold, moves the preset from 0.473 vdd to 0.363 vdd for the gain count, preset_high taking priority |
| tap0 .. tap3 | out | tap clocks, each into eight clkbuf_16 inputs and 80 fF of lane wire |
| fb | out | divided clock, to the logic's counter |
| up, dn | out | PFD outputs, to the logic's lock qualifier |
| reference_delayed, feedback_delayed | out | ref and fb at the PFD's inputs, each delayed 654 to 931 ps by a lock_delay cell, to the logic's lock detector, which samples up and dn at their rising edges |
| vctrl | analog | control voltage, for test |
| vdd, vss | supply | 1.8 V and ground |

The logic's ports and registers are in doc/logic.md.

## Blocks

| Cell | Design |
|---|---|
| pfd | two resettable flip-flops of hand-sized transistors, a NAND reset with an RC delay, drivers that align each output with its complement |
| charge_pump | current-steering pump of 1.1 uA units, binary weighted to a six-bit code, whose unit is set by 0.469 vdd across res_high_po segments equal to the filter's resistor |
| pump_buffer | folded amplifier with nmos and pmos input pairs, the pump's unity-gain buffer and, at twice its bias, the preset driver |
| loop_filter | 12 kOhm res_high_po, C1 of 30 pF and C2 of 0.5 pF in cap_mim_m3_1, with preset switches on vctrl and on C1 |
| ring | pseudo-differential four-stage current-starved ring with keepers, lightly starved, with a 3-bit band of 3.5 um MIM units (one, two and four a node) switched to ground at their bottom plates; its current is vctrl across a force resistor, forced by a folded amplifier with a native input pair that drives the nstarve line itself and senses it through a replica; the pstarve line is tied to vss; an always-on coupling gate to the spine |
| spine | 2 um met4 wire, 3 mm in 40 segments, 70 Ohm and 272 fF end to end |
| tap_buffer | two-stage buffer from the spine side of the coupling gate into the lane loads |
| divider | three-bit TSPC down counter that loads N - 1 after zero, with a static retiming flip-flop on fb |
| bias | beta multiplier with start-up, 10 uA copies for the pumps, a 20 uA line for the preset driver, a filtered line for the idle spine's hold, and vpreset_ref at 0.473 vdd, 0.583 vdd with preset_high or 0.363 vdd with preset_low |
| lock_delay | a poly resistor into a half-size copy of the PFD's reset inverter, then two inverters, so its rising delay tracks the PFD's latency and reset pulse over the corners; two instances delay ref and fb for the lock detector |

## Ring cell

The ring is drawn by layout/ring.tcl from the kit's device generators and hand-drawn wiring (doc/layout.md). The cell is 164.9 by 89.7 um, 14789 um², with zero DRC errors on the kit's full rules and an LVS match against spice/ring.spice (`signoff run signoff/ring.toml`, SIGNOFF PASS on commit b9771d9 and in the CI run of commit a5194b6, whose script draws the same cell without searches). Four rings take 0.059 mm². The tap buffers and the feedback buffer are not drawn, so the array's area is known only as that and their schematic sizes. The spine is 3 mm of 2 um met4 above the array, and it stays an RC ladder of estimated met4 resistance and capacitance in every bench, not an extracted wire.

![Ring cell layout](plots/layout_ring.png)

The ring is a pseudo-differential four-stage current-starved ring with keepers. Each ring node carries a 3-bit band of 3.5 um MIM units, one, two and four of them, whose bottom plates a set bit pulls to ground through split nfet switches, so the band sets the range while vctrl tunes within it. The starving devices are twice the minimum length or more and starve lightly. The control path is a folded amplifier with a native nfet input pair, which works over the whole window of 0.45 to 1.25 V at 1.71 V. It drives the nstarve line itself through 200 Ohm and senses the line through a long replica of the starving fingers, whose current a degenerated pfet mirror puts into the force resistor, so that the ring's current follows vctrl across that resistor with no threshold in series. The force resistor is mostly n diffusion, whose rise with temperature offsets the ring's own speed-up when hot, and the pstarve line is tied to vss, since it moved by about 10 mV over the window and carried 3.8 pF. Every bench of signoff/nepsync.toml that holds a ring simulates the extracted cell, with capacitance only, from build/extracted/ring_joined.spice (`make extracted`).

The ring rows come from the ring bench by `signoff sim` on commit b9771d9, the lag, power and noise from the model bench by `signoff sim` on commit c4f73e1, both on the extracted cell. The schematic carries no wire loads since the drawing, and it was not run for this table.

| Figure | tt | ss | ff |
|---|---|---|---|
| band 7 at 0.45 V (ring bench) | 204.0 MHz | 174.2 MHz | 231.3 MHz |
| band 0 at 1.25 V (ring bench) | 1235.5 MHz | 947.7 MHz | 1580.2 MHz |
| band overlap (ring bench) | 64.4% | 55.1% | 72.0% |
| band, vctrl and Kv at the 800 MHz lock point (model) | 1, 0.742 V, 830 MHz/V | 0, 0.713 V, 623 MHz/V | 3, 0.895 V, 719 MHz/V |
| control lag over N = 5 to 8 (model) | 1.74 to 1.84 ns | 2.79 to 2.95 ns | 1.11 to 1.18 ns |
| largest move of band 0 or 7 at 0.45 or 1.25 V from -40 to 125 C (ring bench) | 7.1% | 6.7% | 6.1%, band 0 at 1.25 V latched at 125 C |
| one ring's power at its 800 MHz lock point (loop bench at tt) | 4.03 mW | | |
| figure of merit at 1 MHz, the line counted as one term (model, estimate) | -140.39 dBc/Hz | -143.78 dBc/Hz | -138.00 dBc/Hz |

Band by band at ss the extracted cell gives the following (ring bench by `make tables` on commit c4f73e1).

| Band | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| 0.45 V | 567.5 MHz | 437.8 MHz | 349.9 MHz | 291.9 MHz | 248.3 MHz | 218.0 MHz | 193.1 MHz | 174.2 MHz |
| 1.25 V | 947.7 MHz | 777.1 MHz | 640.6 MHz | 543.5 MHz | 467.5 MHz | 413.5 MHz | 368.2 MHz | 333.6 MHz |

Band 0 at 1.25 V reaches 947.7 MHz at ss and 975.0 MHz at ss and -40 C, over the 880 MHz that the design review asks of the extracted cell. The tuning within a band stays curved, since the ring flattens as its starving fingers leave saturation at the top of the window. In the lock band the gain at 0.65 V is 1.19 to 2.25 times, and at 1.05 V 0.52 to 0.78 times, the gain at 0.85 V over the corners and crossings (Design failures, section Control path). The drawn ring nodes and the control block's nodes are listed with their estimates in Ring layout, sections Node wiring and Control block. At ff, 125 C and 1.89 V the ring latches, a fault of the core's start that the cell before had too, and it stands in `signoff/pending` as ring_start_ff_hot_high.

## Operation

At reset the logic holds vctrl and C1 at vpreset (0.473 vdd), waits 120 reference cycles, enables the rings 16 cycles apart and searches the band by counting fb over 64-cycle windows, most significant bit first, then compares the result with the next slower band and keeps the nearer, the slower band's distance weighed four times, since the ring tunes further below vpreset than above it. With hold still high it then measures the ring's gain in the chosen band on the lock point's side of vpreset. Where the band's count at vpreset reached the target it raises preset_low, which moves vctrl to 0.363 vdd, and otherwise preset_high, which moves it to 0.583 vdd. It counts fb over 256 cycles after a wait of 32, drops the level again and counts over another 256 cycles at vpreset. The pump code is round(k x 200 / difference) for the difference of the two counts, taken positive for a ring that tunes. With the band override the band is counted at vpreset first, and vctrl settles back at vpreset for 32 cycles after the side count. It then releases hold, and lock is asserted once a 128-cycle count is within one and the PFD has been quiet for 512 cycles. up is sampled at the reference delayed by the lock detector's delay cell and dn at fb delayed by a second instance of it (654, 787 and 931 ps at ff, tt and ss), so a sample is clean only while fb lags or leads by less than 295 to 346 ps. In the logic bench's scan a ring slipping once in 14,722 reference cycles or faster, in either direction, never raises lock at any corner's delay, at any reference duty from 10 to 90%. cal_fail is set, and the loop held at vpreset, when lock is not held 8 us after release, or when a lock lost after that is not regained within 800 cycles. A write of N, of the band override or of the restart bit reruns the sequence with the registers kept. The pump gain k is 3 at reset, and a write of k recomputes the code from the kept difference.

## Loop gain

The band moves the ring's load and not its current, so a band's gain at the lock point follows where in the window vctrl sits, and the tuning is steeper below vpreset than above. The logic counts the gain on the lock point's side of vpreset, and the code round(k x 200 / difference) with the pump gain k = 3 at reset puts the bandwidth at 2.00 to 3.39 MHz over N, the corners and the two crossings, a spread of 1.70, at the four divider start phases that the model runs (0, 1/4, 1/2 and 3/4 of N). The table gives the band, the gain at the lock point, the code, the bandwidth and the margin at each N (model bench by `signoff sim` on commit c4f73e1, extracted ring, with the control lag measured at each N's lock point and C2 of 0.5 pF). Where the divider's phase at the start moves the difference by a count, the model runs each code, and the table gives the one with the lower margin.

| Corner | N = 5 | N = 6 | N = 7 | N = 8 |
|---|---|---|---|---|
| tt | band 4, 511 MHz/V, code 11, 2.35 MHz, 68.5 deg | band 3, 535 MHz/V, code 12, 2.24 MHz, 68.4 deg | band 2, 618 MHz/V, code 12, 2.22 MHz, 68.4 deg | band 1, 830 MHz/V, code 12, 2.59 MHz, 68.3 deg |
| ss | band 2, 571 MHz/V, code 14, 3.11 MHz, 65.8 deg | band 1, 683 MHz/V, code 15, 3.31 MHz, 65.2 deg | band 1, 353 MHz/V, code 33, 3.23 MHz, 65.5 deg | band 0, 623 MHz/V, code 18, 2.74 MHz, 67.3 deg |
| ff | band 7, 512 MHz/V, code 10, 2.29 MHz, 66.6 deg | band 5, 626 MHz/V, code 10, 2.33 MHz, 66.7 deg | band 4, 636 MHz/V, code 10, 2.05 MHz, 65.9 deg | band 3, 719 MHz/V, code 11, 2.21 MHz, 66.4 deg |
| ss, -40 C | band 2, 523 MHz/V, code 13, 2.64 MHz, 68.3 deg | band 1, 696 MHz/V, code 13, 2.92 MHz, 67.6 deg | band 1, 377 MHz/V, code 30, 3.12 MHz, 67.0 deg | band 0, 728 MHz/V, code 14, 2.48 MHz, 68.7 deg |
| ff, 125 C, 1.71 V | band 5, 536 MHz/V, code 11, 2.41 MHz, 66.6 deg | band 4, 485 MHz/V, code 12, 2.00 MHz, 65.9 deg | band 3, 499 MHz/V, code 22, 3.14 MHz, 66.2 deg | band 2, 568 MHz/V, code 24, 3.39 MHz, 65.8 deg |

At ff, 125 C and 1.71 V N = 7 locks in band 2 or band 3 as the divider's phase moves a count, and band 2 gives 2.65 MHz and 66.6 degrees. The margin is 65.2 degrees at the least, where the specification asks 55. The control lag is 1.74 to 1.84, 2.79 to 2.95 and 1.11 to 1.18 ns at tt, ss and ff, 2.07 ns at ss and -40 C and 2.33 to 2.40 ns at ff, 125 C and 1.71 V.

| Counted gain over the gain at the lock point | N = 5 | N = 6 | N = 7 | N = 8 |
|---|---|---|---|---|
| tt | 1.02 | 1.13 | 1.14 | 0.97 |
| ss | 0.80 | 0.75 to 0.76 | 0.74 to 0.78 | 0.90 |
| ff | 1.10 | 1.08 | 1.18 to 1.20 | 1.19 |
| ss, -40 C | 0.93 | 0.82 | 0.77 to 0.85 | 0.96 |
| ff, 125 C, 1.71 V | 1.04 | 1.25 | 0.79 to 0.94 | 0.73 to 0.79 |

The count misses the lock point's gain by more than 20% where the tuning bends between the side level and the lock point, below the lower level at ss or just above vpreset where the band's count at vpreset still reached the target and the lower side was counted. The table's counted gains, 0.73 to 1.25 of the gain at the lock point, hold for the same four start phases. Where a band's lock point lies within a count of vpreset, on either side of it, the band's count at vpreset lies within a count of the search target, and another start phase of the divider can change which side is counted. The code then moves, up or down, by the ratio of the two sides' gains, and the bandwidth with it can land well below or above the table's. That stands in `signoff/pending` as gain_count_agreement, and the bandwidth rows hold with it at the start phases that the model runs.

## Results

The README's results table is the datasheet's, from the sign-off run within `.ci/run` on a clean clone of commit cd5f423, on the extracted cell of the forced control path, with the power of each block. Every figure there names its bench, and whether it comes from the model, the schematic or the extracted ring. Random jitter is an estimate from .noise and the impulse sensitivity function of charge kicks in one transient, with the starving line's noise as one term through the ring's gain to the line, since ngspice has no periodic noise analysis and its devices are silent in transient.

| Row | tt | ss | ff | Source |
|---|---|---|---|---|
| skew at 800 MHz, coupled rings, worst of eight mismatch samples | 5.52 ps | 6.50 ps | 4.41 ps | array bench, extracted rings, 800 MHz |
| skew with ring 0 alone driving the spine | 35.8 ps | 67.3 ps | 22.0 ps | array bench baseline without mismatch, band 7 at 0.85 V |
| power at 800 MHz, all taps loaded, analog blocks without the control logic and the lane buffers' own draw | 19.19 mW | 15.41 mW | 25.57 mW | loop bench, whole transistor PLL with extracted rings |
| static phase error, mean over the cycles in lock | 10.3 ps over 4 | 13.9 ps over 100 | 6.0 ps over 4 | loop bench, whole transistor PLL with extracted rings |
| bandwidth over N = 5 to 8, least phase margin | 2.22 to 2.59 MHz, 68.3 deg | 2.74 to 3.31 MHz, 65.3 deg | 2.05 to 2.33 MHz, 65.9 deg | model bench |
| jitter, 10 kHz to 50 MHz | 5.75 ps | 5.44 ps | 5.92 ps | model bench, estimate on the extracted ring |
| ring figure of merit at 1 MHz | -140.39 dBc/Hz | -143.78 dBc/Hz | -138.00 dBc/Hz | model bench, one ring at its lock point, its line counted as one term |
| lock detector delay and window | 787, 329 ps | 931, 346 ps | 654, 295 ps | lock_delay bench |

The power row counts the PLL's analog blocks on transistors. It leaves out the lane buffers' own draw, which the loop bench puts on a supply of its own, and the control logic nepsync_ctrl, which draws 2.61 mW at the flow's slow corner (sky130_fd_sc_hd ss, 100 C, 1.60 V) and 3.80 mW at its fast corner (ff, -40 C, 1.95 V) by the report_power of the flow's finish step, in `make flow` on commit e10cf3a. That report runs clk and reference_delayed at 100 MHz and fb and feedback_delayed at their constraint of 3.4 ns (294 MHz), with the tool's default switching activity.

The baseline in this table compares skews at different frequencies, because one ring cannot swing the whole spine at 800 MHz through its own coupling gate. The baseline at 800 MHz, with a driver of the four coupling paths' total drive, is the sweep `make sweep-single` (section Sweeps), and CI's row reads the one in band 7.

## Crossings

Each block's shortest bench was run once outside CI at the crossings of the specification's ranges. The ring bench ran on the extracted cell of commit b9771d9 by `signoff sim signoff/nepsync.toml ring` with `--at temp` and `--at vdd`, and at the passive crossings by `signoff sim benches/sweeps/sweeps.toml ring`, whose corners turn the kit's res and cap headers against the transistors. The preset bench ran at ss and -40 C and at the passive crossings on commit adb8a75, with its preset driver on its own 20 uA line, and at ff, 125 C and 1.71 V on commit 0c1ea11, before that line. The bias currents are those of commit 0c1ea11, whose beta multiplier has not changed since. The model bench's figures at the two temperature crossings are in section Loop gain. The pump_match, PFD and divider figures come from the first ring's runs, since those blocks did not change.

| Crossing | Ring: band 7 at 0.45 V, band 0 at 1.25 V, least overlap | Preset return errors, bias current | pump_match, Icp R | PFD reset, delay match | Divider |
|---|---|---|---|---|---|
| ss, -40 C, 1.71 V | 163.2 MHz, 975.0 MHz, 53.9% | within 1.99 mV, **6.81 uA** | 2.17%, 0.290 vdd | 224.8 ps, 1.95 ps | 0 errors of 8 |
| ff, 125 C, 1.71 V | 249.0 MHz, 1279.4 MHz, 67.4% | 0.51 mV from the high level, **16.08 uA** | 2.90%, 0.295 vdd | 189.8 ps, 1.83 ps | 0 errors of 8 |
| ss with res and cap low, 125 C, 1.71 V | 268.5 MHz, 990.7 MHz, 51.4% | within 2.81 mV, **16.43 uA** | 2.77%, 0.292 vdd | 210.2 ps, 4.17 ps | 0 errors of 8 |
| ff with res and cap high, -40 C, 1.89 V | 138.1 MHz, 1436.7 MHz, 68.4% | 0.004 mV from the high level and 1.62 mV from the low, **7.14 uA** | 2.48%, 0.293 vdd | 184.0 ps, 0.32 ps | 0 errors of 8 |

Every ring point oscillated at these four crossings, band 7 stays under 450 MHz at the hot fast one, and band 0 passes 880 MHz at the cold slow one. The bias current leaves the 8.5 to 12.5 uA of the project's rows at all four crossings, as on the earlier cells, and stands in `signoff/pending` as crossing_bias_current. No block stopped working at a crossing. At ff, 125 C and 1.89 V, which is not one of the crossings above, the ring latches (section Ring cell).

## Sweeps

The sweeps that CI has no room for are make targets. Each writes a summary with the command of every run under `build/sweeps/`, failures as well as passes, and simulates the ring that the sign-off configuration names through its ports alone, so each runs unchanged on a new ring. `SWEEP_CORNERS` (tt ss ff), `TUNING_CASES`, `SKEW_SAMPLES` (50), `SKEW_SEED` (20261) and `DRIFT_RATE` (0.1 C/us) narrow or widen a sweep, and `SWEEP_JOBS` (1) sets the cores of each `signoff sim`. `SWEEP_OPTIONS` adds options to every `signoff sim`, say `--schematic` for a ring not drawn yet.

The drift sweep ran on commit ac54653, on the extracted cell of the forced control path, with `SWEEP_JOBS=3`, taking the model bench's parameters from the `signoff sim` runs of commit c4f73e1, and its summary names the joined extraction by the hash 4a3dd3bb01. Every other figure below comes from a run of each target at these defaults on commit 0c1ea11, after `make all`, with no `SWEEP_OPTIONS`, so those runs simulated the extracted third cell of the second ring before its control path was replaced, and they were not run again on the present cell. Each of their summaries names the joined extraction by the hash 57c6f62024. The skew sweep ran on two cores in two calls, tt and then ss with ff, which together are the default run. The times are the shell's `time` on this project's machine of 8 cores, with other simulations running beside the sweeps.

| Target | What it runs | Command | Wall time | CPU time |
|---|---|---|---|---|
| `make sweep-tuning` | the ring bench at tt, ss and ff and at ss with -40 C, ff with 125 C and 1.71 V, ff with res and cap high and ss with res and cap low; the tables in `build/sweeps/tuning/` | `make sweep-tuning` | 14.6 min | 13.7 min |
| `make sweep-skew` | the array bench over 50 mismatch samples at each corner from seed 20261, with percentiles and a text histogram | `make sweep-skew SWEEP_CORNERS=tt SWEEP_JOBS=2`, then `make sweep-skew SWEEP_CORNERS="ss ff" SWEEP_JOBS=2` | 9.4 min at tt, 71.3 min at ss and ff | 17.1 min at tt, 137.8 min at ss and ff |
| `make sweep-start` | the model bench at each corner, then the model's cold start at N = 5 to 8, worst of four divider phases, on its parameters | `make sweep-start` | 13.1 min | 12.4 min |
| `make sweep-drift` | the ring bench at -40, 0, 40, 85 and 125 C at 1.71 V and at -40 C and 1.89 V at each corner, and the model holding the band chosen at -40 C over a ramp to 125 C and back, the band chosen at 125 C over a ramp to -40 C and back, and the band chosen at -40 C and 1.89 V over a fall of the supply to 1.71 V and a ramp to 125 C, at N = 5 to 8 | `make sweep-drift SWEEP_JOBS=3` with the model bench's parameters of commit c4f73e1 in place | about 40 min for the 18 ring runs beside other work, read from the run folders' times; 4.1 min for the model's 36 cases alone | 4.1 min for the model's cases; the ring runs were not timed |
| `make sweep-spine` | the array bench without mismatch on the spine as designed and on a copy with twice its capacitance and half as much resistance again, at each corner | `make sweep-spine` | 8.2 min | 7.8 min |
| `make sweep-single` | one ring driving the whole spine at 800 MHz through a driver of the four coupling paths' total drive, at each corner | `make sweep-single` | 4.1 min | 4.1 min |

| Tuning case (`make sweep-tuning`) | Band 0 at 1.25 V | Band 7 at 0.45 V | Least overlap | Points oscillating | Bands reaching 500, 600, 700, 800 MHz |
|---|---|---|---|---|---|
| tt | 1125.1 MHz | 233.2 MHz | 51.5% | 40 of 40 | 2 to 5, 1 to 3, 0 to 2, 0 and 1 |
| ss | 853.8 MHz | 200.2 MHz | 25.4% | 40 of 40 | 1 and 2, 1, 0, 0 |
| ff | 1452.8 MHz | 287.9 MHz | 62.4% | 40 of 40 | 3 to 7, 2 to 6, 1 to 4, 0 to 3 |
| ss, -40 C | 846.8 MHz | 126.2 MHz | 56.6% | 40 of 40 | 0 to 2, 0 and 1, 0, 0 |
| ff, 125 C, 1.71 V | 1194.9 MHz | 378.6 MHz | 16.1% | 40 of 40 | 5 and 6, 3 and 4, 2 and 3, 2 |
| ff, -40 C, 1.89 V, res and cap high | 1255.8 MHz | 176.0 MHz | 57.1% | 40 of 40 | 1 to 4, 1 to 3, 0 to 2, 0 and 1 |
| ss, 125 C, 1.71 V, res and cap low | 912.4 MHz | 297.0 MHz | 13.9% | 40 of 40 | 3 and 4, 2, 1, 0 |

Every point of every case oscillates, and range_low, range_high and band_overlap hold in each. The least overlap, 13.9%, is at ss with res and cap low. At ss and its two crossings only band 0 reaches 800 MHz, and at ss its 853.8 MHz at 1.25 V is 26.2 MHz short of the 880 MHz that the design review asks of the extracted cell.

| Skew at 800 MHz over 50 mismatch samples from seed 20261 (`make sweep-skew`) | tt | ss | ff |
|---|---|---|---|
| samples with a skew figure | 50 | 50 | 50 |
| samples short of 800 MHz | none | none | none |
| 10th percentile | 1.49 ps | 1.84 ps | 1.13 ps |
| median | 3.31 ps | 4.07 ps | 2.74 ps |
| 90th percentile | 5.47 ps | 7.09 ps | 4.18 ps |
| worst | 7.20 ps | 9.26 ps | 5.81 ps |
| mean | 3.45 ps | 4.36 ps | 2.78 ps |
| without mismatch | 0.06 ps | 0.11 ps | 0.05 ps |

No sample fell short of 800 MHz. The worst, 9.26 ps at ss, is under the limit of 20 ps and the stretch of 10 ps. At ff the runs took about six times as long as at tt and ss, 60.4 min of wall time against 9.4 and 10.9 min.

| Cold start to lock (`make sweep-start`), worst of four divider phases | tt | ss | ff |
|---|---|---|---|
| N = 5 | band 4, 17.20 us | band 2, 17.60 us | band 6, 17.07 us |
| N = 6 | band 2, 17.54 us | band 1, 17.82 us | band 5, 17.20 us |
| N = 7 | band 2, 17.72 us | band 0, 18.01 us | band 3, 17.15 us |
| N = 8 | band 1, 16.75 us | band 0, 17.21 us | band 2, 17.14 us |
| bandwidth over N = 5 to 8 (model bench of the sweep) | 1.73 to 2.88 MHz | 2.04 to 3.74 MHz | 1.87 to 2.40 MHz |
| least phase margin (model bench of the sweep) | 60.4 deg | **51.6 deg** | 61.0 deg |

Every N locked at every corner within the 20 us of cold_start. The model bench runs that the start sweep makes also judge the loop, and at ss the phase margin misses its 55 degrees at N = 6 and 7, where the lock points lie below vpreset and the gain count reads the ring's gain low (Design failures, section "Sweeps").

| Drift at 1.71 V and 0.1 C/us (`make sweep-drift`, commit ac54653) | Band chosen at -40 C, vctrl over the ramp to 125 C and back | Band chosen at 125 C, over the ramp to -40 C and back | Band chosen at -40 C and 1.89 V, over the fall to 1.71 V and the ramp to 125 C |
|---|---|---|---|
| tt, N = 5 | 4, 0.818 to 0.838 V | 4, 0.818 to 0.838 V | 5, 0.864 to 1.120 V |
| tt, N = 6 | 3, 0.885 to 0.910 V | 3, 0.885 to 0.910 V | 3, 0.790 to 0.911 V |
| tt, N = 7 | 2, 0.885 to 0.904 V | 2, 0.885 to 0.904 V | 2, 0.786 to 0.904 V |
| tt, N = 8 | 1, 0.799 to 0.809 V | 1, 0.799 to 0.809 V | 1, 0.734 to 0.809 V |
| ss, N = 5 | 2, 0.652 to 0.706 V | 2, 0.652 to 0.706 V | 3, 0.786 to 1.002 V |
| ss, N = 6 | 1, 0.635 to 0.668 V | 1, 0.635 to 0.668 V | 2, 0.793 to 1.035 V |
| ss, N = 7 | 1, 0.845 to 0.873 V | 1, 0.845 to 0.873 V | 1, 0.741 to 0.874 V |
| ss, N = 8 | 0, 0.708 to 0.721 V | 0, 0.708 to 0.721 V | 0, 0.644 to 0.721 V |
| ff, N = 5 | 6, 0.828 to 0.845 V | 6, 0.828 to 0.845 V | 7, 0.862 to 1.024 V |
| ff, N = 6 | 4, 0.798 to 0.817 V | 4, 0.798 to 0.817 V | 5, 0.849 to 1.013 V |
| ff, N = 7 | 3, 0.821 to 0.842 V | 3, 0.821 to 0.842 V | 4, 0.905 to 1.173 V |
| ff, N = 8 | 2, 0.811 to 0.836 V | 2, 0.811 to 0.836 V | 3, 0.904 to 1.194 V |

Every one of the 36 cases held: lock on every reference cycle, no hold, no cal_fail, and vctrl at least 50 mV inside the window throughout. With the current forced through the diffusion resistor the lock point of a held band moves by 10 to 54 mV over the temperature range, against 0.25 to 0.33 V on the cell before, where a start at -40 C at ss for N = 6 lost lock near 89 C. The least margin, 55.9 mV, is the start at -40 C and 1.89 V at ff for N = 8, which keeps band 3 and rises to 1.194 V as the supply falls to 1.71 V. That start is held for 10 us, past the logic's judgement of lock, and the supply then falls over 100 us, the tuning blended linearly between the table at 1.89 V and the ramp's first.

| Spine (`make sweep-spine`), array bench without mismatch | tt | ss | ff |
|---|---|---|---|
| lock point as designed (band, vctrl) | 1, 0.779 V | 0, 0.749 V | 2, 0.734 V |
| lock point on the loaded spine | 1, 0.810 V | 0, 0.789 V | 2, 0.760 V |
| skew as designed | 0.06 ps | 0.11 ps | 0.05 ps |
| skew on the loaded spine | 0.10 ps | 0.16 ps | 0.06 ps |
| one-ring baseline in band 7 at 0.85 V, as designed | 35.7 ps | 67.8 ps | 22.2 ps |
| one-ring baseline in band 7 at 0.85 V, loaded spine | 65.0 ps | 118.1 ps | 40.7 ps |
| power of the array bench, as designed and loaded | 17.08, 17.74 mW | 13.58, 14.03 mW | 20.85, 21.58 mW |

The loaded spine raises the coupled rings' skew by 30 to 56% and moves the lock point up by 26 to 39 mV in the same band, while one ring alone on it nearly doubles its skew. At ss the loaded spine now locks in band 0, where the earlier ring's schematic found no lock point (Design failures, section "Sweeps").

| One oscillator at 800 MHz against the coupled rings | tt | ss | ff |
|---|---|---|---|
| lock point of the single ring (band, vctrl, frequency) | 1, 0.728 V, 799.9 MHz | 0, 0.667 V, 799.7 MHz | 3, 0.908 V, 799.9 MHz |
| skew, one oscillator driving the spine (`make sweep-single`) | 30.25 ps | 50.95 ps | 19.36 ps |
| skew, coupled rings without mismatch (`make sweep-spine`, spine as designed) | 0.06 ps | 0.11 ps | 0.05 ps |
| skew, coupled rings, worst of 50 mismatch samples (`make sweep-skew`) | 7.20 ps | 9.26 ps | 5.81 ps |

One oscillator driving the spine at 800 MHz leaves 19.36 to 50.95 ps of skew, 420 to 480 times the coupled rings' skew without mismatch and 3.3 to 5.5 times their worst with mismatch.

The passive crossings come from `benches/sweeps/sweeps.toml`, which includes the sign-off configuration and adds the two corners with the kit's res and cap headers turned against the transistors. It lies outside `signoff/`, so `make test` and CI never run it.

The skew sweep's seeds are 202610001 upwards, which CI's seeds of 1 to 8 never meet. A sample that finds no band at 800 MHz stays in the count as a miss with its reason. At 50 samples and three corners the sweep is 153 array runs, 50 samples and the run without mismatch at each corner, and took 155 CPU minutes in all, 17.1 of them at tt.

The drift sweep is the design review's case of band drift. The model takes its pump, filter, preset and delays from the model bench at the corner and its tuning from the five ring bench tables, interpolated in temperature as the die's temperature runs at 0.1 C/us (Loop model, section "Temperature drift"). The band is chosen at 1.71 V at either end of the temperature range, or at -40 C and 1.89 V from a sixth table. A case holds when lock stays asserted on every reference cycle and vctrl stays at least 50 mV inside 0.45 to 1.25 V in the band chosen at the start.

The loaded spine is a copy of the spine cell under `build/sweeps/spine/` with each segment's length in squares raised by half and each capacitor doubled, run through a copy of the sign-off configuration that names it. It stands for a routed neighbour on each side, taken as capacitance to ground. The array bench's own one-ring baseline runs ring 0 alone through its coupling gate in band 7 at 0.85 V, well below 800 MHz.

The one-oscillator baseline at 800 MHz (`benches/sweeps/single.sp`) runs ring 0 with its coupling gate on its own output wire, through a tap buffer into a driver on the spine at tap 0's place, with rings 1 to 3 disabled on the spine as idle loads and every tap read as in the array bench. The band and control search sets tap 0 to 800 MHz. The driver has the same total drive as the four coupling paths of the ring, each an nfet of 8 um and a pfet of 16 um at 0.15 um, so its last stage has an nfet of 32 um and a pfet of 64 um and the stage before it a quarter of those. It is an inverter of the gates' summed widths, not starved as a ring's stage 0 is, so if anything it favours the baseline. The run's supply power counts the whole deck, with the three idle rings, and is not a figure of the baseline.

## Control logic

The control logic nepsync_ctrl is placed and routed on sky130hd by the stock OpenROAD flow at its slow and fast corners (Control logic flow). The routed block is 32,957 um², with 1,527 cells of 14,129 um², 209 of them flops, no routing, antenna or DRC violation, and a worst setup slack of 0.032 ns and hold slack of 0.059 ns at a 5% derate (`signoff sim signoff/nepsync.toml flow` on commit 3188bc2).

![Routed control logic](plots/flow_ctrl.png)

## Views

| View | Files | How it is built |
|---|---|---|
| SPICE netlists of the ten leaf cells, the array and the PLL | `spice/` | hand-written, simulated as they stand |
| drawn ring cell | `layout/ring.tcl` | `make layout`, Magic with the kit's device generators, into `build/layout/ring.gds` |
| extracted ring | none committed | `make extracted`, capacitance only, joined by `layout/merge_fingers.py` into `build/extracted/ring_joined.spice` |
| RTL of the control logic | `rtl/nepsync_ctrl.sv` | synthesisable SystemVerilog, Verilated for the model and the logic bench |
| routed control logic | `flow/` | `make flow`, OpenROAD-flow-scripts into `build/flow` |
| loop model | `model/` | `make`, CMake with the Verilated logic, into `build/model/nepmodel` |

## Plots

![Ring tuning at tt](plots/tuning_tt.png)

![Control voltage from the release of hold at tt](plots/lock_tt.png)

![Phase noise by source at tt](plots/noise_tt.png)

The plots come from the tt runs of the extracted cell of the forced control path: the ring bench's tuning table in `tests/cases/logic/tuning_tt.txt` (`make tables` on commit c4f73e1), the loop bench's settling run from the release of hold (`make lock`, which sets LOOP_TRACE so that the approach keeps vctrl over its whole run, on commit c4f73e1), and the model bench (`signoff sim signoff/nepsync.toml model --corner tt` on commit c4f73e1), whose cold start at N = 8 gives the lower half of the acquisition plot and whose noise by source shows the rings' starving lines as a source of their own. `make plots` redraws them with `doc/plots/plots.gp` from the `signoff sim` runs of the three benches, and `$PYTHON_EXE doc/plots/layout.py` draws the cell from its GDS.
