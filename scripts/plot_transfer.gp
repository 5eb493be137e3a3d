# Transfer curve for the datasheet: gnuplot -e "data='...'; label='...'" scripts/plot_transfer.gp
# data holds the linearity bench's nine levels, one "dC_pF vdiff_V" a line.
if (!exists("data")) { print "plot_transfer.gp: set data to the nine-level file"; exit status 1 }
if (!exists("label")) { label = "" }
if (!exists("output")) { output = "doc/plots/transfer_tt.png" }

# least-squares line
stats data using ($1*1e3):($2*1e3) nooutput
if (STATS_records != 9) { print sprintf("plot_transfer.gp: %d levels in %s, expected 9", STATS_records, data); exit status 1 }
slope = STATS_slope
offset = STATS_intercept
full_scale = abs(slope)*360
deviation(x, y) = y - offset - slope*x

set terminal pngcairo size 720,480 font ",10"
set output output
set multiplot layout 2,1 title "Channel transfer at tt, nine-level staircase".label

set grid
set xrange [-400:400]
set key top left
set ylabel "outp - outn (mV)"
set format x ""
set lmargin 10
set rmargin 10
plot data using ($1*1e3):($2*1e3) with points pt 7 ps 1 title "level", \
     offset + slope*x with lines lw 1 title sprintf("fit, %.1f mV per 100 fF", slope*100)

set format x "%g"
set xlabel "dC (fF)"
set ylabel "deviation (mV)"
set y2label "% of full scale"
set y2tics
set ytics nomirror
set autoscale y
set key off
stats data using (deviation($1*1e3, $2*1e3)) nooutput
limit = 1.2*(abs(STATS_min) > abs(STATS_max) ? abs(STATS_min) : abs(STATS_max))
set yrange [-limit:limit]
set y2range [-100*limit/full_scale:100*limit/full_scale]
plot data using ($1*1e3):(deviation($1*1e3, $2*1e3)) with linespoints pt 7 ps 1
unset multiplot
