# core supply current over four clock periods, charge control present and shorted
# gnuplot -c edge_current.gp PRESENT SHORTED PNG TITLE
set datafile columnheaders
set terminal pngcairo size 720,420 font ",10"
set output ARG3

set title ARG4 noenhanced
set xlabel "time (ns)"
set ylabel "core supply current (mA)"
set xrange [2800:2900]
set grid
set key top right
plot ARG2 using (column(1) * 1e9):(-column("i(vvdd)") * 1e3) with lines linecolor "red" title "charge control shorted", \
     ARG1 using (column(1) * 1e9):(-column("i(vvdd)") * 1e3) with lines linewidth 1.5 linecolor "blue" title "charge control present"
