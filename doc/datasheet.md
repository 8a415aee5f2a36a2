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
| pump_buffer | folded amplifier with nmos and pmos input pairs, the pump's unity-gain buffer and the preset driver |
| loop_filter | 12 kOhm res_high_po, C1 of 30 pF and C2 of 0.5 pF in cap_mim_m3_1, with preset switches on vctrl and on C1 |
| ring | pseudo-differential four-stage current-starved ring with keepers, lightly starved, with a 3-bit band of 3.5 um MIM units (one, two and four a node) switched to ground at their bottom plates; its current is vctrl across one resistor through a native follower, copied at low ratios from degenerated references into the starving lines; an always-on coupling gate to the spine |
| spine | 2 um met4 wire, 3 mm in 40 segments, 70 Ohm and 272 fF end to end |
| tap_buffer | two-stage buffer from the spine side of the coupling gate into the lane loads |
| divider | three-bit TSPC down counter that loads N - 1 after zero, with a static retiming flip-flop on fb |
| bias | beta multiplier with start-up, 10 uA copies for the pumps, a filtered line for the idle spine's hold, and vpreset_ref at 0.473 vdd |
| lock_delay | a poly resistor into a half-size copy of the PFD's reset inverter, then two inverters, so its rising delay tracks the PFD's latency and reset pulse over the corners; two instances delay ref and fb for the lock detector |

## Ring cell

The ring is drawn by layout/ring.tcl from the kit's device generators and hand-drawn wiring (doc/layout.md). The cell is 190.7 by 74.2 um, 14146 um², with zero DRC errors on the kit's full rules and an LVS match against spice/ring.spice (`signoff run signoff/ring.toml`). Four rings take 0.057 mm². The tap buffers and the feedback buffer are not drawn, so the array's area is known only as that and their schematic sizes; the spine is 3 mm of 2 um met4 above the array. The spine stays an RC ladder of estimated met4 resistance and capacitance in every bench, not an extracted wire.

![Ring cell layout](plots/layout_ring.png)

Every bench of signoff/nepsync.toml that holds a ring simulates the extracted cell, with capacitance only, from build/extracted/ring_joined.spice (`make extracted`). The drawing also shortened the V-to-I's resistor units from 32.3 to 28 um, so the table compares the schematic ring with its estimated loads and 32.3 um units (sign-off run before the drawing) with the extracted ring and 28 um units (sign-off run of the drawn ring, with the power and Kv of the extracted ring from the sign-off run of commit 32ea6b3).

| Figure | Schematic tt | Schematic ss | Schematic ff | Extracted tt | Extracted ss | Extracted ff |
|---|---|---|---|---|---|---|
| band 7 at 0.45 V (ring bench) | 324.8 MHz | 396.5 MHz | 339.3 MHz | 246.1 MHz | 236.8 MHz | 268.0 MHz |
| band 0 at 1.25 V (ring bench) | 1140.3 MHz | 972.7 MHz | 1405.8 MHz | 982.7 MHz | 805.5 MHz | 1188.3 MHz |
| band overlap (ring bench) | 49.3% | 43.3% | 50.6% | 50.2% | 47.8% | 51.4% |
| band and Kv at the 800 MHz lock point (array, pump) | 3, 484 MHz/V | 1, 412 MHz/V | 4, 611 MHz/V | 0, 545 MHz/V | 0, 246 MHz/V | 3, 566 MHz/V |
| skew, worst of eight mismatch samples (array) | 4.85 ps | 6.20 ps | 3.85 ps | 7.93 ps | 7.38 ps of seven | 6.13 ps |
| power at 800 MHz (loop) | 19.30 mW | 18.16 mW | 20.55 mW | 22.85 mW | 22.86 mW | 24.31 mW |
| control lag (model) | 3.43 ns | 3.74 ns | 3.23 ns | 3.33 ns | 4.21 ns | 2.63 ns |

The drawn ring nodes carry about twice the wiring that the schematic estimated, so the ring is slower and draws more power at 800 MHz. At ss band 0 tops out just above 800 MHz, the loop locks at 1.21 V where the gain has fallen to 246 MHz/V, and one mismatch sample found no band at 800 MHz. The loop now settles there (its earlier dither came from the simulator's step, doc/failures.md). The skew sample and the power stand in `signoff/pending` with their figures.

| Node | a0n | a1n | a2n | a3n | b0n | b1n | b2n | b3n |
|---|---|---|---|---|---|---|---|---|
| Estimated wire load, fF | 14 | 6 | 7 | 11 | 12 | 6 | 7 | 11 |
| Extracted wiring, fF | 24.4 | 13.8 | 17.0 | 23.2 | 28.1 | 14.0 | 16.3 | 24.1 |

The extracted cell holds 2350 fF of wiring in all (signoff's figure ring.wiring_fF).

## Operation

At reset the logic holds vctrl and C1 at vpreset (0.473 vdd), waits 120 reference cycles, enables the rings 16 cycles apart and searches the band by counting fb over 64-cycle windows, most significant bit first, then compares the result with the next slower band and keeps the nearer, the slower band's distance weighed four times, since the ring tunes about three times as far below vpreset as above it. With hold still high it then measures the ring's gain in the chosen band. It raises preset_high, which moves vctrl to 0.583 vdd, counts fb over 256 cycles after a wait of 32, lowers it again and counts over another 256 cycles at vpreset. The pump code is round(k x 200 / difference) for the difference of the two counts. It then releases hold, and lock is asserted once a 128-cycle count is within one and the PFD has been quiet for 512 cycles. up is sampled at the reference delayed by the lock detector's delay cell and dn at fb delayed by a second instance of it (654, 787 and 931 ps at ff, tt and ss), so a sample is clean only while fb lags or leads by less than 295 to 346 ps. In the logic bench's scan a ring slipping once in 14,722 reference cycles or faster, in either direction, never raises lock at any corner's delay, at any reference duty from 10 to 90%. cal_fail is set, and the loop held at vpreset, when lock is not held 8 us after release, or when a lock lost after that is not regained within 800 cycles. A write of N, of the band override or of the restart bit reruns the sequence with the registers kept. The pump gain k is 2 at reset, and a write of k recomputes the code from the kept difference.

## Loop gain

The ring's band is set by switched resistor legs of its V-to-I, so every band tunes by about the same ratio, but the gain still grows with frequency and with the process, from 235 MHz/V at ss and 500 MHz to 579 MHz/V at ff and 800 MHz. With icp = 3 N the bandwidth followed it from 1.39 to 3.66 MHz. The logic therefore measures the gain in the chosen band by counting fb over 256 cycles at 0.583 vdd and at 0.473 vdd. The difference of the counts is Kv dV x 256 x 10 ns / N, so the code round(k x 200 / difference) is k N scaled by the nominal over the measured gain, and the bandwidth no longer follows Kv. The table gives the gain, code, bandwidth and margin at each lock point that the search picks (model bench in the sign-off run before the ring was drawn, on the schematic ring, with the measured control lag and C2 of 0.5 pF; on the extracted ring the bandwidth spans 1.76 to 2.81 MHz and the margin is at least 65.7 degrees, see the README). Where the divider's phase at the start moves the difference by a count, the model runs both codes and the table gives the first.

| Corner | N = 5 | N = 6 | N = 7 | N = 8 |
|---|---|---|---|---|
| tt | band 6, 320 MHz/V, code 19, 2.53 MHz, 66.8 deg | band 5, 386 MHz/V, code 19, 2.54 MHz, 66.8 deg | band 4, 436 MHz/V, code 19, 2.46 MHz, 66.9 deg | band 2, 545 MHz/V, code 18, 2.55 MHz, 66.8 deg |
| ss | band 6, 236 MHz/V, code 26, 2.40 MHz, 67.5 deg | band 4, 355 MHz/V, code 21, 2.44 MHz, 67.4 deg | band 3, 373 MHz/V, code 24, 2.50 MHz, 67.2 deg | band 1, 406 MHz/V, code 26, 2.58 MHz, 66.9 deg |
| ff | band 7, 297 MHz/V, code 19, 2.50 MHz, 65.1 deg | band 6, 410 MHz/V, code 17, 2.57 MHz, 65.2 deg | band 5, 503 MHz/V, code 17, 2.69 MHz, 65.2 deg | band 4, 579 MHz/V, code 17, 2.71 MHz, 65.2 deg |

The spread over N and the corners is now 1.13 to 1, and the least margin 65.1 degrees at ff. With icp = k N, k = 4 had put the bandwidth at 4.23 MHz at tt and N = 8 while k = 3 left ss and N = 5 below 1.5 MHz; the gain count removes that trade.

The specification's ring has a 3-bit capacitor band. We tried it first, with V-to-I legs switched in proportion to the capacitors, and it spread the gain 4.5 to 1 over the corners (doc/failures.md), so the band is now set by the V-to-I. The capacitor band stands in `signoff/pending` until the ring's next revision settles the choice.

## Results

The README's results table is the datasheet's, from the sign-off run within `.ci/run` on a clean clone of commit 32ea6b3 (SIGNOFF OPEN), with the power of each block. Every figure there names its bench, and whether it comes from the model, the schematic or the extracted ring; every bench that holds a ring runs the extracted cell, and every other block is still its schematic with estimated wire loads. Random jitter is an estimate from .noise and the impulse sensitivity function of charge kicks in one transient, since ngspice has no periodic noise analysis and its devices are silent in transient.

| Row | tt | ss | ff | Source |
|---|---|---|---|---|
| skew at 800 MHz, coupled rings, worst of eight mismatch samples | 7.94 ps | 7.27 ps of seven | 6.09 ps | array bench, extracted rings, 800 MHz |
| skew with ring 0 alone driving the spine | 25.5 ps | 46.5 ps | 16.1 ps | array bench baseline without mismatch, band 7 at 0.45 V (about 240 to 270 MHz) |
| power at 800 MHz, all taps loaded | 22.85 mW | 22.86 mW | 24.31 mW | loop bench, whole transistor PLL with extracted rings |
| jitter, 10 kHz to 50 MHz | 11.45 ps | 8.79 ps | 14.04 ps | model bench, estimate on the extracted ring, ring noise at 0.1, 1, 10 and 50 MHz |
| ring figure of merit at 1 MHz | -134.0 dBc/Hz | -136.8 dBc/Hz | -131.4 dBc/Hz | model bench, one ring at its lock point |
| lock detector delay and window | 787, 329 ps | 931, 346 ps | 654, 295 ps | lock_delay bench |

The baseline in this table compares skews at different frequencies, because one ring cannot swing the whole spine at 800 MHz through its own coupling gate. The baseline at 800 MHz, with a driver of the four coupling paths' total drive, is the sweep `make sweep-single` (section "Sweeps"), and CI's row still reads the one in band 7. The crossings below were run on the schematic ring before the drawing, except where the table names the extracted ring.

## Crossings

Each block's shortest bench was run once outside CI at the crossings of the specification's ranges, by `signoff sim signoff/nepsync.toml BENCH --corner C --at temp=T --at vdd=V` for temperature and supply, and by a copy of the bench under the kit's header for the passives against the transistors. The ring figures come from the present ring except where the table says so.

| Crossing | Ring: fmin, fmax, overlap | pump_match, Icp R | PFD reset, delay match | Divider | Preset error, bias current |
|---|---|---|---|---|---|
| ss, -40 C | 187.4 MHz, 882.3 MHz, 53.8% | 2.17%, 0.290 vdd | 224.8 ps, 1.95 ps | 0 errors of 8 | 0.29 mV, 6.81 uA |
| ff, 125 C, 1.71 V | the bench fails: band 7 at 0.45 V starts in a fast mode at 834.7 MHz (0.65 V gives 501.9 MHz) | 2.90%, 0.295 vdd | 189.8 ps, 1.83 ps | 0 errors of 8 | 0.70 mV, 16.08 uA |
| ss, -40 C, extracted ring | 159.4 MHz, 765.6 MHz; no band reaches 800 MHz | | | | |
| ff, 125 C, 1.71 V, extracted ring | band 7 does not start at 0.45 and 0.65 V, band 6 gives 394.9 MHz at 0.45 V; 1100.9 MHz | | | | |
| ff with res and cap high | 349.2 MHz, 1246.0 MHz, 47.7% (ring before the control-path change) | 2.48%, 0.293 vdd | 184.0 ps, 0.32 ps | 0 errors of 8 | 0.03 mV, 7.14 uA |
| ss with res and cap low | 456.2 MHz, 1122.8 MHz, 45.6% (ring before the control-path change) | 2.77%, 0.292 vdd | 210.2 ps, 4.17 ps | 0 errors of 8 | 0.86 mV, 16.43 uA |

The ring's fast mode at the hot, fast, low-supply crossing and the bias current's spread at the crossings stand in `signoff/pending`. Before the control-path change the same ring gave 494.3 MHz, 1289.0 MHz and 44.3% at ff, 125 C and 1.71 V, so the range there held. The passive crossings of the present ring were not run. The extracted ring's rows come from `signoff sim signoff/nepsync.toml ring` at those crossings after the drawing, and both of its failures stand in `signoff/pending`.

## Sweeps

The sweeps that CI has no room for are make targets. Each writes a summary with the command of every run under `build/sweeps/`, failures as well as passes, and simulates the ring that the sign-off configuration names through its ports alone, so each runs unchanged on a new ring. `SWEEP_CORNERS` (tt ss ff), `TUNING_CASES`, `SKEW_SAMPLES` (50), `SKEW_SEED` (20261) and `DRIFT_RATE` (0.1 C/us) narrow or widen a sweep, and `SWEEP_JOBS` (1) sets the cores of each `signoff sim`. `SWEEP_OPTIONS` adds options to every `signoff sim`, say `--schematic` for a ring not drawn yet.

Every figure below comes from a run of each target at these defaults on commit 0c1ea11, after `make all`, with no `SWEEP_OPTIONS`, so every run simulated the extracted third cell of the second ring (Ring layout, section "Extracted ring"). Each summary names the joined extraction by the hash 57c6f62024. The skew sweep ran on two cores in two calls, tt and then ss with ff, which together are the default run. The times are the shell's `time` on this project's machine of 8 cores, with other simulations running beside the sweeps.

| Target | What it runs | Command | Wall time | CPU time |
|---|---|---|---|---|
| `make sweep-tuning` | the ring bench at tt, ss and ff and at ss with -40 C, ff with 125 C and 1.71 V, ff with res and cap high and ss with res and cap low; the tables in `build/sweeps/tuning/` | `make sweep-tuning` | 14.6 min | 13.7 min |
| `make sweep-skew` | the array bench over 50 mismatch samples at each corner from seed 20261, with percentiles and a text histogram | `make sweep-skew SWEEP_CORNERS=tt SWEEP_JOBS=2`, then `make sweep-skew SWEEP_CORNERS="ss ff" SWEEP_JOBS=2` | 9.4 min at tt, 71.3 min at ss and ff | 17.1 min at tt, 137.8 min at ss and ff |
| `make sweep-start` | the model bench at each corner, then the model's cold start at N = 5 to 8, worst of four divider phases, on its parameters | `make sweep-start` | 13.1 min | 12.4 min |
| `make sweep-drift` | the ring bench at -40, 0, 40, 85 and 125 C at 1.71 V at each corner, and the model holding the band chosen at -40 C over a ramp to 125 C and back, and the band chosen at 125 C over a ramp to -40 C and back, at N = 5 to 8 | `make sweep-drift`, after the start sweep, whose model bench runs it takes | 30.5 min | 30.0 min |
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

| Drift at 1.71 V and 0.1 C/us (`make sweep-drift`) | Band chosen at -40 C, vctrl over the ramp to 125 C and back | Band chosen at 125 C, vctrl over the ramp to -40 C and back |
|---|---|---|
| tt, N = 5 | 3, 0.595 to 0.881 V, held | 4, 0.905 to 1.239 V, held |
| tt, N = 6 | 2, 0.627 to 0.919 V, held | 2, 0.627 to 0.919 V, held |
| tt, N = 7 | 1, 0.579 to 0.843 V, held | 1, 0.579 to 0.843 V, held |
| tt, N = 8 | 0, 0.474 to 0.729 V, held | 1, 0.860 to 1.135 V, held |
| ss, N = 5 | 1, 0.455 to 0.743 V, held | 2, 0.721 to 1.047 V, held |
| ss, N = 6 | **0, down to 0.250 V, lost near 89 C** | 1, 0.671 to 0.986 V, held |
| ss, N = 7 | 0, 0.567 to 0.829 V, held | 0, 0.567 to 0.829 V, held |
| ss, N = 8 | 0, 0.820 to 1.067 V, held | 0, 0.820 to 1.067 V, held |
| ff, N = 5 | 5, 0.567 to 0.821 V, held | 6, 0.776 to 1.030 V, held |
| ff, N = 6 | 3, 0.482 to 0.739 V, held | 4, 0.704 to 0.961 V, held |
| ff, N = 7 | 2, 0.498 to 0.749 V, held | 3, 0.768 to 1.003 V, held |
| ff, N = 8 | 2, 0.752 to 0.979 V, held | 2, 0.752 to 0.979 V, held |

23 of the 24 cases held. At ss the cold start at -40 C for N = 6 kept band 0, whose lock point at 0.664 V left the bottom of the window near 89 C as the die warmed, so lock was lost and the logic set cal_fail, while the start at 125 C chose band 1, which spans 600 MHz over the whole range (Design failures, section "Sweeps"). N = 8 at ss, which missed both ways on the first ring, holds in band 0. The cases nearest the window's ends are tt with N = 5 from 125 C, up to 1.239 V, and tt with N = 8 from -40 C, down to 0.474 V.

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

The drift sweep is the design review's case of band drift. The model takes its pump, filter, preset and delays from the model bench at the corner and its tuning from the five ring bench tables, interpolated in temperature as the die's temperature runs at 0.1 C/us (Loop model, section "Temperature drift"). A case holds when lock stays asserted on every reference cycle of the ramp and vctrl stays inside 0.45 to 1.25 V in the band chosen at the start. The band is chosen at 1.71 V at either end of the temperature range. A band chosen at -40 C and 1.89 V that then warms at 1.71 V needs a sixth table and was not run.

The loaded spine is a copy of the spine cell under `build/sweeps/spine/` with each segment's length in squares raised by half and each capacitor doubled, run through a copy of the sign-off configuration that names it. It stands for a routed neighbour on each side, taken as capacitance to ground. The array bench's own one-ring baseline runs ring 0 alone through its coupling gate in band 7 at 0.85 V, well below 800 MHz.

The one-oscillator baseline at 800 MHz (`benches/sweeps/single.sp`) runs ring 0 with its coupling gate on its own output wire, through a tap buffer into a driver on the spine at tap 0's place, with rings 1 to 3 disabled on the spine as idle loads and every tap read as in the array bench. The band and control search sets tap 0 to 800 MHz. The driver has the same total drive as the four coupling paths of the ring, each an nfet of 8 um and a pfet of 16 um at 0.15 um, so its last stage has an nfet of 32 um and a pfet of 64 um and the stage before it a quarter of those. It is an inverter of the gates' summed widths, not starved as a ring's stage 0 is, so if anything it favours the baseline. The run's supply power counts the whole deck, with the three idle rings, and is not a figure of the baseline.

## Plots

![Ring tuning at tt](plots/tuning_tt.png)

![Control voltage from the release of hold at tt](plots/lock_tt.png)

![Phase noise by source at tt](plots/noise_tt.png)

The plots come from the tt runs of the extracted ring: the ring bench (`signoff sim signoff/nepsync.toml ring --corner tt`), and the loop bench's settling run and the model bench of the sign-off run of the drawn ring; they were not redrawn after the model bench's noise offsets changed, so the phase-noise plot shows the earlier two-offset estimate. `make plots` redraws them with `doc/plots/plots.gp` from the `signoff sim` runs of the three benches.
