# THD against output swing: the model at every corner, transistor points on top

load "doc/plots/common.gp"
set datafile separator ","

set xlabel "output swing (mVpp differential)"
set ylabel "THD (dBc)"
set key bottom right

# the specification's THD
set arrow from graph 0, first thd_max + 0 to graph 1, first thd_max + 0 nohead dt 3 lc rgb "#606060"

# columns: source, corner, vdd, swing, THD
is(source, c) = (strcol(1) eq source && strcol(2) eq word(corners, c))
plot for [c = 1:words(corners)] data skip 1 using (is("model", c) ? $4 : NaN):5 with lines lw 1.2 \
        lc rgb colour(c) title "model, " . word(corners, c), \
    for [c = 1:words(corners)] data skip 1 using (is("transistor", c) ? $4 : NaN):5 with points pt 7 ps 1.2 \
        lc rgb colour(c) notitle, \
    data skip 1 using (strcol(1) eq "transistor" ? $4 : NaN):5 with points pt 6 ps 1.2 lc rgb "black" \
        title "transistors"
