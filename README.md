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

Every analog block is a hand-written SPICE subcircuit on the kit's devices, one block a file in `spice/`. The array (four rings, the spine, four tap buffers and the feedback buffer) and the whole PLL are plain files above them. The control logic `rtl/nepsync_ctrl.sv` holds the start-up sequence, the band search, the lock detector and the registers (doc/logic.md). The loop model `model/` is an event-driven simulator around the Verilated logic, fed by block runs at each corner (doc/model.md). The drawn ring cell and the logic's flow come later and stand in `signoff/pending`.

## Results

Every figure below is from the schematic, with junction areas and estimated wire loads, or from the model where the row says so; none is from an extracted layout. Each comes from the sign-off run (`signoff run signoff/nepsync.toml`) within a run of `.ci/run` on a clean clone of the commit that ran the block measurements four at a time, which ran every bench at tt, ss and ff, with eight fixed-seed mismatch samples at each corner for skew. That run ended SIGNOFF OPEN, with every failing item on the pending list. The rows and their limits are the specification's.

| Row | Limit | Source | tt | ss | ff |
|---|---|---|---|---|---|
| lock_typical and lock_every_corner, largest PFD error over the last ten cycles (loop, settling run) | 100 ps | schematic core, behavioural oscillator | 23.3 ps | 20.8 ps | 18.2 ps |
| lock_start, PFD error at the first edge after release (loop, settling run) | at least 250 ps | schematic core, behavioural oscillator | 283.1 ps | 279.6 ps | 281.9 ps |
| static_phase_error (loop, settling run) | 80 ps at ss | schematic core, behavioural oscillator | 16.7 ps | 0.4 ps | 17.1 ps |
| model_agreement, 200 ps step (loop, step run against the model) | 20% | schematic PLL and model | 8.4% | 14.8% | 6.0% |
| power in lock at 800 MHz, all taps loaded (loop, step run) | 20 mW at tt | schematic | 19.30 mW | 18.16 mW | 20.55 mW |
| pump code at N = 8 from the logic's gain calibration (loop, model step run) | | schematic tuning, Verilated logic | 18 | 26 | 17 |
| bandwidth_low and bandwidth_high, over N = 5 to 8 (model) | 1.5 to 4 MHz | model | 2.46 to 2.69 MHz | 2.40 to 2.68 MHz | 2.50 to 2.71 MHz |
| phase_margin (model) | at least 55 deg | model | 66.6 deg | 66.6 deg | 65.1 deg |
| jitter, 10 kHz to 50 MHz (model, estimate) | 8 ps | model estimate | **11.8 ps** | **9.6 ps** | **15.7 ps** |
| cold_start, to lock asserted (model) | 20 us | model | 16.54 us | 16.56 us | 16.54 us |
| range_low, slowest band at 0.45 V (ring) | at most 500 MHz | schematic | 324.8 MHz | 396.5 MHz | 339.3 MHz |
| range_high, fastest band at 1.25 V (ring) | at least 800 MHz | schematic | 1140.3 MHz | 972.7 MHz | 1405.8 MHz |
| band_overlap (ring) | at least 10% | schematic | 49.3% | 43.3% | 50.6% |
| skew at 800 MHz, worst of eight mismatch samples (array) | 20 ps | schematic | 4.85 ps | 6.20 ps | 3.85 ps |
| reference spur, settled closed loop (pump) | -35 dBc | schematic core, behavioural oscillator | -87.2 dBc | -82.1 dBc | -83.2 dBc |
| preset_high_error and preset_return_error, 320 ns after each edge (preset) | 4 mV | schematic | 0.22, 0.86 mV | 0.44, 0.69 mV | 0.14, 0.41 mV |
| logic_bench, logic_cases, logic_reset (logic, no corner) | 0 failures, 5 cases, 0 unknowns | RTL | 0 failures of 91 cases, 0 unknowns | | |

The jitter row misses and stands in `signoff/pending` with its reason; the flow's rows are not built yet. The stretch rows print the same figures (skew 6.20 ps against 10 ps is met, jitter against 6 ps is not). preset_high_error also holds at ss and -40 C, 0.21 mV.

The loop's lock rows come from the specification's two runs, since one transistor run from release to settled would exceed 30 minutes a corner. The settling run has the transistor PFD, pump, buffers, filter, bias and preset around a behavioural oscillator and divider fitted to the model bench's tuning at that corner, and starts in the preset state with hold released by kit inverters. The whole transistor PLL then runs from the settled lock point through a 200 ps reference step, which shows the count, a correction of the right sign, the power and the step response that the model is compared with. Random jitter is an estimate from .noise and the impulse sensitivity function, and the static phase error row of the specification, with extracted rings, stands in `signoff/pending`.

| Further figure | tt | ss | ff |
|---|---|---|---|
| band and vctrl of the 800 MHz lock point (array) | 3, 0.914 V | 1, 0.824 V | 4, 0.832 V |
| Kv at the 800 MHz lock point (pump) | 484 MHz/V | 412 MHz/V | 611 MHz/V |
| control lag from vctrl to the ring frequency (model) | 3.43 ns | 3.74 ns | 3.23 ns |
| skew without mismatch, and with one ring 2% fast (array, array_detuned) | 0.06, 0.15 ps | 0.10, 0.28 ps | 0.04, 0.08 ps |
| skew with ring 0 alone driving the spine, band 7 at 0.45 V (array baseline) | 15.0 ps | 31.0 ps | 14.4 ps |
| up and down current match over the window (pump_match) | 2.1% | 2.5% | 2.2% |
| Icp R at code 40 (pump_match) | 0.527 V | 0.501 V | 0.553 V |
| vctrl against 0.473 vdd 2 us after the supply ramp, and the bias current (preset) | 0.10 mV, 10.20 uA | 0.24 mV, 10.30 uA | 0.04 mV, 10.78 uA |
| PFD reset pulse (divider) | 195 ps | 243 ps | 156 ps |

The ring's gain grows with frequency and with the process, so with icp = 3 N the bandwidth ran from 1.39 to 3.66 MHz. The logic now counts the chosen band at two preset levels, 0.473 and 0.583 vdd, and sets the pump code to round(3 x 200 / difference), which holds the bandwidth at 2.40 to 2.71 MHz over N and the corners. C2 fell from 1.0 to 0.5 pF, which raised the least phase margin from 58.8 to 65.1 degrees. The datasheet gives the gain and code at every lock point.

The whole `.ci/run` of the results above took 685 s of wall time on 8 cores, with the spec check at 449 s and the fault check at 215 s, and 66 CPU-minutes of user time (the shell's `times` at its end), within the aims of 30 minutes and about 200 CPU-minutes. The run before it took 2554 s and 241 CPU-minutes. Since then the block measurements run four at a time, which cut the model bench at tt from 156 to 108 s of wall time when run alone, and the fault check reruns that bench at every corner. That explains only part of the difference, and we have not found the rest. From the CPU time, a machine of two cores would need about 35 minutes.

## Commands

| Command | What it does |
|---|---|
| `make` | builds the measurement library and its tool `build/measure/nepmeasure`, the loop model `build/model/nepmodel` and the logic bench, with Verilator |
| `make test` | runs the unit tests of both, prints `signoff/pending`, and runs `signoff run` on every configuration in `signoff/` |
| `make bench BENCH=ring CORNER=ss` | one bench at one corner while designing |
| `make lock` | the loop bench at tt (about 11 CPU-minutes) |
| `make tables` | remakes the logic bench's tuning tables in `tests/cases/logic/` from ring bench runs at tt, ss, ff and two crossings |
| `make plots` | redraws the plots in `doc/plots/` from the tt runs of the ring, loop and model benches (needs gnuplot, Debian's gnuplot-nox, which CI does not install) |

`make test` is the project's test command, and CI (`.ci/run`) runs it after installing what it needs. Verilator, Icarus and ngspice come with the machine's image; `.ci/run` installs Debian's packages of the first two only where the image lacks them.

## Sign-off

The project needs the `signoff` command, which judges every bench figure against the specification's rows at the tt, ss and ff corners, with fixed-seed mismatch where matching matters. Only `SIGNOFF PASS` on its last line is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which lists every row not met yet with its figure or reason, and every part of the specification not built yet.

`signoff/nepsync.limits.toml` is the locked copy of the specification's rows and is never edited here. `signoff/nepsync.toml` includes it, lists the nine leaf cells, the benches and three planted faults, and adds the project's own rows.

| Project row | Figure | Limit |
|---|---|---|
| preset_error | preset.error_mv, vctrl against its designed 0.473 vdd 2 us after the supply ramp | 20 mV |
| bias_current_low, bias_current_high | preset.ibias_ua, the bias cell's pump line | 8.5 to 12.5 uA |
| pump_match | pump_match.match_pct, up and down currents over the control window | 5% |
| skew_detuned | array_detuned.detuned_skew_ps, one ring's current raised by 2% | 20 ps |
| divider_count, divider_cases | divider.errors, divider.cases, N = 5 to 8 at 500 MHz and 1.6 GHz | 0 errors, 8 cases |
| pfd_reset_low, pfd_reset_high | divider.reset_ps, PFD reset pulse | 150 to 250 ps |
| pfd_skew | divider.skew_ps, ref-to-up against fb-to-dn delay | 20 ps |

| Planted fault | Patch | Caught by |
|---|---|---|
| filter_resistor | the filter resistor at half its length | bandwidth_low |
| pump_mirror | the pump's sink mirror diode at seven units for eight | pump_match |
| search_comparison | the band search's comparison turned round | logic_bench |

## Benches

| Bench | What it runs |
|---|---|
| loop | the block measurements the comparison needs, the settling run from the preset state on the behavioural oscillator and divider, the whole transistor PLL at its lock point, and a 200 ps reference step on transistors compared with the model's step |
| model | the block measurements of the model (tuning of every band, pump codes, PFD, filter, preset, divider delay, control lag, coupling, ring noise from charge kicks and .noise, bias-line and pump noise) and the model's figures |
| logic | the Icarus reset test and the self-checking logic bench around the model, at no corner |
| ring | one ring with its tap buffer and lane loads, a quarter of the spine and the feedback buffer, 8 bands by 5 control voltages, each from a static state |
| array | four rings, spine, tap buffers and loads, the shared band and control search to 800 MHz, then skew over 20 cycles at the taps; without mismatch also the one-ring baseline |
| array_detuned | the array deck with ring 3's control raised for 2% more frequency |
| pump | the shared search on one ring for the lock point and gain, then the transistor PFD, pump, buffer and filter in a closed loop around the behavioural oscillator and divider fitted to it, from the release of hold; the spur from the control voltage 0.4 to 0.6 us later |
| pump_match | the pump's match over the window and Icp R |
| preset | bias, filter, preset switch and buffer from a supply ramp |
| divider | the divider at N = 5 to 8 and 500 MHz and 1.6 GHz, and the PFD's reset pulse and delay match |
| behavioural | the loop core on transistors with the behavioural oscillator and divider; it has no rows, so `signoff run` leaves it out, and `make behavioural` runs it |

`benches/search.sp` is the one band and control search that the array and pump benches include, and `benches/model/measure.sh` the block measurements that the loop and model benches share. `doc/failures.md` keeps each failure met on the way, and `doc/design_review.rst` keeps the review's findings with the run that covers each.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | the nine leaf cells, `array.spice` and `pll.spice` |
| rtl/ | the control logic |
| model/ | the loop model, with its tests and parameter cases in `tests/cases/model/` |
| benches/ | the benches, with the loop's decks in `benches/loop/`, the model's in `benches/model/`, the logic's in `benches/logic/` and the behavioural stand-ins in `benches/behavioural/` |
| measure/ | the C++ measurement library and its tool, with tests on the synthetic waveforms in `tests/cases/measure/` |
| tests/ | the logic bench's tuning tables and plants in `tests/cases/logic/`, and the planted faults in `tests/faults/` |
| signoff/ | the locked limits, the configuration and the pending list |
| doc/ | the datasheet, the design review, the failures, the logic and the model, and the plots |
