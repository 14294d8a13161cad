# Recovery with both outputs started at VDD and at ground, every corner and supply

load "doc/plots/common.gp"

set multiplot layout 2, 1 margins 0.1, 0.97, 0.11, 0.97 spacing 0, 0.03
set xrange [0:tmax + 0]

# output CM, from above and from below
set ylabel "output CM (V)"
set format x ""
set key top right
set yrange [0:*]
plot for [k = 1:words(files)] word(files, k) skip 1 using ($1 * 1e9):(($2 + $3) / 2) with lines lw 1.2 \
        lc rgb corner_colour(k) dt supply_dash(k) notitle, \
    for [c = 1:words(corners)] keyentry with lines lw 1.2 lc rgb colour(c) title word(corners, c), \
    for [d = 1:words(supplies)] keyentry with lines lc rgb "#404040" dt d title word(supplies, d) . " V"

# differential output
set autoscale y
set ylabel "Vod (mV)"
set format x "%g"
set xlabel "time (ns)"
unset key
plot for [k = 1:words(files)] word(files, k) skip 1 using ($1 * 1e9):(($2 - $3) * 1e3) with lines lw 1.2 \
        lc rgb corner_colour(k) dt supply_dash(k)

unset multiplot
