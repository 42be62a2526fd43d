# VOUT and REG from EN, from the reg deck's waveform file
# gnuplot -c startup.gp DATA PNG TITLE
data = ARG1
set datafile columnheaders
set terminal pngcairo size 720,420 font ",10"
set output ARG2

# EN at half of VDD is time zero
stats data using (column("v(EN)") > 0.6 ? column(1) : 1/0) nooutput
t_en = STATS_min

set title ARG3 noenhanced
set xlabel "time from EN (us)"
set ylabel "VOUT (V)"
set y2label "REG (V)"
set xrange [-0.5:*]
set yrange [0:2.8]
set y2range [0:2.8]
set ytics nomirror
set y2tics 0, 0.6, 1.2
set grid
set key bottom right
set arrow from graph 0, first 2.40 to graph 1, first 2.40 nohead dashtype 2 linecolor "gray40"
set arrow from graph 0, first 2.60 to graph 1, first 2.60 nohead dashtype 2 linecolor "gray40"
plot data using ((column(1) - t_en) * 1e6):(column("v(VOUT)")) with lines linewidth 1.5 title "VOUT", \
     data using ((column(1) - t_en) * 1e6):(column("v(REG)")) axes x1y2 with lines linecolor "red" title "REG"
