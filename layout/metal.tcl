# Wire pieces shared by the drawing scripts

proc rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# Vias are 0.2 um squares. Odd metals run across and even metals up and down, and each
# metal gets its 0.05 um end cap along its own direction.
set metal_above {via1 m2 via2 m3 via3 m4 via4 m5}
set metal_below {via1 m1 via2 m2 via3 m3 via4 m4}
proc via {type x y} {
    global metal_above metal_below
    foreach layer [list [dict get $metal_below $type] [dict get $metal_above $type]] {
        if {$layer eq "m1"} {
            # Metal1 must enclose Via1 by 0.01 um, corners included
            rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        } elseif {$layer in {m3 m5}} {
            rect $layer [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
        } else {
            rect $layer [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
        }
    }
    rect $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# stacked vias, with pads large enough for the minimum area of the metals between
proc stack {x y types} {
    global metal_above metal_below
    set touched {}
    foreach type $types {
        via $type $x $y
        lappend touched [dict get $metal_below $type] [dict get $metal_above $type]
    }
    foreach layer [lsort -unique $touched] {
        if {[llength [lsearch -all $touched $layer]] > 1} {
            rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
    }
}

proc m2_stub {x y0 y1} {
    rect m2 [expr {$x - 0.1}] [expr {min($y0, $y1)}] [expr {$x + 0.1}] [expr {max($y0, $y1)}]
}

# A MIM drawn with its lower left corner at x, y: a Metal5 tab below the bottom plate and a
# TopMetal1 tab past it onto a Metal5 island for the top plate, each stacked down to Metal2.
# Returns the two Metal2 points, bottom plate first.
proc mim_taps {x y w} {
    set xb [expr {$x + 1.0}]
    rect m5 [expr {$xb - 0.3}] [expr {$y - 1.0}] [expr {$xb + 0.3}] [expr {$y + 0.1}]
    stack $xb [expr {$y - 0.7}] {via4 via3 via2}
    set xt [expr {$x + $w - 0.42}]
    rect m6 [expr {$xt - 0.82}] [expr {$y - 2.6}] [expr {$xt + 0.82}] [expr {$y + 1.6}]
    rect via5 [expr {$xt - 0.31}] [expr {$y - 2.21}] [expr {$xt + 0.31}] [expr {$y - 1.59}]
    stack $xt [expr {$y - 1.9}] {via4 via3 via2}
    return [list $xb [expr {$y - 0.7}] $xt [expr {$y - 1.9}]]
}
