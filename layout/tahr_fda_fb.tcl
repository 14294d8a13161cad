# tahr_fda_fb, placed from the kit's device generators
#
# Rows, bottom to top: the gain4 pull-down and the inverters' NMOS, the inverters' PMOS, the
# resistor array, then the gain switches with their Cf next to the summing nodes. The p half
# sits left of a wiring channel on the vertical axis and the n half is its mirror image, so
# inp and inn see the same wiring. Each half's Rg, Rf and switched leg are two series segments
# each in one common-centroid array (D A B C C B A D), so a gradient moves a leg's ratio to
# the others by nothing to first order.

source [file join [file dirname [info script]] metal.tcl]

set out_dir build/layout
set axis 108.0
set pitch 0.6

# channel columns, u outward from the axis (left half negative)
array set column_u {
    g4 0 inp -0.6 outn -1.2 sp -1.8 vss -2.4 gain4 -3.0
    inn 0.6 outp 1.2 sn 1.8 vdd 2.4 g4b 3.0
}
foreach net [array names column_u] {
    set column($net) [expr {$axis + $column_u($net)}]
    set column_low($net) 1e9
    set column_high($net) -1e9
}

# A piece is {kind u w l nf gate nets}: nets of the diffusion columns (MOS, left to right as
# drawn) or of the bottom and top contacts (resistor), or bottom and top plate (MIM).
proc mos {type u w l nf gate nets} {return [list $type $u $w $l $nf $gate $nets]}
proc res {u w l bottom top} {return [list r $u $w $l 1 {} [list $bottom $top]]}

proc piece_width {piece} {
    lassign $piece kind u w l nf
    switch $kind {
        n {return [expr {0.3 + $nf * ($l + 0.38)}]}
        p {return [expr {0.92 + $nf * ($l + 0.38)}]}
        r - t {return $w}
        c {return [expr {$w + 1.2}]}
    }
}

proc piece_height {piece} {
    lassign $piece kind u w l nf
    switch $kind {
        n - p {return [expr {double($w) / $nf + 0.68}]}
        r {return [expr {$l + 0.86}]}
        c {return [expr {$l + 1.2}]}
        t {return 0.0}
    }
}

# the piece's left edge, from its distance to the axis on side -1 or +1
proc piece_x {piece side} {
    global axis
    set u [lindex $piece 1]
    if {$side < 0} {return [expr {$axis - $u - [piece_width $piece]}]}
    return [expr {$axis + $u}]
}

# half rows, written for the p half: net names are swapped for the n half
set p_to_n {inp inn inn inp outn outp outp outn gp gn sp sn gmp gmn fmp fmn smp smn}

# resistor array: Rg 2 x 59.9 um, Rf 2 x 86.2 um, switched leg 2 x 85.4 um, dummies at both ends
# The legs' ends sit at the top, next to the switch row, and their middles at the bottom, so the
# summing node and output columns stay short. Long columns side by side put 17 fF between inp and
# outn, a capacitor across Rf that cost 7 MHz of the gain-4 bandwidth.
set array_half [list \
    [res 3.6 5.6 86.2 vss vss] \
    [res 10.4 16 59.9 gmp inp] [res 27.6 5.6 86.2 fmp inp] [res 34.4 5.6 85.4 smp sp] \
    [res 41.2 5.6 85.4 smp outn] [res 48.0 5.6 86.2 fmp outn] [res 54.8 16 59.9 gmp gp] \
    [res 72.0 5.6 86.2 vss vss]]

# gain switch (columns alternate sp and inp and end on sp, so the summing node carries 14 of
# the 29), the tie of its well and Cf
# The well sits on the summing node, so it covers the switch alone and is tied at its outer
# end, and no track runs over it.
set switch_half [list \
    [mos p 3.6 70 0.13 28 g4 [concat [lrepeat 14 sp inp] sp]] \
    [list t 19.4 1.0 0 1 {} {inp}] \
    [list c 21.6 9.05 9.05 1 {} {outn sp}]]

proc mirrored {pieces} {
    global p_to_n
    set result {}
    foreach piece $pieces {
        foreach index {5 6} {
            set nets {}
            foreach net [lindex $piece $index] {
                lappend nets [expr {[dict exists $p_to_n $net] ? [dict get $p_to_n $net] : $net}]
            }
            lset piece $index $nets
        }
        lappend result $piece
    }
    return $result
}

# gain4 pull-down (two 0.3u/100u in series, gates on vdd) and the two inverters
set decode_n_left [list \
    [mos n 3.6 0.5 0.13 1 gain4 {g4b vss}] \
    [mos n 5.01 0.3 100 1 vdd {pd1 gain4}]]
set decode_n_right [list \
    [mos n 3.6 1 0.13 1 g4b {vss g4}] \
    [mos n 5.01 0.3 100 1 vdd {pd1 vss}]]
set decode_p_left [list [mos p 3.6 1 0.13 1 gain4 {g4b vdd}]]
set decode_p_right [list [mos p 3.6 2 0.13 1 g4b {vdd g4}]]

# rows: {kind well left right}, well being the net of a MOS row's tie
set rows [list \
    [list mos vss $decode_n_left $decode_n_right] \
    [list mos vdd $decode_p_left $decode_p_right] \
    [list passive {} $array_half [mirrored $array_half]] \
    [list mos {} $switch_half [mirrored $switch_half]]]

# drawing

proc place {piece x y name} {
    lassign $piece kind u w l nf
    box ${x}um ${y}um ${x}um ${y}um
    switch $kind {
        n - p {
            set generator [expr {$kind eq "n" ? "sg13g2::sg13_lv_nmos" : "sg13g2::sg13_lv_pmos"}]
            magic::gencell $generator $name w [expr {double($w) / $nf}] l $l nf $nf \
                topc 0 botc 1 conn_gates 1 viasrc 0 viadrn 0
        }
        r {magic::gencell sg13g2::rppd $name w $w l $l bar 0 guard 0}
        c {magic::gencell sg13g2::cap_cmim $name w $w l $l}
        t {
            # n-well tie beside the switch, the well joined to the switch's own
            set x_far [expr {$x + $w}]
            rect nwell [expr {$x - 0.7}] [expr {$y + 0.06}] [expr {$x_far + 0.7}] [expr {$y + 3.18}]
            rect nsc $x [expr {$y + 0.4}] $x_far [expr {$y + 2.8}]
            rect nsd [expr {$x - 0.07}] [expr {$y + 0.33}] [expr {$x_far + 0.07}] [expr {$y + 2.87}]
            rect m1 [expr {$x - 0.06}] [expr {$y + 0.34}] [expr {$x_far + 0.06}] [expr {$y + 2.86}]
            return
        }
    }
    select cell $name
    set bbox [box values]
    if {abs([lindex $bbox 2] - [lindex $bbox 0] - [piece_width $piece]) > 0.006 || abs([lindex $bbox 0] - $x) > 0.006} {
        puts stderr "tahr_fda_fb.tcl: $name is drawn at $bbox, not [piece_width $piece] um wide at $x"
        quit -noprompt
    }
    select clear
}

# the piece's drops onto the tracks: {zone net x y_from}
proc drops {piece x y} {
    lassign $piece kind u w l nf gate nets
    set result {}
    switch $kind {
        n - p {
            set step [expr {$l + 0.38}]
            set first [expr {$x + [piece_width $piece] / 2.0 - $nf * $step / 2.0}]
            set top [expr {$y + double($w) / $nf + 0.3}]
            # clear of the gate strap, which reaches under the end contacts of a long gate
            set clear [expr {double($w) / $nf < 0.5 ? 0.1 : 0.0}]
            lappend result [list below $gate [expr {$first + ($nf / 2 + 0.5) * $step}] [expr {$y + 0.2}]]
            set k 0
            foreach net $nets {
                set x_column [expr {$first + $k * $step}]
                rect m1 [expr {$x_column - 0.1}] [expr {$top - 0.2 + $clear}] [expr {$x_column + 0.1}] [expr {$top + 0.5}]
                via via1 $x_column [expr {$top + 0.35}]
                lappend result [list above $net $x_column [expr {$top + 0.35}]]
                incr k
            }
        }
        r {
            lassign $nets bottom top
            set centre [expr {$x + $w / 2.0}]
            if {$bottom eq "vss" && $top eq "vss"} {
                # dummy: both contacts strapped on Metal2
                rect m2 [expr {$centre - 0.3}] [expr {$y + 0.2}] [expr {$centre + 0.3}] [expr {$y + $l + 0.66}]
                return [list [list below vss $centre [expr {$y + 0.2}]]]
            }
            lappend result [list below $bottom $centre [expr {$y + 0.2}]]
            lappend result [list above $top $centre [expr {$y + $l + 0.66}]]
        }
        c {
            lassign [mim_taps $x $y $w] xb yb xt yt
            lassign $nets bottom top
            lappend result [list below $bottom $xb $yb] [list below $top $xt $yt]
        }
        t {
            set centre [expr {$x + $w / 2.0}]
            via via1 $centre [expr {$y + 2.6}]
            lappend result [list above [lindex $nets 0] $centre [expr {$y + 2.6}]]
        }
    }
    return $result
}

cellname create tahr_fda_fb
load tahr_fda_fb
select top cell
box 0 0 0 0

# the input legs' far ends drop straight to the bottom edge on Metal4
set pin_drops {}
set count 0
set y 0.0
foreach row $rows {
    lassign $row kind well left right

    set placed {}
    set x_low 1e9
    set x_high -1e9
    foreach side {-1 1} pieces [list $left $right] {
        foreach piece $pieces {
            set x [piece_x $piece $side]
            lappend placed $piece $x $side
            set x_low [expr {min($x_low, $x)}]
            set x_high [expr {max($x_high, $x + [piece_width $piece])}]
        }
    }

    # device height
    # A MIM reaches above its row's tracks, which run on Metal3 below its plates. Taking the
    # tracks over it lengthened the switch's drain and source stubs, side by side, and put
    # 49 fF between inp and sp.
    set height 0.0
    set cap_height 0.0
    foreach {piece x side} $placed {
        if {[lindex $piece 0] eq "c"} {
            set cap_height [expr {max($cap_height, [piece_height $piece])}]
        } else {
            set height [expr {max($height, [piece_height $piece])}]
        }
    }

    # Track levels: a net's run goes from its column (if any) to its farthest drop, and nets
    # whose runs do not overlap share a level. The pin nets gp and gn take no track.
    set tap_height [dict get {vss 0.3 vdd 0.86 {} 0.0} $well]
    set y_below [expr {$y + $tap_height + 1.0}]
    array unset span
    foreach {piece x side} $placed {
        lassign $piece type u w l nf gate nets
        set x_far [expr {$x + [piece_width $piece]}]
        switch $type {
            n - p {
                set ends [list [list below $gate [expr {($x + $x_far) / 2.0}]]]
                foreach net $nets {lappend ends [list above $net $x] [list above $net $x_far]}
            }
            r {set ends [list [list below [lindex $nets 0] $x] [list above [lindex $nets 1] $x]]}
            c {set ends [list [list below [lindex $nets 0] $x] [list below [lindex $nets 1] $x]]}
            t {set ends [list [list above [lindex $nets 0] $x]]}
        }
        foreach end $ends {
            lassign $end zone net x_end
            if {$net eq "" || $net in {gp gn}} continue
            if {![info exists span($zone,$net)]} {
                set span($zone,$net) [expr {[info exists column($net)] ? [list $column($net) $column($net)] : [list $x_end $x_end]}]
            }
            lassign $span($zone,$net) x0 x1
            set span($zone,$net) [list [expr {min($x0, $x_end - 0.5)}] [expr {max($x1, $x_end + 0.5)}]]
        }
    }
    array unset level
    foreach zone {below above} {
        set runs($zone) {}
        foreach key [lsort [array names span $zone,*]] {
            lassign $span($key) x0 x1
            set n 0
            while {1} {
                set free 1
                foreach run $runs($zone) {
                    lassign $run other_level r0 r1
                    if {$other_level == $n && $x0 < $r1 + 1.0 && $r0 < $x1 + 1.0} {set free 0}
                }
                if {$free} break
                incr n
            }
            lappend runs($zone) [list $n $x0 $x1]
            set level($key) $n
        }
        set levels($zone) 0
        foreach run $runs($zone) {set levels($zone) [expr {max($levels($zone), [lindex $run 0] + 1)}]}
    }
    set y_device [expr {$y_below + $levels(below) * $pitch + 0.6}]
    if {$kind eq "passive"} {set y_device [expr {$y_device + 0.4}]}
    if {[lsearch -exact -index 0 [concat $left $right] c] >= 0} {set y_device [expr {$y_device + 2.6}]}
    set y_above [expr {$y_device + $height + 0.6}]
    set y_top [expr {max($y_above + $levels(above) * $pitch + 0.4, $y_device + $cap_height + 0.4)}]

    # devices and drops
    array unset reach
    foreach {piece x side} $placed {
        place $piece $x $y_device d[incr count]
        foreach drop [drops $piece $x $y_device] {
            lassign $drop zone net x_drop y_from
            if {$net in {gp gn}} {
                m2_stub $x_drop $y_from [expr {$y_from - 0.6}]
                stack $x_drop [expr {$y_from - 0.6}] {via2 via3}
                lappend pin_drops $net $x_drop [expr {$y_from - 0.6}]
                continue
            }
            set y_track [expr {($zone eq "below" ? $y_below : $y_above) + $level($zone,$net) * $pitch}]
            m2_stub $x_drop $y_from [expr {$zone eq "below" ? $y_track - 0.15 : $y_track + 0.15}]
            via via2 $x_drop $y_track
            lappend reach($zone,$net) $x_drop
        }
    }

    # tracks
    foreach key [array names reach] {
        lassign [split $key ,] zone net
        set y_track [expr {($zone eq "below" ? $y_below : $y_above) + $level($key) * $pitch}]
        set ends $reach($key)
        if {[info exists column($net)]} {
            lappend ends $column($net)
            via via3 $column($net) $y_track
            set column_low($net) [expr {min($column_low($net), $y_track)}]
            set column_high($net) [expr {max($column_high($net), $y_track)}]
        }
        rect m3 [expr {[tcl::mathfunc::min {*}$ends] - 0.15}] [expr {$y_track - 0.1}] \
            [expr {[tcl::mathfunc::max {*}$ends] + 0.15}] [expr {$y_track + 0.1}]
    }

    # ties: the substrate under the NMOS row, the well of the PMOS row
    if {$well ne ""} {
        set y_tap [expr {$y + 0.2}]
        set y_mid [expr {$y_tap + $tap_height / 2.0}]
        set y_cap [expr {$y_tap + $tap_height}]
        if {$well eq "vss"} {
            rect psc $x_low $y_tap $x_high $y_cap
            rect psd [expr {$x_low - 0.07}] [expr {$y_tap - 0.07}] [expr {$x_high + 0.07}] [expr {$y_cap + 0.07}]
        } else {
            rect nwell [expr {$x_low - 0.6}] [expr {$y_tap - 0.4}] [expr {$x_high + 0.6}] [expr {$y_above - 0.2}]
            rect nsc $x_low $y_tap $x_high $y_cap
            rect nsd [expr {$x_low - 0.07}] [expr {$y_tap - 0.07}] [expr {$x_high + 0.07}] [expr {$y_cap + 0.07}]
        }
        rect m1 [expr {$x_low - 0.06}] [expr {$y_tap - 0.06}] [expr {$x_high + 0.06}] [expr {$y_cap + 0.06}]
        stack $column($well) $y_mid {via1 via2 via3}
        set column_low($well) [expr {min($column_low($well), $y_mid)}]
        set column_high($well) [expr {max($column_high($well), $y_mid)}]
    }

    set y [expr {$y_top + 1.0}]
}
set y_edge [expr {$y - 1.0}]

# columns, the pins at the edges
set ports {gp gn inp inn outp outn gain4 vdd vss}
foreach net {inp inn outp outn vdd vss} {
    rect m4 [expr {$column($net) - 0.1}] [expr {$column_low($net) - 0.15}] [expr {$column($net) + 0.1}] $y_edge
    set pin($net) [list $column($net) $y_edge]
}
foreach net {g4 g4b sp sn} {
    rect m4 [expr {$column($net) - 0.1}] [expr {$column_low($net) - 0.15}] [expr {$column($net) + 0.1}] [expr {$column_high($net) + 0.15}]
}
rect m4 [expr {$column(gain4) - 0.1}] 0 [expr {$column(gain4) + 0.1}] [expr {$column_high(gain4) + 0.15}]
set pin(gain4) [list $column(gain4) 0]
foreach {net x y_drop} $pin_drops {
    rect m4 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] [expr {$y_drop + 0.2}]
    set pin($net) [list $x 0]
}
set index 1
foreach net $ports {
    lassign $pin($net) x y_pin
    box ${x}um ${y_pin}um ${x}um ${y_pin}um
    label $net c m4
    port make $index
    incr index
}

file mkdir $out_dir
gds write $out_dir/tahr_fda_fb.gds
quit -noprompt
