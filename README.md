# nepsync

nepsync is the clock spine of a DDR PHY on SKY130 at 1.8 V. A charge-pump PLL multiplies a 100 MHz reference by N = 5 to 8 and delivers 500 to 800 MHz to four taps along a 3 mm met4 spine. Each tap is a current-starved ring oscillator, and the four rings are tied to the spine, so they injection-lock each other and the taps switch together rather than one edge travelling down the wire. This is the coupled-oscillator clock distribution of Galton, Towne, Rosenberg and Jensen ("Clock distribution using coupled oscillators", sections 2 and 3), carried from discrete RC oscillators on microstrip to rings on a lossy on-chip wire.

```
            ref 100 MHz
                |
             +--v--+  up/dn  +------+ icp  +-------------+ vctrl (shared, held at vpreset while hold)
             | PFD |-------->|  CP  |----->| loop filter |------------------------------+
             +--^--+         | +buf |      +-------------+                              |
                | fb         +------+                                                   |
          +-----+-----+                                                                 v
          |  divider  |<-- feedback buffer <-- spine midpoint          band[2:0], en[3:0]
          |  /5 .. /8 |                                                                 |
          +-----------+      tap0          tap1          tap2          tap3             |
                           ring 0        ring 1        ring 2        ring 3  <----------+
                             |TG           |TG           |TG           |TG
                         ====+=============+======+======+=============+====  spine, 3 mm met4
                            375 um       1125 um  |    1875 um       2625 um
                                               midpoint
```

Every analog block is a hand-written SPICE subcircuit on the kit's devices, one block a file in `spice/`. The array (four rings, the spine, four tap buffers and the feedback buffer) and the whole PLL are plain files above them. The control logic `rtl/nepsync_ctrl.sv` holds the start-up sequence, the band search, the lock detector and the registers (doc/logic.md). The loop model `model/` is an event-driven simulator around the Verilated logic, fed by block runs at each corner (doc/model.md). The ring cell is drawn by a Magic script and extracted (doc/layout.md), and the logic is placed and routed on sky130hd by the stock OpenROAD flow (Control logic flow).

## Results

Every bench that holds a ring simulates the drawn ring cell, extracted with capacitance only; every other block is its schematic with junction areas and estimated wire loads, and the spine is an RC ladder of estimated met4. Each figure below comes from the sign-off run (`signoff run signoff/nepsync.toml`) within `.ci/run` on a clean clone of commit cd5f423 with an empty HOME, which ran every bench at tt, ss and ff, with eight fixed-seed mismatch samples at each corner for skew, and ended SIGNOFF PASS. The rows and their limits are the specification's, and the last rows of the first table are the project's. signoff prints the rows of the ring benches as met "on the schematic", although each run's `netlists/ring.spice` is the joined extraction, headed "extracted by the project".

| Row | Limit | Source | tt | ss | ff |
|---|---|---|---|---|---|
| lock_typical and lock_every_corner, largest PFD error over the last ten cycles (loop, settling run) | 100 ps | schematic core, behavioural oscillator fitted to the extracted ring | 19.8 ps | 18.3 ps | 18.4 ps |
| lock_start, PFD error at the first edge after release (loop, settling run) | at least 250 ps | same | 281.0 ps | 280.8 ps | 280.3 ps |
| static_phase_error, size of the 100-cycle mean in lock (loop, lock run) | 80 ps at ss | transistor PLL with four extracted rings, started in lock | | 13.9 ps | |
| model_agreement, 200 ps step (loop, step run against the model) | 20% | transistor PLL with extracted rings, and model | 9.3% | 11.3% | 4.9% |
| power in lock at 800 MHz, all taps loaded (loop) | 20 mW at tt | analog blocks of the transistor PLL with extracted rings, without the control logic (2.61 mW at the flow's slow corner, below) and the lane buffers' own draw | 19.19 mW | 15.41 mW | 25.57 mW |
| pump code at N = 8 from the logic's gain calibration (pump) | | extracted tuning, Verilated logic | 12 | 18 | 11 |
| bandwidth_low and bandwidth_high, over N = 5 to 8 (model) | 1.5 to 4 MHz | model | 2.22 to 2.59 MHz | 2.74 to 3.31 MHz | 2.05 to 2.33 MHz |
| phase_margin (model) | at least 55 deg | model | 68.3 deg | 65.3 deg | 65.9 deg |
| jitter, 10 kHz to 50 MHz (model, estimate) | 8 ps, stretch 6 ps | model estimate | 5.75 ps | 5.44 ps | 5.92 ps |
| cold_start, to lock asserted, worst N (model) | 20 us | model around the Verilated logic | 17.50 us | 18.23 us | 17.17 us |
| range_low, slowest band at 0.45 V (ring) | at most 500 MHz | extracted | 204.0 MHz | 174.2 MHz | 231.4 MHz |
| range_high, fastest band at 1.25 V (ring) | at least 800 MHz | extracted | 1235.5 MHz | 947.7 MHz | 1580.2 MHz |
| band_overlap (ring) | at least 10% | extracted | 64.4% | 55.1% | 72.0% |
| skew at 800 MHz, worst of eight mismatch samples (array) | 20 ps, stretch 10 ps | extracted rings | 5.52 ps | 6.50 ps | 4.41 ps |
| reference spur, settled closed loop at the logic's code (pump) | -35 dBc | schematic core, behavioural oscillator fitted to the extracted ring | -67.3 dBc | -66.8 dBc | -79.5 dBc |
| flow_violations, flow_setup, flow_hold (flow, no corner) | 0, at least 0 ns, at least 0 ns | routed logic at its slow and fast corners | 0, 0.031 ns, 0.049 ns | | |
| preset_high_error, preset_return_error, preset_low_error, preset_low_return_error, 320 ns after each edge (preset) | 4 mV | schematic | 0.76, 0.78, 1.09, 0.72 mV | 1.33, 1.33, 2.23, 1.25 mV | 0.36, 0.49, 0.93, 0.37 mV |
| logic_bench, logic_cases, logic_reset (logic, no corner) | 0 failures, 5 cases, 0 unknowns | RTL | 0 failures of 217 cases, 6 listed misses, 0 unknowns | | |
| loop_dither, spread of the PFD error over the last 100 cycles (loop, settling run) | 4 ps | schematic core, behavioural oscillator | 0.01 ps | 0.13 ps | 0.01 ps |
| lock_delay_low and lock_delay_high, rising delay (lock_delay) | 350 to 1000 ps | schematic | 786.9 ps | 930.6 ps | 653.5 ps |
| lock_delay_window, up and dn clear to the sampling edge (lock_delay) | at least 270 ps | schematic | 328.7 ps | 346.0 ps | 295.0 ps |

No specification row misses. `signoff/pending` holds the project's own open items: the counted gain against the gain at the lock point, the ring's figure of merit, a latch of the ring at ff, 125 C and 1.89 V, the control block's wiring against its estimate, the short drawing, and the bias current at the crossings. The flow's area and times are those of `signoff sim signoff/nepsync.toml flow` on commit 3188bc2 (Control logic flow, section Results). The ring cell alone is signed off by `signoff run signoff/ring.toml` (DRC, LVS, extraction, its own range row and the layout fault), which ended SIGNOFF PASS in the same run, with a cell of 14789 um². The ring's figure of merit at 1 MHz, its starving line counted as one term, is -140.39, -143.78 and -138.00 dBc/Hz at tt, ss and ff (model bench), against the aim of -150.

The ring's current is vctrl across a force resistor, forced by an amplifier with a native input pair that drives the nstarve line itself (datasheet, section Ring cell). The control lag from vctrl to the ring's frequency is 1.74 to 1.84, 2.79 to 2.95 and 1.11 to 1.18 ns at tt, ss and ff over the lock points of N = 5 to 8 (model bench), and the logic counts the ring's gain on the lock point's side of vpreset, from a lower preset level at 0.363 vdd or the upper one at 0.583 vdd.

The loop's lock rows come from the specification's two runs. The settling run has the transistor PFD, pump, buffers, filter, bias, preset and lock detector delays around a behavioural oscillator and divider fitted to the model bench's tuning at that corner, starts in the preset state with hold released by kit inverters, holds its steps to 20 ps and stops once the mean PFD error of its last 100 cycles has moved less than 2 ps from the 100 before. The whole transistor PLL with four extracted rings runs from the lock point of its free runs, the first from the control voltage where the band's tuning meets 800 MHz and, where the array runs more than 4 MHz off the target, a second from the first's state at a corrected vctrl. At ss a lock run from that state, its reference in phase with fb, settles for 10 cycles and holds 100 in lock, whose mean gives static_phase_error. It runs beside the settling run, and a step run from the same state takes the settling run's static phase and steps the reference by 200 ps after 20 cycles to settle and four in lock. At tt and ff a single run steps after four cycles in lock, whose mean the bench prints as static_phase_ps (10.3 ps at tt, 6.0 ps at ff). The step run ends ten cycles past the model's overshoot peak and gives the count, a correction of the right sign and the step response that the model is compared with. Random jitter is an estimate from .noise and the impulse sensitivity function.

| Power by block in lock at 800 MHz (loop) | tt | ss | ff |
|---|---|---|---|
| each of the four rings | 4.03 mW | 3.14 mW | 5.54 mW |
| of the rings' power, the spine's swing through the coupling gates | 0.71 mW | 0.63 mW | 0.79 mW |
| tap and feedback buffers | 1.95 mW | 1.78 mW | 2.14 mW |
| divider | 0.17 mW | 0.16 mW | 0.18 mW |
| PFD, pump, filter and the lock detector's delays | 0.43 mW | 0.40 mW | 0.50 mW |
| bias and preset buffer | 0.52 mW | 0.49 mW | 0.58 mW |
| analog blocks of the PLL, without the control logic and the lane buffers' own draw | 19.19 mW | 15.41 mW | 25.57 mW |

The analog blocks meet the specification's 20 mW at tt, over the aim of 18 mW: the rings' control amplifiers and replicas add about 0.7 mW over four rings and the preset driver's own line about 0.2 mW.

The figures leave out two draws that an integrator budgets beside them. At each tap the loop bench loads one clkbuf_16 on a supply of its own, with seven more clkbuf_16 inputs and 80 fF of lane wire as capacitance. The tap buffers' drive into these lane loads is counted, and the lane buffers' own draw is not. The control logic nepsync_ctrl, routed by `make flow` on commit e10cf3a (1,528 cells, 209 of them flops), draws 2.61 mW at the flow's slow corner (sky130_fd_sc_hd ss, 100 C, 1.60 V) and 3.80 mW at its fast corner (ff, -40 C, 1.95 V), by the report_power of the flow's finish step. That report runs clk and reference_delayed at 100 MHz and fb and feedback_delayed at their constraint of 3.4 ns (294 MHz), with the tool's default switching activity, since the project gives none. In lock at 800 MHz fb runs at 100 to 160 MHz.

| Further figure | tt | ss | ff |
|---|---|---|---|
| band and vctrl of the 800 MHz lock point (loop, settling run) | 1, 0.742 V | 0, 0.709 V | 3, 0.889 V |
| Kv at the 800 MHz lock point (pump) | 872 MHz/V | 589 MHz/V | 772 MHz/V |
| skew without mismatch, and with one ring 2% fast (array, array_detuned) | 0.07, 0.25 ps | 0.11, 0.38 ps | 0.04, 0.19 ps |
| skew with ring 0 alone driving the spine, band 7 at 0.85 V (array baseline) | 35.8 ps | 67.3 ps | 22.0 ps |
| bias current (preset) | 10.20 uA | 10.30 uA | 10.78 uA |

The one-ring baseline runs in band 7, where ring 0 alone can still swing the whole spine, so it compares skews at different frequencies. The baseline at 800 MHz, one oscillator with a driver of the four coupling paths' total drive, is the sweep `make sweep-single` (Datasheet, section Sweeps).

### Cost of CI

The runs below are `.ci/run` on a clean clone with an empty HOME, with the shell's `times` at the end for the CPU time. Every run but the one marked was on this project's machine of 8 cores (AMD EPYC, one thread a core).

| Commit | Wall time | CPU time | Verdict |
|---|---|---|---|
| 11a71c5 | 1080 s | 98.9 CPU-minutes | SIGNOFF OPEN, the loop bench at ss stopping after its settling run |
| 32ea6b3 | 2076 s | 111.3 CPU-minutes | SIGNOFF OPEN, every bench run to its end |
| bdb7c75 | 2484 s | 177.4 CPU-minutes | SIGNOFF OPEN on nepsync (phase_margin at ss), SIGNOFF PASS on the ring cell |
| c73cdf2 | 1480 s | 142.9 CPU-minutes | SIGNOFF OPEN on nepsync (phase_margin at ss), SIGNOFF PASS on the ring cell |
| 8b340a1, the last landing | 1222 s | 111.7 CPU-minutes | SIGNOFF OPEN on nepsync (phase_margin at ss), SIGNOFF PASS on the ring cell |
| eebca62, on another machine of 8 cores (AMD EPYC) | 1145 s | 103.5 CPU-minutes | SIGNOFF OPEN on nepsync (phase_margin at ss), SIGNOFF PASS on the ring cell |
| 7949ce9 | 1946 s | 189.7 CPU-minutes | SIGNOFF FAIL on nepsync, the shared search swinging about the target at ff (Design failures, section Benches on the forced control path) |
| cd5f423 | 1722 s | 163.8 CPU-minutes | SIGNOFF PASS on nepsync and on the ring cell |
| a5194b6, the drawing script without searches | 1812 s | 170.5 CPU-minutes | SIGNOFF PASS on nepsync and on the ring cell, every sign-off figure as on cd5f423 |
| 7728d95, the same drawing with the script's review mends | 1930 s | 179.9 CPU-minutes | SIGNOFF PASS on nepsync and on the ring cell, every sign-off figure as on cd5f423 |
| 6ebc001, the same drawing from a script of 928 lines | 1575 s | 149.7 CPU-minutes | SIGNOFF PASS on nepsync and on the ring cell, every sign-off figure as on cd5f423 |

CI on commit cd5f423 ends in 28.7 minutes, within the aim of 30, and takes 163.8 CPU-minutes, within the aim of about 200, so a machine of two cores would need about 82 minutes. That is 1.47 times the CPU time and 1.41 times the wall time of the last landing on the same machine. Commit a5194b6 draws the same ring cell from a script without searches (Ring layout, section Script), and its CI run gave the same figures in 1812 s and 170.5 CPU-minutes, 1.04 times the CPU time of cd5f423 on the same machine, where the drawing and every deck are unchanged. Commit 7728d95, whose script draws the same cell again, took 1930 s and 179.9 CPU-minutes, 1.10 times cd5f423's CPU time with nothing that runs changed, which is the spread of this machine between runs. Commit 6ebc001 draws the same cell from a shorter script, whose extracted netlist is byte for byte the one before, and took 1575 s and 149.7 CPU-minutes, 0.91 times cd5f423's CPU time, again with nothing that runs changed. The sign-off run's spec check took 1410 s of it and the planted faults 272 s, and the ring cell's configuration runs beside nepsync's. The three loop benches took 1237 to 1406 s. At ss the lock run, 110 cycles of the whole transistor PLL with four extracted rings, took 1058 CPU seconds against 798 on the last landing, and the model bench, which now measures the control lag at each N and the starving line's noise and gain, took 497 to 594 CPU seconds of block runs a corner, run three times more by the filter_resistor fault.

### Release check

`signoff run signoff/ring.toml --release` and `signoff run signoff/nepsync.toml --release`, run by hand with an empty HOME in a clean clone of commit cd5f423 after `make all`, printed `SIGNOFF PASS ring: 6 passed; not applicable: lef, rebuilt, goals` and `SIGNOFF PASS nepsync: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals`. The nepsync spec check passed 42 of 42 items in 1331 s and the three planted faults were caught in 276 s. The release bars leave nothing open, and every entry of `signoff/pending` is a project item outside the specification's rows.

## Commands

| Command | What it does |
|---|---|
| `make` | builds the measurement library and its tool `build/measure/nepmeasure`, the loop model `build/model/nepmodel` and the logic bench, with Verilator, and the extracted ring |
| `make layout` | draws the ring cell with Magic into `build/layout/ring.gds` |
| `make extracted` | extracts the ring (`signoff extract signoff/ring.toml ring`) into `build/extracted/ring.spice` and joins its parallel fingers into `build/extracted/ring_joined.spice`, which the benches simulate |
| `make test` | runs the unit tests of both and the cases of the flow figures, prints `signoff/pending`, and runs `signoff run` on every configuration in `signoff/` |
| `make bench BENCH=ring CORNER=ss` | one bench at one corner while designing |
| `make lock` | the loop bench at tt (about 15 CPU-minutes), keeping vctrl from the release of hold for the lock plot |
| `make tables` | remakes the logic bench's tuning tables in `tests/cases/logic/` from ring bench runs at tt, ss, ff and two crossings |
| `make flow` | takes the control logic through OpenROAD-flow-scripts on sky130hd into `build/flow`, runs the platform's KLayout DRC on it and prints the flow bench's figures (6.4 CPU-minutes and about 5 minutes on two cores); `$PYTHON_EXE doc/plots/flow.py` draws the routed block's picture |
| `make sweeps` | the recorded sweeps outside CI, each also a target of its own (`make sweep-tuning`, `sweep-skew`, `sweep-start`, `sweep-drift`, `sweep-spine`, `sweep-single`), with their summaries under `build/sweeps/` (Datasheet, section Sweeps) |
| `make plots` | redraws the plots in `doc/plots/` from the tt runs of the ring, loop and model benches (needs gnuplot, Debian's gnuplot-nox, which CI does not install); `$PYTHON_EXE doc/plots/layout.py` draws the ring cell's picture from its GDS with KLayout |

`make test` is the project's test command, and CI (`.ci/run`) runs it after installing what it needs. Verilator, Icarus, ngspice, Magic, Netgen and KLayout come with the machine's image; `.ci/run` installs Debian's packages of the first two only where the image lacks them.

## Sign-off

The project needs the `signoff` command, which judges every bench figure against the specification's rows at the tt, ss and ff corners, with fixed-seed mismatch where matching matters. Only `SIGNOFF PASS` on its last line is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which lists every row not met yet with its figure or reason, and every part of the specification not built yet.

`signoff/nepsync.limits.toml` is the locked copy of the specification's rows and is never edited here. `signoff/nepsync.toml` includes it, lists the ten leaf cells, the benches and three planted faults, and adds the project's own rows. Its ring cell names the drawn layout and the joined extraction. `signoff/ring.toml` signs off the ring cell alone: DRC on the kit's full rules, LVS against `spice/ring.spice`, the extraction, range_high on the extracted ring at tt, ss and ff, and the layout fault.

| Project row | Figure | Limit |
|---|---|---|
| preset_error | preset.error_mv, vctrl against its designed 0.473 vdd 2 us after the supply ramp | 20 mV |
| bias_current_low, bias_current_high | preset.ibias_ua, the bias cell's pump line | 8.5 to 12.5 uA |
| preset_high_error, preset_return_error, preset_low_error, preset_low_return_error, and preset_high_error_cold and preset_low_error_cold at ss and -40 C | preset.high_error_mv, return_error_mv, low_error_mv and low_return_error_mv, vctrl 320 ns after each edge of preset_high and preset_low against 0.583, 0.473 and 0.363 vdd | 4 mV |
| pump_match | pump_match.match_pct, up and down currents over the control window | 5% |
| skew_detuned | array_detuned.detuned_skew_ps, one ring's current raised by 2% | 20 ps |
| divider_count, divider_cases | divider.errors, divider.cases, N = 5 to 8 at 500 MHz and 1.6 GHz | 0 errors, 8 cases |
| pfd_reset_low, pfd_reset_high | divider.reset_ps, PFD reset pulse | 150 to 250 ps |
| pfd_skew | divider.skew_ps, ref-to-up against fb-to-dn delay | 20 ps |
| lock_delay_low, lock_delay_high | lock_delay.delay_ps, reference to reference_delayed, rising | 350 to 1000 ps |
| lock_delay_window | lock_delay.window_ps, later of up and dn falling to the sampling edge | at least 270 ps |

| Planted fault | Patch | Caught by |
|---|---|---|
| filter_resistor | the filter resistor at half its length | bandwidth_low |
| pump_mirror | the pump's sink mirror diode at seven units for eight | pump_match |
| search_comparison | the band search's comparison turned round | logic_bench |
| ring_contact (signoff/ring.toml) | a via on the drain of a bit 0 band switch left out of the drawing | lvs |

## Benches

| Bench | What it runs |
|---|---|
| loop | the block measurements the comparison needs, the settling run from the preset state on the behavioural oscillator and divider, the whole transistor PLL at its lock point, and a 200 ps reference step on transistors compared with the model's step |
| model | the block measurements of the model (tuning of every band, pump codes, PFD, filter, preset, divider delay, control lag, bias gain and the ring's own power, ring noise at 0.1, 1, 10 and 50 MHz from charge kicks and .noise, bias-line and pump noise) and the model's figures |
| logic | the Icarus reset test and the self-checking logic bench around the model, at no corner |
| ring | one ring with its tap buffer and lane loads, a quarter of the spine and the feedback buffer, 8 bands by 5 control voltages, each from a static state |
| array | four rings, spine, tap buffers and loads, the shared band and control search to 800 MHz, then skew over 10 cycles at the taps, every edge after the third; without mismatch also the one-ring baseline |
| array_detuned | the array deck with ring 3's control raised for 2% more frequency |
| pump | one ring's settled tuning in every band at the three preset levels, on which the model's Verilated logic runs its start-up for the band and pump code (`nepmodel start`); the shared search in that band for the lock point and gain; then the transistor PFD, pump, buffer and filter in a closed loop around the behavioural oscillator and divider fitted to it, from the release of hold; the spur from the control voltage 0.4 to 0.6 us later |
| pump_match | the pump's match over the window and Icp R |
| ring_range (signoff/ring.toml) | the extracted ring alone with its loads, band 0 at 1.25 V and band 7 at 0.45 V |
| preset | bias, filter, preset switch and buffer from a supply ramp |
| divider | the divider at N = 5 to 8 and 500 MHz and 1.6 GHz, and the PFD's reset pulse and delay match |
| lock_delay | the lock detector's delay cell driven from the reference through kit inverters into a dfrtp_1 clock pin and 20 fF of wire, beside the PFD at zero phase error; the rising and falling delays, the output edges, when up and dn clear, the window to the sampling edge and the cell's power |
| flow | `flow/run.sh`, the control logic through the stock OpenROAD flow at the slow and fast corners together, with the routing, antenna and DRC violations and the worst setup and hold slack from the flow's reports, at no corner |
| behavioural | the loop core on transistors with the behavioural oscillator and divider; it has no rows, so `signoff run` leaves it out, and `make behavioural` runs it |

`benches/ring_fixture.spice` is the ring with its loads that the ring and ring_range benches share, and `benches/search.sp` is the one band and control search that the array and pump benches include, `benches/model/measure.sh` the block measurements that the loop and model benches share, and `benches/figures.sh` the figure and arithmetic helpers of the loop and pump benches' scripts. `doc/failures.md` keeps each failure met on the way, and `doc/design_review.rst` keeps the review's findings with the run that covers each.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | the ten leaf cells, `array.spice` and `pll.spice` |
| layout/ | the ring cell's Magic script and the finger-joining script for its extraction |
| rtl/ | the control logic |
| flow/ | the control logic's flow settings, constraints and script |
| model/ | the loop model, with its tests and parameter cases in `tests/cases/model/` |
| benches/ | the benches, with the loop's decks in `benches/loop/`, the model's in `benches/model/`, the logic's in `benches/logic/` and the behavioural stand-ins in `benches/behavioural/` |
| measure/ | the C++ measurement library and its tool, with tests on the synthetic waveforms in `tests/cases/measure/` |
| tests/ | the logic bench's tuning tables and plants in `tests/cases/logic/`, and the planted faults in `tests/faults/` |
| signoff/ | the locked limits, the configuration, the ring cell's own configuration and the pending list |
| doc/ | the datasheet, the design review, the failures, the logic and the model, and the plots |
