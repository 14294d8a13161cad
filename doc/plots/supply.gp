# Supply rejection of the output CM at every corner and supply

load "doc/plots/common.gp"

set logscale x
set xrange [0.01:1000]
set xlabel "frequency (MHz)"
set ylabel "1 V on vdd over the output CM (dB)"
set key top right

# the project's limit, held at 1 and 10 MHz
set arrow from 1, limit + 0 to 10, limit + 0 nohead lw 2 lc rgb "#606060"
set label sprintf("limit %g dB at 1 and 10 MHz", limit + 0) at 1, limit + 0 offset 0, -1.2 tc rgb "#606060"

plot for [k = 1:words(files)] word(files, k) skip 1 using ($1 / 1e6):2 with lines lw 1.2 \
        lc rgb corner_colour(k) dt supply_dash(k) notitle, \
    for [c = 1:words(corners)] keyentry with lines lw 1.2 lc rgb colour(c) title word(corners, c), \
    for [d = 1:words(supplies)] keyentry with lines lc rgb "#404040" dt d title word(supplies, d) . " V"
