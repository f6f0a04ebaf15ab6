data = ARG1
png = ARG2
run_label = ARG3
corners = ARG4
kind = "compress"
load "plots/style.gp"

set title "KEEPA output power, gain and PAE at 10 GHz, 100 ohm differential"
set xlabel "Available input power (dBm)"
set ylabel "Output power (dBm), gain (dB)"
set y2label "PAE (%)"
set xrange [-40:10]
set yrange [-30:25]
set y2range [0:55]
set ytics nomirror
set y2tics 0, 10, 50
set key at graph 0.02, graph 0.72 left top

plot for [name in corners] curve("compress", name) using 2:3 axes x1y1 with lines lw 1.6 dt 1 lc rgb corner_color(name) title name, \
     for [name in corners] curve("compress", name) using 2:4 axes x1y1 with lines lw 1.3 dt 2 lc rgb corner_color(name) notitle, \
     for [name in corners] curve("compress", name) using 2:5 axes x1y2 with lines lw 1.3 dt 3 lc rgb corner_color(name) notitle, \
     NaN with lines lw 1.3 dt 1 lc rgb "#808080" title "Pout", \
     NaN with lines lw 1.3 dt 2 lc rgb "#808080" title "Gain", \
     NaN with lines lw 1.3 dt 3 lc rgb "#808080" title "PAE"
