# tahr_fda, the macro: the drawn core above the drawn feedback network
#
# The two leaves are read back from their GDS and joined in the gap between them: the
# summing nodes and outputs on Metal3 jogs, vss and vdd on two wide Metal5 bars that run
# from edge to edge. The inputs and gain4 leave at the bottom edge, the outputs and the
# core's control and bias pins at the top edge, and the supplies at the sides.

source [file join [file dirname [info script]] metal.tcl]

set out_dir build/layout
set gap 14.0

gds readonly true
gds read $out_dir/tahr_fda_core.gds
gds read $out_dir/tahr_fda_fb.gds

# each leaf's outline and the places of its port labels
proc outline {cell} {
    load $cell
    select top cell
    set bbox [box values]
    select clear
    return $bbox
}

proc pins {cell nets} {
    load $cell
    select top cell
    set found {}
    foreach net $nets {
        # findlabel leaves the box where it was when it finds nothing
        box -1000um -1000um -1000um -1000um
        findlabel $net
        lassign [box values] x y
        if {$x == -1000} {
            puts stderr "tahr_fda.tcl: $cell has no label $net"
            quit -noprompt
        }
        dict set found $net [list $x $y]
    }
    return $found
}

set core_box [outline tahr_fda_core]
set fb_box [outline tahr_fda_fb]
set core_pin [pins tahr_fda_core {inp inn outp outn senp senn vref ibias pd vdd vss}]
set fb_pin [pins tahr_fda_fb {gp gn inp inn outp outn gain4 vdd vss}]

# The core's axis lies between its vss and vdd columns, the network's between its summing
# nodes. The network sits 0.9 um right of the core, so that on the shared 0.6 um grid none of
# its columns takes the place of a core column that runs down into the gap.
set core_axis [expr {([lindex [dict get $core_pin vss] 0] + [lindex [dict get $core_pin vdd] 0]) / 2.0}]
set fb_axis [expr {([lindex [dict get $fb_pin inp] 0] + [lindex [dict get $fb_pin inn] 0]) / 2.0}]
set fb_top [lindex $fb_box 3]
set dx [expr {$fb_axis - 0.9 - $core_axis}]
set dy [expr {$fb_top + $gap - [lindex $core_box 1]}]
set core_top [expr {[lindex $core_box 3] + $dy}]

cellname create tahr_fda
load tahr_fda
box [lindex $fb_box 0]um [lindex $fb_box 1]um [lindex $fb_box 0]um [lindex $fb_box 1]um
getcell tahr_fda_fb
set core_left [expr {[lindex $core_box 0] + $dx}]
set core_bottom [expr {[lindex $core_box 1] + $dy}]
box ${core_left}um ${core_bottom}um ${core_left}um ${core_bottom}um
getcell tahr_fda_core
select clear

proc core_at {net} {
    global core_pin dx dy
    lassign [dict get $core_pin $net] x y
    return [list [expr {$x + $dx}] [expr {$y + $dy}]]
}

proc m4_line {x y0 y1} {
    rect m4 [expr {$x - 0.1}] [expr {min($y0, $y1) - 0.15}] [expr {$x + 0.1}] [expr {max($y0, $y1) + 0.15}]
}

# Metal4 runs in the gap, to be checked against each other: {net x y_low y_high}
set runs {}

# A net leaves the network's top edge on Metal4, crosses over at y on the layer of the via
# above Metal4 or below it, and runs up its core column to the core's label.
proc join_leaves {net y via_type} {
    global fb_pin fb_top runs
    lassign [dict get $fb_pin $net] x_fb
    lassign [core_at $net] x_core y_core
    m4_line $x_fb $fb_top $y
    m4_line $x_core $y $y_core
    via $via_type $x_fb $y
    via $via_type $x_core $y
    lappend runs [list $net $x_fb $fb_top $y] [list $net $x_core $y $y_core]
    return [list $x_fb $x_core]
}

# summing nodes and outputs, each on its own Metal3 level
set level 0
foreach net {outp inp inn outn} {
    set y_jog [expr {$fb_top + 1.0 + $level * 0.6}]
    lassign [join_leaves $net $y_jog via3] x_fb x_core
    rect m3 [expr {min($x_fb, $x_core) - 0.15}] [expr {$y_jog - 0.1}] [expr {max($x_fb, $x_core) + 0.15}] [expr {$y_jog + 0.1}]
    incr level
}

# supply bars
set x_left [expr {min([lindex $fb_box 0], $core_left)}]
set x_right [expr {max([lindex $fb_box 2], [lindex $core_box 2] + $dx)}]
set bar(vss) [list [expr {$fb_top + 4.0}] [expr {$fb_top + 8.0}]]
set bar(vdd) [list [expr {$fb_top + 9.0}] [expr {$fb_top + 13.0}]]
foreach net {vss vdd} {
    lassign $bar($net) y0 y1
    rect m5 $x_left $y0 $x_right $y1
    join_leaves $net [expr {($y0 + $y1) / 2.0}] via4
}

foreach first $runs {
    foreach second $runs {
        lassign $first net_a x_a low_a high_a
        lassign $second net_b x_b low_b high_b
        if {$net_a ne $net_b && abs($x_a - $x_b) < 0.45 && $low_a < $high_b + 0.4 && $low_b < $high_a + 0.4} {
            puts stderr "tahr_fda.tcl: $net_a and $net_b meet on Metal4 at x = $x_a"
            quit -noprompt
        }
    }
}

# the sense pins joined to the outputs above the core
set y_edge [expr {$core_top + 2.0}]
foreach {sense out level} {senp outp 0 senn outn 1} {
    set y_join [expr {$core_top + 0.6 + $level * 0.6}]
    lassign [core_at $sense] x_sense y_sense
    lassign [core_at $out] x_out
    m4_line $x_sense $y_sense $y_join
    via via3 $x_sense $y_join
    via via3 $x_out $y_join
    rect m3 [expr {min($x_sense, $x_out) - 0.15}] [expr {$y_join - 0.1}] [expr {max($x_sense, $x_out) + 0.15}] [expr {$y_join + 0.1}]
}

# pins: labels on metal at the edges
set index 1
proc pin {net layer x0 y0 x1 y1} {
    global index
    rect $layer $x0 $y0 $x1 $y1
    box ${x0}um ${y0}um ${x1}um ${y1}um
    label $net c $layer
    port make $index
    incr index
}
foreach net {gp gn outp outn vref ibias gain4 pd} {
    if {$net in {gp gn gain4}} {
        # the network's own Metal4 at the bottom edge
        lassign [dict get $fb_pin $net] x
        set half [expr {$net eq "gain4" ? 0.1 : 0.2}]
        set y_low [lindex $fb_box 1]
        pin $net m4 [expr {$x - $half}] $y_low [expr {$x + $half}] [expr {$y_low + 0.6}]
    } else {
        # the core's column carried up to the top edge
        lassign [core_at $net] x y
        rect m4 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $y_edge
        pin $net m4 [expr {$x - 0.1}] [expr {$y_edge - 0.6}] [expr {$x + 0.1}] $y_edge
    }
}
lassign $bar(vdd) y0 y1
pin vdd m5 [expr {$x_right - 2.0}] $y0 $x_right $y1
lassign $bar(vss) y0 y1
pin vss m5 $x_left $y0 [expr {$x_left + 2.0}] $y1

file mkdir $out_dir
gds write $out_dir/tahr_fda.gds
lef write $out_dir/tahr_fda.lef -hide
quit -noprompt
