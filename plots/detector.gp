data = ARG1
png = ARG2
run_label = ARG3
corners = ARG4
kind = "detector"
load "plots/style.gp"

# The spread table holds the first corner's pout and then one offset column for each other corner.
spread = sprintf("%s/detector_spread.dat", data)
reference = word(corners, 1)
do for [i = 2:words(corners)] {
    undefine STATS_*
    stats spread using (column(i + 1)) nooutput
    if (!exists("STATS_records") || STATS_records < 2) {
        exit error sprintf("%s holds no spread of %s", spread, word(corners, i))
    }
}

set multiplot title "KEEPA detector output against output power at 10 GHz, 100 ohm differential"
set xrange [-30:20]
set lmargin 8
set rmargin 2

# DETECTOR OUTPUT
set origin 0, 0.42
set size 1, 0.52
set tmargin 0.5
set bmargin 0
set format x ""
set ylabel "vdet (V)"
set yrange [0:0.7]
set ytics 0, 0.1, 0.6
set key at graph 0.02, graph 0.96 left top
plot for [name in corners] curve("detector", name) using 3:4 with lines lw 1.6 lc rgb corner_color(name) title name

# SPREAD
set origin 0, 0.0
set size 1, 0.42
set tmargin 0.5
set bmargin 4.5
set format x "%g"
set xlabel "Output power (dBm)"
set ylabel sprintf("Pout less %s (dB)", reference)
set yrange [-6:6]
set ytics -4, 2, 4
set label 1 sprintf("at the vdet of each %s step, where every curve rises", reference) at graph 0.98, graph 0.08 right font ",8"
unset key
plot 0 with lines lw 1 lc rgb "#808080" dt 2 notitle, \
     for [i = 2:words(corners)] spread using 2:(column(i + 1)) with lines lw 1.6 lc rgb corner_color(word(corners, i)) notitle
unset multiplot
