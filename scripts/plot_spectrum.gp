# Model spectrum plot: gnuplot -e "data='...'; injected=7.0" scripts/plot_spectrum.gp
# Writes doc/plots/spectrum_34hz.png from the density file of scripts/spectrum.tcl (Hz, ug/rtHz).
set terminal pngcairo size 720,400 font ",10"
set output "doc/plots/spectrum_34hz.png"
set logscale xy
set xrange [1:50000]
set yrange [0.1:1e6]
set format y "10^{%L}"
set xlabel "frequency (Hz)"
set ylabel "input-referred density (ug/rtHz)"
set grid
set key top right
set title "Model at the hub ADC's rate: 1 g at 34 Hz with the noise estimate"
plot data using 1:2 with lines lw 1 title "output, referred to the input", \
     injected with lines dt 2 lw 2 title sprintf("injected, %.2f ug/rtHz", injected)
