# Outputs and pd at wake-up, both gains (colour) and supplies (dash)

load "doc/plots/common.gp"

set xrange [990:1080]
set xlabel "time (ns)"
set ylabel "voltage (V)"
set yrange [-0.05:1.4]
set key top right

plot for [k = 1:words(files)] word(files, k) skip 1 using ($1 * 1e9):2 with lines lw 1.2 \
        lc rgb corner_colour(k) dt supply_dash(k) notitle, \
    for [k = 1:words(files)] word(files, k) skip 1 using ($1 * 1e9):3 with lines lw 1.2 \
        lc rgb corner_colour(k) dt supply_dash(k) notitle, \
    for [k = 1:words(files)] word(files, k) skip 1 using ($1 * 1e9):4 with lines lw 1 \
        lc rgb "#909090" dt supply_dash(k) notitle, \
    keyentry with lines lw 1.2 lc rgb colour(1) title "outp, outn, gain 2", \
    keyentry with lines lw 1.2 lc rgb colour(2) title "outp, outn, gain 4", \
    keyentry with lines lc rgb "#909090" title "pd", \
    for [d = 1:words(supplies)] keyentry with lines lc rgb "#404040" dt d title word(supplies, d) . " V"
