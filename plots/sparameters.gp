data = ARG1
png = ARG2
run_label = ARG3
corners = ARG4
kind = "sparam"
load "plots/style.gp"

set multiplot title "KEEPA differential-mode S-parameters and stability factor"
set xrange [1:30]
set lmargin 8
set rmargin 2

# S-PARAMETERS
set origin 0, 0.36
set size 1, 0.58
set tmargin 0.5
set bmargin 0
set format x ""
set ylabel "dB"
set yrange [-40:25]
set ytics 10
set key at graph 0.99, graph 0.04 right bottom
plot for [name in corners] curve("sparam", name) using 1:2 with lines lw 1.6 dt 1 lc rgb corner_color(name) title name, \
     for [name in corners] curve("sparam", name) using 1:3 with lines lw 1.3 dt 2 lc rgb corner_color(name) notitle, \
     for [name in corners] curve("sparam", name) using 1:4 with lines lw 1.3 dt 3 lc rgb corner_color(name) notitle, \
     NaN with lines lw 1.3 dt 1 lc rgb "#808080" title "Sdd21", \
     NaN with lines lw 1.3 dt 2 lc rgb "#808080" title "Sdd11", \
     NaN with lines lw 1.3 dt 3 lc rgb "#808080" title "Sdd22"

# MU
set origin 0, 0.0
set size 1, 0.36
set tmargin 0.5
set bmargin 4.5
set format x "%g"
set xlabel "Frequency (GHz)"
set ylabel "mu"
set yrange [0:*]
set ytics 1
unset key
plot 1 with lines lw 1 lc rgb "#808080" dt 2 notitle, \
     for [name in corners] curve("sparam", name) using 1:5 with lines lw 1.6 lc rgb corner_color(name) notitle
unset multiplot
