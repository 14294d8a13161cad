# DM or CM loop gain and phase at every corner and supply

load "doc/plots/common.gp"

set multiplot layout 2, 1 margins 0.1, 0.97, 0.11, 0.97 spacing 0, 0.03
set logscale x
set xrange [0.001:10000]

# gain, with the key
set ylabel loop . " loop gain (dB)"
set format x ""
set key bottom left
plot for [k = 1:words(files)] word(files, k) skip 1 using ($1 / 1e6):2 with lines lw 1.2 \
        lc rgb corner_colour(k) dt supply_dash(k) notitle, \
    0 with lines lc rgb "#606060" dt 3 notitle, \
    for [c = 1:words(corners)] keyentry with lines lw 1.2 lc rgb colour(c) title word(corners, c), \
    for [d = 1:words(supplies)] keyentry with lines lc rgb "#404040" dt d title word(supplies, d) . " V"

# phase; the margin is the distance from -180 degrees at the unity crossing
set ylabel "phase (deg)"
set format x "%g"
set xlabel "frequency (MHz)"
unset key
plot for [k = 1:words(files)] word(files, k) skip 1 using ($1 / 1e6):3 with lines lw 1.2 \
        lc rgb corner_colour(k) dt supply_dash(k), \
    -180 with lines lc rgb "#606060" dt 3

unset multiplot
