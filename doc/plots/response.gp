# Closed-loop response at every corner and supply

load "doc/plots/common.gp"

set logscale x
set xrange [1:2000]
set yrange [ymin + 0:ymax + 0]
set xlabel "frequency (MHz)"
set ylabel "Vod / Vid (dB)"
set key bottom left

# the specification's bandwidth
set arrow from bandwidth_min + 0, graph 0 to bandwidth_min + 0, graph 1 nohead dt 3 lc rgb "#606060"
set label sprintf("%g MHz", bandwidth_min + 0) at bandwidth_min + 0, graph 0.95 offset 0.5, 0 tc rgb "#606060"

plot for [k = 1:words(files)] word(files, k) skip 1 using ($1 / 1e6):2 with lines lw 1.2 \
        lc rgb corner_colour(k) dt supply_dash(k) notitle, \
    for [c = 1:words(corners)] keyentry with lines lw 1.2 lc rgb colour(c) title word(corners, c), \
    for [d = 1:words(supplies)] keyentry with lines lc rgb "#404040" dt d title word(supplies, d) . " V"
