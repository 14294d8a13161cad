# Output CM error of every mismatch sample, all corners and supplies together

load "doc/plots/common.gp"

set xlabel "Vocm - Vref (mV)"
set ylabel "samples"
set xrange [limit_low - 1:limit_high + 1]
set yrange [0:*]
set style fill solid 0.6 border lc rgb "#1f6fb4"
unset key

# the specification's limits
set arrow from limit_low + 0, graph 0 to limit_low + 0, graph 1 nohead dt 2 lw 1.5 lc rgb "#d62728"
set arrow from limit_high + 0, graph 0 to limit_high + 0, graph 1 nohead dt 2 lw 1.5 lc rgb "#d62728"

width = 0.25
bin(x) = width * (floor(x / width) + 0.5)
plot data using (bin($1)):(1) smooth frequency with boxes lc rgb "#1f6fb4"
