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

Every analog block is a hand-written SPICE subcircuit on the kit's devices, one block a file in `spice/`. The array (four rings, the spine, four tap buffers and the feedback buffer) and the whole PLL are plain files above them. The control logic, the loop model, the drawn ring cell and the logic's flow come later and stand in `signoff/pending`.

## Results

Every figure below is from the schematic, with junction areas and estimated wire loads. Each comes from the sign-off run (`signoff run signoff/nepsync.toml`) within a run of `.ci/run` on a clean clone, which ran every bench at tt, ss and ff, with eight fixed-seed mismatch samples at each corner for skew. It ended SIGNOFF OPEN, with every failed item on the pending list. The rows and their limits are the specification's.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| lock_typical and lock_every_corner, largest PFD error over the last ten cycles (loop) | 100 ps | 24.0 ps | 32.1 ps | 36.2 ps |
| lock_start, PFD error at the start (loop) | at least 250 ps | 280.1 ps | 279.7 ps | 280.1 ps |
| static_phase_error, schematic rings (loop) | 80 ps at ss | 18.5 ps | 24.1 ps | 26.5 ps |
| power in lock at 800 MHz, all taps loaded (loop) | 20 mW at tt | 11.2 mW | 8.8 mW | 13.5 mW |
| range_low, slowest band at 0.45 V (ring) | at most 500 MHz | 301.9 MHz | 267.8 MHz | 369.2 MHz |
| range_high, fastest band at 1.25 V (ring) | at least 800 MHz | 1158.7 MHz | 896.4 MHz | 1535.6 MHz |
| band_overlap (ring) | at least 10% | 60.6% | 34.3% | 72.5% |
| skew at 800 MHz, worst of eight mismatch samples (array) | 20 ps | 5.9 ps | 7.1 ps | 4.7 ps |
| reference spur (pump) | -35 dBc | -78.0 dBc | -81.7 dBc | -87.6 dBc |

The static phase error row is the specification's at ss with extracted rings. The figure above is the schematic's, and the extracted run stands in `signoff/pending`. The model's rows (bandwidth, phase margin, jitter, cold start, agreement) and the logic's rows are not measured yet.

| Further figure | tt | ss | ff |
|---|---|---|---|
| Kv at the 800 MHz lock point (ring) | 364 MHz/V | 294 MHz/V | 631 MHz/V |
| skew without mismatch, and with one ring's current raised by 2% (array, array_detuned) | 0.06, 0.19 ps | 0.11, 0.27 ps | 0.04, 0.13 ps |
| skew with ring 0 alone driving the spine, band 7 at 0.45 V (array baseline) | 29.5 ps | 56.1 ps | 17.5 ps |
| up and down current match over the window (pump_match) | 2.1% | 2.5% | 2.2% |
| Icp R at code 40 (pump_match) | 0.527 V | 0.501 V | 0.553 V |
| vctrl 2 us after the supply ramp, from vpreset (preset) | 0.0006 mV | 0.0005 mV | 0.0003 mV |
| PFD reset pulse (divider) | 195 ps | 243 ps | 156 ps |

Icp R is 0.2925 vdd at all three corners, so its spread over the corners is the supply's, plus and minus 5%, while the filter's resistor alone moves from 10.0 to 14.4 kOhm. One ring cannot swing the whole spine at 800 MHz, so the one-oscillator baseline runs in the slowest band, near 310 MHz at tt. The ring's gain at tt and ff lies above the 340 MHz/V that the bandwidth budget allows, and is listed as ring_gain.

That run of `.ci/run` took 31.5 minutes of wall time on 8 cores (1893 s), nearly all of it in the sign-off run, whose longest chains are the three loop benches. The benches come to about 250 CPU-minutes, so a 2-core machine would not finish within CI's two hours.

## Commands

| Command | What it does |
|---|---|
| `make` | builds the measurement library and its tool `build/measure/nepmeasure` |
| `make lock` | runs the loop bench at tt: the whole transistor PLL from preset codes with the reference 300 ps off lock, and prints the lock figures (20 minutes on one core) |
| `make test` | runs the unit tests, prints `signoff/pending`, and runs `signoff run` on every configuration in `signoff/` |
| `make bench BENCH=ring CORNER=ss` | one bench at one corner while designing |
| `make plots` | redraws the plots in `doc/plots/` from the tt runs of the ring and loop benches |

`make test` is the project's test command, and CI (`.ci/run`) runs it after installing what it needs.

## Sign-off

The project needs the `signoff` command, which judges every bench figure against the specification's rows at the tt, ss and ff corners, with fixed-seed mismatch where matching matters. Only `SIGNOFF PASS` on its last line is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which lists every row not met yet with its figure or reason, and every part of the specification not built yet.

`signoff/nepsync.limits.toml` is the locked copy of the specification's rows and is never edited here. `signoff/nepsync.toml` includes it, lists the nine leaf cells and the benches, and adds the project's own rows.

| Project row | Figure | Limit |
|---|---|---|
| preset_error | preset.error_mv, vctrl against vpreset 2 us after the supply ramp | 20 mV |
| pump_match | pump_match.match_pct, up and down currents over the control window | 5% |
| skew_detuned | array_detuned.detuned_skew_ps, one ring's current raised by 2% | 20 ps |
| divider_count, divider_cases | divider.errors, divider.cases, N = 5 to 8 at 500 MHz and 1.6 GHz | 0 errors, 8 cases |
| pfd_reset_low, pfd_reset_high | divider.reset_ps, PFD reset pulse | 150 to 250 ps |
| pfd_skew | divider.skew_ps, ref-to-up against fb-to-dn delay | 20 ps |

## Benches

| Bench | What it runs |
|---|---|
| ring | one ring with its tap buffer and lane loads, a quarter of the spine and the feedback buffer, 8 bands by 5 control voltages, each from a static state |
| array | four rings, spine, tap buffers and loads, a control-voltage search to 800 MHz, then skew over 20 cycles at the taps; without mismatch also the one-ring baseline |
| array_detuned | the array with one ring's current raised by 2% |
| pump, pump_match | PFD, pump, buffer and filter in lock at 800 MHz with the ring's gain from the same run, then the pump's match and Icp R |
| preset | bias, filter, preset switch and buffer from a supply ramp |
| divider | the divider at N = 5 to 8 and 500 MHz and 1.6 GHz, and the PFD's reset pulse and delay match |
| loop | the whole transistor PLL: preset search on the array, then the closed loop from the found band and vctrl with the reference 300 ps ahead, for 1 us |
| behavioural | the loop core on transistors with the behavioural oscillator and divider of `benches/behavioural/`, and with the behavioural oscillator and the transistor divider; it has no rows, so `signoff run` leaves it out, and `make behavioural` runs it |

The loop was first closed on the behavioural oscillator and divider, then the divider and the array were swapped in. `doc/failures.md` keeps each failure met on the way, and `doc/design_review.rst` keeps the review's findings with the run that covers each.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | the nine leaf cells, `array.spice` and `pll.spice` |
| benches/ | the benches, with the loop bench's decks in `benches/loop/` and the behavioural stand-ins in `benches/behavioural/` |
| measure/ | the C++ measurement library and its tool, with tests on the synthetic waveforms in `tests/cases/measure/` |
| signoff/ | the locked limits, the configuration and the pending list |
| doc/ | the design review, the failures, the logic's rules and the plots |
