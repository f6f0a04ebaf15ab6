data = ARG1
png = ARG2
run_label = ARG3
corners = ARG4
records = ARG5
kind = "compress"
load "plots/style.gp"

record(name) = sprintf("%s/model_amam_%s.txt", records, name)
do for [name in corners] {
    undefine STATS_*
    stats record(name) using 1 nooutput
    if (!exists("STATS_records") || STATS_records < 2) {
        exit error sprintf("%s holds no curve", record(name))
    }
}

set title "KEEPA envelope model against the transistors at 10 GHz"
set xlabel "Available input power (dBm)"
set ylabel "Output power (dBm), gain (dB)"
set xrange [-30:7]
set yrange [-20:25]
set key at graph 0.02, graph 0.98 left top maxrows 5

plot for [name in corners] record(name) using 1:3 with lines lw 1.6 dt 1 lc rgb corner_color(name) title name, \
     for [name in corners] record(name) using 1:4 with lines lw 1.3 dt 2 lc rgb corner_color(name) notitle, \
     for [name in corners] curve("compress", name) using 2:3 with points pt 6 ps 0.8 lc rgb corner_color(name) notitle, \
     for [name in corners] curve("compress", name) using 2:4 with points pt 4 ps 0.8 lc rgb corner_color(name) notitle, \
     NaN with lines lw 1.3 dt 1 lc rgb "#808080" title "model Pout", \
     NaN with lines lw 1.3 dt 2 lc rgb "#808080" title "model gain", \
     NaN with points pt 6 ps 0.8 lc rgb "#808080" title "transistors"
