# THD against output swing: the model at every corner, transistor points on top

load "doc/plots/common.gp"

set xlabel "output swing (mVpp differential)"
set ylabel "THD (dBc)"
set key bottom right

# the specification's THD
set arrow from graph 0, first thd_max + 0 to graph 1, first thd_max + 0 nohead dt 3 lc rgb "#606060"

plot for [k = 1:words(files)] word(files, k) using 1:2 with lines lw 1.2 lc rgb corner_colour(k) notitle, \
    for [k = 1:words(points)] word(points, k) using 1:2 with points pt 7 ps 1.2 \
        lc rgb colour(int(word(point_colours, k))) notitle, \
    for [k = 1:words(points)] word(points, k) using 1:2 with points pt 6 ps 1.2 lc rgb "black" \
        title (k == 1 ? "transistors" : ""), \
    for [c = 1:words(corners)] keyentry with lines lw 1.2 lc rgb colour(c) title "model, " . word(corners, c)
