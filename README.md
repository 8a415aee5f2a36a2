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

Every figure below is from the schematic, with junction areas and estimated wire loads, and names the run that made it. The rows and their limits are the specification's. Figures from the CI run are in the last CI report and in `build/signoff/nepsync/report.json` after `make test`.

| Row | Limit | tt | Run |
|---|---|---|---|
| lock_typical, largest PFD error over the last ten cycles | 100 ps | 24.0 ps | loop bench, tt |
| lock_start, PFD error at the start | at least 250 ps | 280.1 ps | loop bench, tt |
| static phase error (schematic, not the extracted rows' figure) | 80 ps at ss | 18.5 ps | loop bench, tt |
| power in lock at 800 MHz, all taps loaded | 20 mW | 11.2 mW | loop bench, tt |
| range_low, slowest band at 0.45 V | 500 MHz | 301.5 MHz | ring bench, tt |
| range_high, fastest band at 1.25 V | 800 MHz | 1158.7 MHz | ring bench, tt |
| band_overlap | at least 10% | 60.6% | ring bench, tt |

The loop bench at tt took 20 minutes on one core, of which the 1 us closed-loop run took 17.

## Commands

| Command | What it does |
|---|---|
| `make` | builds the measurement library and its tool `build/measure/nepmeasure` |
| `make lock` | runs the loop bench at tt: the whole transistor PLL from preset codes with the reference 300 ps off lock, and prints the lock figures |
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
| behavioural | the loop core on transistors with the behavioural oscillator and divider of `benches/behavioural/`, and with the behavioural oscillator and the transistor divider |

The loop was first closed on the behavioural oscillator and divider, then the divider and the array were swapped in. `doc/failures.md` keeps each failure met on the way, and `doc/design_review.rst` keeps the review's findings with the run that covers each.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | the nine leaf cells, `array.spice` and `pll.spice` |
| benches/ | the benches, with the loop bench's decks in `benches/loop/` and the behavioural stand-ins in `benches/behavioural/` |
| measure/ | the C++ measurement library and its tool, with tests on the synthetic waveforms in `tests/cases/measure/` |
| signoff/ | the locked limits, the configuration and the pending list |
| doc/ | the design review, the failures, the logic's rules and the plots |
