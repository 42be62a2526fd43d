# VOUT in skip-mode regulation with REG, from the reg deck's waveform file
# gnuplot -c regulation.gp DATA PNG TITLE
data = ARG1
set datafile columnheaders
set terminal pngcairo size 720,420 font ",10"
set output ARG2

# from 0.5 us before the first REG rise to the end of the run
stats data using (column("v(REG)") > 0.6 ? column(1) : 1/0) nooutput
t_reg = STATS_min
stats data using 1 nooutput
t_end = STATS_max

set title ARG3 noenhanced
set xlabel "time (us)"
set ylabel "VOUT (V)"
set y2label "REG (V)"
set xrange [(t_reg - 0.5e-6) * 1e6:t_end * 1e6]
set yrange [2.38:2.62]
set y2range [0:6]
set ytics nomirror
set y2tics 0, 0.6, 1.2
set grid
set key top right
set arrow from graph 0, first 2.40 to graph 1, first 2.40 nohead dashtype 2 linecolor "gray40"
set arrow from graph 0, first 2.60 to graph 1, first 2.60 nohead dashtype 2 linecolor "gray40"
plot data using (column(1) * 1e6):(column("v(VOUT)")) with lines linewidth 1.5 title "VOUT", \
     data using (column(1) * 1e6):(column("v(REG)")) axes x1y2 with lines linecolor "red" title "REG"
