# Makes the datasheet's plots from the tt runs of the ring, loop and model benches (make plots).
set terminal pngcairo size 720,440 font ",10" noenhanced
set grid

# TUNING CURVES
set output "doc/plots/tuning_tt.png"
set title "Ring tuning at tt, one curve a band (ring bench, extracted ring)"
set xlabel "vctrl (V)"
set ylabel "frequency (MHz)"
set key outside right
plot for [band=0:7] tuning using 2:($1 == band ? $3 : 1/0) with linespoints title sprintf("band %d", band)

# ACQUISITION
# Above, the loop bench's settling run from the preset state through the release of hold; below, the
# model's cold start at N = 8 through the band search and gain counts to lock.
set output "doc/plots/lock_tt.png"
set terminal pngcairo size 720,620 font ",10" noenhanced
set multiplot layout 2,1
set title "vctrl from the release of hold at tt (loop bench settling run, transistor core, behavioural oscillator)"
set xlabel "time from the release (us)"
set ylabel "vctrl (V)"
unset key
plot acquisition using 1:2 with lines
set title "Cold start at tt, N = 8 (model bench, model around the logic)"
set xlabel "time from reset (us)"
set ylabel "ring frequency (MHz)"
set y2label "vctrl (V)"
set y2tics
set key inside bottom right
plot acquire using 1:3 with lines title "ring frequency", acquire using 1:2 axes x1y2 with lines title "vctrl"
unset multiplot
unset y2tics
unset y2label
set terminal pngcairo size 720,440 font ",10" noenhanced

# PHASE NOISE BY SOURCE
set output "doc/plots/noise_tt.png"
set title "Output phase noise by source at tt, worst N (model bench, estimate)"
set xlabel "offset (Hz)"
set ylabel "phase noise (dBc/Hz)"
set logscale x
set format x "10^{%L}"
set key outside right
set yrange [-180:-60]
sources = "rings lines bias_line pump filter_resistor reference divider_pfd total"
plot for [column=2:9] noise using 1:column with lines title word(sources, column - 1)
