# Look shared by the datasheet plots, loaded after the caller's -e variables

set terminal pngcairo size 640,400 font "DejaVu Sans,9" noenhanced
set output out
set grid lc rgb "#dcdcdc"
set border lc rgb "#404040"
set key box opaque samplen 2.5 spacing 1.1 width 1

# one colour a corner, in the configuration's order
palette = "#1f6fb4 #d62728 #2a9d3a #8c57b8 #e07b00"
colour(i) = word(palette, i)
corner_colour(k) = colour(int(word(colours, k)))
supply_dash(k) = int(word(dashes, k))
