# Channel step plot for the README: gnuplot -e "data='...'" scripts/plot_channel.gp
# Writes doc/plots/channel_tt.png from the channel bench's wrdata file (time, outp - outn).
set terminal pngcairo size 720,360 font ",10"
set output "doc/plots/channel_tt.png"
set xlabel "time (us)"
set ylabel "outp - outn (mV)"
set grid
set key off
set title "Channel at tt: dC = 0, then +100 fF at 70 us (schematic, channel bench)"
plot data using ($1*1e6):($2*1e3) with lines lw 1
