# Output noise density at every corner and supply

load "doc/plots/common.gp"

set logscale xy
set xlabel "frequency (MHz)"
set ylabel "output noise (nV/sqrt(Hz))"
set key bottom left

plot for [k = 1:words(files)] word(files, k) skip 1 using ($1 / 1e6):($2 * to_nv) with lines lw 1.2 \
        lc rgb corner_colour(k) dt supply_dash(k) notitle, \
    for [c = 1:words(corners)] keyentry with lines lw 1.2 lc rgb colour(c) title word(corners, c), \
    for [d = 1:words(supplies)] keyentry with lines lc rgb "#404040" dt d title word(supplies, d) . " V"
