# Step response for the datasheet: gnuplot -e "data='...'; label='...'" scripts/plot_step.gp
# data is the channel bench's wrdata file (time, outp - outn).
if (!exists("data")) { print "plot_step.gp: set data to the channel bench's channel.txt"; exit status 1 }
if (!exists("label")) { label = "" }
if (!exists("output")) { output = "doc/plots/step_tt.png" }

set terminal pngcairo size 720,360 font ",10"
set output output
set title "Channel at tt: dC = 0, then +100 fF at 70 us".label
set xlabel "time (us)"
set ylabel "outp - outn (mV)"
set grid
set key off

# the bench's two averaging windows
set object 1 rect from 50, graph 0 to 70, graph 1 behind fillcolor rgb "#e8e8e8" fillstyle solid noborder
set object 2 rect from 110, graph 0 to 130, graph 1 behind fillcolor rgb "#e8e8e8" fillstyle solid noborder

plot data using ($1*1e6):($2*1e3) with lines lw 1
