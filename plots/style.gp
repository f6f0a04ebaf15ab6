# COMMON STYLE
corner_color(name) = name eq "tt" ? "#000000" : \
    name eq "slow_hot" ? "#c0392b" : \
    name eq "fast_cold" ? "#1f5fbf" : \
    name eq "slow_cold" ? "#2e8b57" : \
    name eq "fast_hot" ? "#d68910" : "#7f7f7f"
curve(kind, name) = sprintf("%s/%s_%s.dat", data, kind, name)

# TABLE CHECK
# plot only warns about a missing or empty table and leaves its corner out, so each is checked first.
do for [name in corners] {
    undefine STATS_*
    stats curve(kind, name) using 1 nooutput
    if (!exists("STATS_records") || STATS_records < 2) {
        exit error sprintf("%s holds no curve", curve(kind, name))
    }
}

# TERMINAL
set terminal pngcairo size 640,420 font "Sans,9" noenhanced
set output png
set grid lc rgb "#d8d8d8"
set key box opaque samplen 2.5 spacing 1.1 font ",8" maxrows 3 width -1 Left reverse
set bmargin 4.5
set label 100 run_label at screen 0.99, screen 0.02 right font ",7" textcolor rgb "#606060"
