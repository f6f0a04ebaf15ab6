data = ARG1
png = ARG2
run_label = ARG3
corners = ARG4
kind = "wakeup"
load "plots/style.gp"

set multiplot title "KEEPA output after power-down release against the awake amplifier, -40 dBm at 10 GHz"
set xrange [-5:50]
set lmargin 8
set rmargin 2
set object 1 rectangle from graph 0, first -1 to graph 1, first 1 fillcolor rgb "#e4e4e4" fillstyle solid noborder behind

# WHOLE RECORD
set origin 0, 0.5
set size 1, 0.44
set tmargin 0.5
set bmargin 0
set format x ""
set ylabel "Output (dB)"
set yrange [-62:10]
set ytics -40, 20, 0
set key at graph 0.98, graph 0.08 right bottom maxrows 3
plot for [name in corners] curve("wakeup", name) using 1:4 with lines lw 1.6 lc rgb corner_color(name) title name, \
     NaN with boxes fillcolor rgb "#e4e4e4" fillstyle solid noborder title "within 1 dB"

# SETTLING
set origin 0, 0.0
set size 1, 0.49
set tmargin 0.5
set bmargin 4.5
set format x "%g"
set xlabel "Time after the release of pd (ns)"
set ylabel "Settling (dB)"
set yrange [-3:6]
set ytics -2, 2, 6
unset key
plot for [name in corners] curve("wakeup", name) using 1:4 with lines lw 1.6 lc rgb corner_color(name) notitle
unset multiplot
