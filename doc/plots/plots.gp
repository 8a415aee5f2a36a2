# Makes the datasheet's plots from the tt runs of the ring and loop benches (make plots).
set terminal pngcairo size 720,440 font ",10"
set grid

# TUNING CURVES
set output "doc/plots/tuning_tt.png"
set title "Ring tuning at tt, one curve a band (ring bench)"
set xlabel "vctrl (V)"
set ylabel "frequency (MHz)"
set key outside right
plot for [band=0:7] tuning using 2:($1 == band ? $3 : 1/0) with linespoints title sprintf("band %d", band)

# LOCK TRANSIENT
set output "doc/plots/lock_tt.png"
set title "Control voltage in the closed loop at tt, reference 300 ps ahead at the start (loop bench)"
set xlabel "time (us)"
set ylabel "vctrl (V)"
unset key
plot edges using ($1 * 1e6):4 with lines
