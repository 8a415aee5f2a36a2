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

# LOCK TRANSIENT
# The approach before the 20 ps run keeps no waveform but its last 16 ns, so the plot shows the settled end.
set output "doc/plots/lock_tt.png"
set title "Control voltage over the 20 ps settling run at tt, from the approach's state (loop bench, behavioural oscillator)"
set xlabel "time (us)"
set ylabel "vctrl (V)"
unset key
plot settle using ($1 * 1e6):4 with lines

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
