# nepmeasure

nepmeasure turns the waveforms that the benches write into figures. The static library nepmeasure_core holds the measurements behind the headers in include/nepmeasure, so the loop model can link it directly. The tool nepmeasure is a thin front end that the benches call after a run.

The library works in seconds, volts and hertz. The tool converts to ps and MHz and prints each figure as `name = number` on stdout with four decimals, and nothing else. Any failure prints one line beginning `nepmeasure:` on stderr, names the file and line where there is one, and exits with status 2. No figure is printed when any step of the subcommand failed.

## Building

From the project root:

```
cmake -S measure -B build/measure -DCMAKE_BUILD_TYPE=Release
cmake --build build/measure -j2
ctest --test-dir build/measure --output-on-failure
```

Only the C++17 standard library is used.

## Edges

An edge is found with hysteresis around a level. A rising edge is counted when the signal, having been below level minus half the hysteresis, next reaches level plus half the hysteresis. Its time is the linearly interpolated crossing of the level within that excursion, taking the last crossing before the upper threshold, so chatter on a slow edge gives one edge at its final crossing. Falling edges mirror this. The default hysteresis is 0.1 V. A signal that starts high gives no rising edge until it has been low, which suits benches that start from a static state.

## Subcommands

| Subcommand | Options | Figures |
|---|---|---|
| period | `--signal S --level V [--hysteresis H] [--from T] [--to T] [--edge rise\|fall]` | period_ps, frequency_mhz, cycles |
| phase | `--ref R --fb F --level V [--hysteresis H] [--from T] [--to T] [--last K] [--drift] [--spread]` | start_error_ps, lock_error_ps, static_phase_ps, pairs, and drift_ps and spread_ps when asked |
| skew | `--signals A,B,C,D --level V [--hysteresis H] [--from T] [--cycles K] [--edge rise\|fall\|both]` | skew_ps, mean_skew_ps, cycles |
| spur | `--signal S --fref HZ --kv HZ_PER_V [--from T] [--to T]` | ripple_mv, spur_dbc |
| tuning | `[--window LOW,HIGH] [--targets MHZ,...] [--preset V] [--allow-dead]` | fmin_mhz, fmax_mhz, overlap_pct, kvT_mhz_per_v and vlockT_v for each target T |

Every subcommand takes the input file as its one positional argument, for example `nepmeasure period run/taps.txt --signal "v(xdut.tap0)" --level 0.9`. Times given to `--from` and `--to` are in seconds.

| Figure | Meaning |
|---|---|
| period_ps, frequency_mhz | mean over the whole cycles between the first and last edge of the chosen kind in the window |
| start_error_ps | t(fb) - t(ref) of the first pair, positive when fb lags |
| lock_error_ps | largest magnitude of the error over the last K pairs (default 10) |
| static_phase_ps | mean error over the last K pairs |
| drift_ps | mean error over the last K pairs less the mean over the K pairs before them |
| spread_ps | largest less smallest error over the last K pairs, the dither of a settled loop |
| skew_ps, mean_skew_ps | largest and mean spread (latest minus earliest edge) over the last K edges of the first signal (default 20) |
| ripple_mv | peak amplitude of the reference component of the signal |
| spur_dbc | 20 log10(Kv A / (2 fref)), the narrow-band FM sideband |
| fmin_mhz, fmax_mhz | lowest and highest frequency of any band over the control window (default 0.45 to 1.25 V) |
| overlap_pct | least over adjacent bands of 100 (fmax(b+1) - fmin(b)) / max(span(b), span(b+1)), negative for a gap |
| vlockT_v, kvT_mhz_per_v | control voltage and df/dV where the band kept by the band search gives T MHz |

## Input files

Waveforms are ngspice `wrdata` files written after `set wr_singlescale` and `set wr_vecnames`. The first line names the vectors, the first being the scale, and each row holds as many numbers. Signals are chosen by their exact header name, such as `v(xdut.tap0)`. The time must increase strictly from row to row, but the steps may vary, as they do in any transient. Lines beginning with `#` are skipped, which lets a generated test case say where it came from.

A tuning table has one point a row, `band vctrl_v frequency_mhz`, with `#` comments. It must hold all 8 bands with at least 5 oscillating points each, band 0 being the fastest. A frequency of zero or less marks a point that did not oscillate and fails the read, unless `--allow-dead` is given. Even then, a dead point inside the control window fails, and each band must be tabulated across the whole window because nothing is extrapolated.

## Special cases

Phase pairs each rising edge of the reference with the nearest rising edge of the feedback, within half the mean reference period. An edge of either signal left without a partner fails the run, which catches a cycle slip or a divider at the wrong ratio. The exception is an edge within half a period of either end of the data, whose partner may lie outside the window. Such an edge is dropped. At least K + 1 pairs are needed, so the settling error of the first pair stays apart from the last K.

Skew matches each of the last K edges of the first signal with the nearest edge of the same kind on every other signal, within a quarter of the first signal's mean period. The matched edges of each signal must also follow one another with none skipped. A tap that does not toggle fails on its edge count, a tap at a lower rate fails on the quarter period, and a tap at twice the rate fails on the skipped edges. With `--edge both`, K counts rising and falling edges together.

Spur takes the largest whole number of reference periods that fits in the window, at least 4, and aligns it with the end of the window, where the loop has settled longest. The signal is resampled linearly onto a uniform grid of a power of two points a period. The grid has at least 64 points a period and is four times finer than the shortest input step, up to 262144, because a coarse grid would alias the pump's short kicks into the reference bin. A signal with no component at fref fails, since its spur has no value in dB.

The band search of the tuning figures keeps, among the bands whose range over the window contains the target, the one whose frequency at the preset voltage (default 0.85 V) is nearest the target. Where that band crosses the target twice, the crossing nearer the preset is taken. The gain is the centred difference at each table point (one-sided at the ends), interpolated linearly to the lock voltage, which is exact for a quadratic curve on evenly spaced points. Targets must be whole MHz because they name figures.

## Tests

The ctest suite has unit tests on synthetic waveforms built in memory and CLI tests that run the tool on the files in tests/cases/measure. Each known answer is tight enough to show a factor of 2, a rising edge taken for a falling one, or a lead taken for a lag, and every worst or least is tested with the extreme first and last. The CLI checker also requires exactly the expected figures on stdout, or for a failing case an empty stdout and a single error line.

taps.txt, loop.txt, vctrl.txt, tuning.txt and tuning_dead.txt are written by tests/make_cases.cpp, and the test cases_current fails when they differ from it. After a change to the generator they are rewritten with `build/measure/tests/make_cases tests/cases/measure`. truncated.txt, garbled.txt and backwards.txt are written by hand.
