# tahr_fda_core, placed from the kit's device generators
#
# Floorplan, bottom to top: the nb filter, the stage-2 sinks, the nb charge dummy, the tails,
# reference and bias legs interdigitated, the pair cascodes' gate leg, the NMOS cascodes with
# the bias switches and the replica, the input pair, the stage-1 loads with the fixed-share
# unit and MPA, MPB, the PMOS cascodes, stage 2, the EA pair, the passives (CM detector, Rz and
# Cc) and the power-down decode. Every row is split by a wiring channel down the vertical axis, the p half
# of stage 2 (devices, sinks, cascodes, Rz and Cc) to its left and the n half mirrored to its
# right, so matched nets get mirrored wiring. Nets run on Metal3 tracks above and below each
# row and on one Metal4 column each in the channel.
# Rows are computed from the sizes in the table, so a change in ip/ needs only its line here.

# device sizes, as in ip/ (w and l in um, w over all ng fingers)
#   name        type  w     l     ng   drain  gate   source
set mos_table {
    xmref_cas   n     32    0.5   4    ibias  ncas   nref
    xmref_sw    n     2     0.13  1    nref   vdd    nrefm
    xmref       n     16    2     4    nrefm  nb     vss
    xmpb_n_cas  n     11.4  0.4   2    pb     vref   npb
    xmpb_sw     n     2     0.13  1    npb    en     npbm
    xmpb_n      n     16    2     4    npbm   nb     vss
    xmpb_cas    p     10    0.3   2    pb     pcas   ppb
    xmpb        p     20    0.5   4    ppb    pb     vdd
    xmpc_n_cas  n     8     0.5   1    pcas   ncas   npc
    xmpc_n      n     16    2     4    npc    nb     vss
    xmpc        p     4     1     1    pcas   pcas   vdd
    xmst_sw     n     2     0.13  1    pst    en     nst
    xmst_n      n     16    2     4    nst    nb     vss
    xmst        p     10    0.5   2    pst    pst    vdd
    xmnc_p      p     10    0.5   2    ncas   pst    vdd
    xmnc        n     1     2     1    ncas   ncas   vss
    xmcs_p      p     10    0.5   2    ncs    pst    vdd
    xmcs        n     1     1.5   1    ncs    ncs    vss
    xmnt_p      p     10    0.5   2    ntail  pst    vdd
    xmnt        n     11.4  0.3   2    ntail  ntail  nts
    xmnt_e      n     11.4  0.4   2    vdd    vref   nts
    xmnt_sw     n     4     0.13  1    nts    en     ntm
    xmnt_n      n     32    2     8    ntm    nb     vss
    xm1p        n     40    0.4   8    d1p    inp    tail
    xm1n        n     40    0.4   8    d1n    inn    tail
    xm1cp       n     40    0.3   8    x1p    nc1    d1p
    xm1cn       n     40    0.3   8    x1n    nc1    d1n
    xmrep_p     p     18    0.5   4    nc1    pb     vdd
    xmrep       n     6     0.3   1    nc1    nc1    nrep
    xmtail_c    n     150   0.3   30   tail   ntail  tailm
    xmtail_sw   n     28    0.13  4    tailm  vdd    tails
    xmtail      n     224   2     56   tails  nb     vss
    xmfixp      p     60    0.5   12   lp     pb     vdd
    xmfixn      p     60    0.5   12   ln     pb     vdd
    xmpap       p     36    0.3   4    lp     pa     vdd
    xmpan       p     36    0.3   4    ln     pa     vdd
    xmcasp      p     65    0.3   13   x1p    pcas   lp
    xmcasn      p     65    0.3   13   x1n    pcas   ln
    xm2p        p     250   0.35  25   outp   x1p    vdd
    xm2n        p     250   0.35  25   outn   x1n    vdd
    xmsp        n     560   2     140  sp     nb     vss
    xmsn        n     560   2     140  sn     nb     vss
    xmscp       n     80    0.3   16   outp   ncs    sp
    xmscn       n     80    0.3   16   outn   ncs    sn
    xmbp        p     36    0.3   4    outp   pcm    vdd
    xmbn        p     36    0.3   4    outn   pcm    vdd
    xmecm       n     40    0.4   8    pa     cms    etail
    xmerf       n     40    0.4   8    pcm    vref   etail
    xmetail_sw  n     14    0.13  2    etail  en     etm
    xmetail     n     112   2     28   etm    nb     vss
    xmpa        p     36    0.3   4    ca     pa     vdd
    xmpac       p     35    0.3   7    pa     pcas   ca
    xmpb_cmfb   p     36    0.3   4    cb     pcm    vdd
    xmpbc       p     35    0.3   7    pcm    pcas   cb
    xmpu1       p     0.5   66    1    pu     vss    vdd
    xmpu2       p     0.5   66    1    pd     vss    pu
    xmi1p       p     2     0.13  1    en     pd     vdd
    xmi1n       n     1     0.13  1    en     pd     vss
    xmi2p       p     2     0.13  1    off    en     vdd
    xmi2n       n     1     0.13  1    off    en     vss
    xmref_pd    n     2     0.13  1    ibias  off    nref
    xmnb_q      n     400   2     20   off    nb     off
    xmpst_pu    p     1     0.13  1    pst    en     vdd
    xmpb_pu     p     1     0.13  1    pb     en     vdd
    xmpc_pu     p     1     0.13  1    pcas   en     vdd
    xmnc_pd     n     1     0.13  1    ncas   off    vss
    xmcs_pd     n     1     0.13  1    ncs    off    vss
    xmnt_pd     n     1     0.13  1    ntail  off    vss
    xmx1p_pu    p     2     0.13  1    x1p    en     vdd
    xmx1n_pu    p     2     0.13  1    x1n    en     vdd
    xmnc1_pd    n     1     0.13  1    nc1    off    vss
    xmtl_pd     n     1     0.13  1    tail   off    vss
    xmpa_pu     p     1     0.13  1    pa     en     vdd
    xmpcm_pu    p     1     0.13  1    pcm    en     vdd
}

# resistors (rppd) and capacitors (cap_cmim), first terminal first
#   name   kind  w     l      first  second
set passive_table {
    xrnb   r     1     7.7    ibias  nb
    xrrep  r     0.5   23.6   nrep   tail
    xcnb   c     25.8  25.8   nb     vss
    xcbyp  c     14    14     nc1    tail
    xrp    r     0.5   98.2   senp   cms
    xrn    r     0.5   98.2   senn   cms
    xcp    c     10    10     senp   cms
    xcn    c     10    10     senn   cms
    xccp   c     20    20     x1p    zp
    xccn   c     20    20     x1n    zn
    xrzp   r     2     3      zp     outp
    xrzn   r     2     3      zn     outn
}

set ports {inp inn outp outn senp senn vref ibias pd vdd vss}
set probed {x1p x1n pa pcm cms nb ncas ncs ntail pb pcas pst tail nc1 en off}
set out_dir build/layout
set max_half 85.0

# grid and clearances (um)
set pitch 0.6
set mos_gap 0.6
set passive_gap 1.2
set zone_gap 0.6

foreach {name type w l ng drain gate source} $mos_table {
    set mos($name) [dict create type $type finger_width [expr {double($w) / $ng}] l $l ng $ng \
        drain $drain gate $gate source $source]
}
foreach {name kind w l first second} $passive_table {
    set passive($name) [dict create kind $kind w $w l $l first $first second $second]
}

# pieces
# A row is built from pieces: part of a transistor's fingers, a dummy, a resistor or a
# capacitor. Each piece names the nets it takes from the tracks below and above it.

proc mos_piece {name nf} {
    global mos
    set device $mos($name)
    dict set device nf $nf
    dict set device below [list [dict get $device gate]]
    dict set device above [list [dict get $device drain] [dict get $device source]]
    dict set device kind mos
    return $device
}

proc dummy_piece {name nf} {
    global mos
    set device [mos_piece $name $nf]
    set rail [expr {[dict get $device type] eq "n" ? "vss" : "vdd"}]
    foreach key {drain gate source} {dict set device $key $rail}
    dict set device below [list $rail]
    dict set device above [list $rail]
    return $device
}

# a resistor, or one of its segments in series (top and bottom nets given)
proc res_piece {name bottom top {segments 1}} {
    global passive
    set device $passive($name)
    dict set device l [expr {[dict get $device l] / $segments}]
    dict set device bottom $bottom
    dict set device top $top
    dict set device below [list $bottom]
    dict set device above [list $top]
    return $device
}

proc dummy_res {name} {
    return [res_piece $name vss vss 2]
}

proc cap_piece {name} {
    global passive
    set device $passive($name)
    dict set device below [list [dict get $device first] [dict get $device second]]
    dict set device above {}
    return $device
}

proc whole {name} {
    global mos used
    set used($name) 1
    return [mos_piece $name [dict get $mos($name) ng]]
}

# fingers of one transistor in pieces of unit fingers, the remainder last
proc fingers {name unit} {
    global mos used
    set used($name) 1
    set ng [dict get $mos($name) ng]
    set pieces {}
    for {set done 0} {$done < $ng} {incr done $unit} {
        lappend pieces [mos_piece $name [expr {min($unit, $ng - $done)}]]
    }
    return $pieces
}

# spread several piece lists over one sequence, each evenly
proc interleave {args} {
    set keyed {}
    set order 0
    foreach pieces $args {
        set count [llength $pieces]
        set index 0
        foreach piece $pieces {
            lappend keyed [list [expr {($index + 0.5) / $count}] [incr order] $piece]
            incr index
        }
    }
    set sequence {}
    foreach item [lsort -real -index 0 [lsort -integer -index 1 $keyed]] {
        lappend sequence [lindex $item 2]
    }
    return $sequence
}

# ABBA ABBA for two matched devices
proc centroid {first second unit} {
    set a [fingers $first $unit]
    set b [fingers $second $unit]
    set sequence {}
    for {set i 0} {$i < [llength $a]} {incr i} {
        if {$i % 2 == 0} {
            lappend sequence [lindex $a $i] [lindex $b $i]
        } else {
            lappend sequence [lindex $b $i] [lindex $a $i]
        }
    }
    return $sequence
}

# Generator geometry: a finger pitch of l + 0.38, 0.15 of diffusion past the end contacts,
# 0.31 of n-well on each side of a PMOS, 0.6 of Metal5 around a MIM. The placement checks
# each width against the cell that the generator draws.
proc piece_width {piece} {
    switch [dict get $piece kind] {
        mos {
            set width [expr {0.3 + [dict get $piece nf] * ([dict get $piece l] + 0.38)}]
            if {[dict get $piece type] eq "p"} {set width [expr {$width + 0.62}]}
            return $width
        }
        r {return [dict get $piece w]}
        c {return [expr {[dict get $piece w] + 1.2}]}
    }
}

proc piece_height {piece} {
    switch [dict get $piece kind] {
        mos {return [expr {[dict get $piece finger_width] + 0.68}]}
        r {return [expr {[dict get $piece l] + 0.86}]}
        c {return [expr {[dict get $piece l] + 1.2}]}
    }
}

proc list_width {pieces gap} {
    set width 0.0
    foreach piece $pieces {set width [expr {$width + [piece_width $piece] + $gap}]}
    return $width
}

# A sequence centred on the axis, its first half to the left.
proc centred {sequence} {
    set half [expr {[llength $sequence] / 2}]
    return [list [lreverse [lrange $sequence 0 [expr {$half - 1}]]] [lrange $sequence $half end]]
}

# rows
# Each row is {kind left right}: left pieces go outward from the axis to the left, right
# pieces outward to the right.

set rows {}

# nb filter
lappend rows [list passive [list [res_piece xrnb ibias nb]] [list [cap_piece xcnb]]]

# stage-2 sinks, then the nb charge dummy, p half left and n half right, wrapped over as many
# rows as they need
proc wrapped_rows {left_pieces right_pieces dummy} {
    global rows max_half mos_gap
    set per_row [expr {max(1, int($max_half / ([piece_width [lindex $left_pieces 0]] + $mos_gap)))}]
    set count [expr {max([llength $left_pieces], [llength $right_pieces])}]
    for {set start 0} {$start < $count} {incr start $per_row} {
        set last [expr {$start + $per_row - 1}]
        set left [concat [lrange $left_pieces $start $last] [list [dummy_piece $dummy 2]]]
        set right [concat [lrange $right_pieces $start $last] [list [dummy_piece $dummy 2]]]
        lappend rows [list n $left $right]
    }
}
wrapped_rows [fingers xmsp 10] [fingers xmsn 10] xmsp
set charge [fingers xmnb_q 5]
set half [expr {[llength $charge] / 2}]
wrapped_rows [lrange $charge 0 [expr {$half - 1}]] [lrange $charge $half end] xmnb_q

# tails, reference and bias legs, in units of the reference's fingers
set unit [dict get $mos(xmref) ng]
set mirrors [interleave [fingers xmtail $unit] [fingers xmetail $unit] [fingers xmref $unit] \
    [fingers xmpb_n $unit] [fingers xmpc_n $unit] [fingers xmst_n $unit] [fingers xmnt_n $unit]]
set per_row [expr {max(2, 2 * int($max_half / ([piece_width [lindex $mirrors 0]] + $mos_gap)))}]
for {set start 0} {$start < [llength $mirrors]} {incr start $per_row} {
    set sequence [concat [list [dummy_piece xmref 1]] \
        [lrange $mirrors $start [expr {$start + $per_row - 1}]] [list [dummy_piece xmref 1]]]
    lappend rows [list n {*}[centred $sequence]]
}

# the replica's resistor and bypass, right below the tail cascode, so that tail and nc1 stay short
lappend rows [list passive [list [res_piece xrrep nrep tail]] [list [cap_piece xcbyp]]]

# NMOS cascodes, the tail cascode split over both sides, with the bias switches and the
# cascode-gate replica and the pulls of tail and nc1
set half_tail [expr {([dict get $mos(xmtail_c) ng] + 1) / 2}]
lappend rows [list n \
    [concat [fingers xmscp 8] [list [whole xm1cp]] [lrange [fingers xmtail_c $half_tail] 0 0] \
        [list [whole xmtail_sw] [whole xmref_cas] [whole xmref_sw] [whole xmref_pd] \
            [whole xmpb_n_cas] [whole xmpb_sw] [whole xmnc] [whole xmnc_pd] [whole xmnt] \
            [whole xmnt_pd]]] \
    [concat [fingers xmscn 8] [list [whole xm1cn]] [lrange [fingers xmtail_c $half_tail] 1 end] \
        [list [whole xmrep] [whole xmtl_pd] [whole xmnc1_pd] [whole xmpc_n_cas] [whole xmcs] \
            [whole xmcs_pd] [whole xmnt_e] [whole xmnt_sw] [whole xmst_sw]]]]

# input pair, common centroid with dummies, alone in its row
set pair [concat [list [dummy_piece xm1p 2]] [centroid xm1p xm1n 4] [list [dummy_piece xm1p 2]]]
lappend rows [list n {*}[centred $pair]]

# stage-1 loads beside the fixed-share unit, the replica's source and MPA, MPB
set loads [interleave [fingers xmfixp 3] [fingers xmfixn 3] [fingers xmpap 2] [fingers xmpan 2] \
    [fingers xmpb 2] [fingers xmrep_p 2] [fingers xmpa 2] [fingers xmpb_cmfb 2]]
set loads [concat [list [dummy_piece xmfixp 1]] $loads [list [dummy_piece xmfixp 1]]]
lappend rows [list p {*}[centred $loads]]

# PMOS cascodes and the bias PMOS
lappend rows [list p \
    [list [whole xmpa_pu] [whole xmcasp] [whole xmpac] [whole xmpb_cas] [whole xmpb_pu] \
        [whole xmst] [whole xmpst_pu] [whole xmnc_p]] \
    [list [whole xmpcm_pu] [whole xmcasn] [whole xmpbc] [whole xmpc] [whole xmpc_pu] \
        [whole xmcs_p] [whole xmnt_p]]]

# stage 2, the halves mirrored
lappend rows [list p \
    [concat [list [whole xmx1p_pu]] [fingers xm2p 7] [list [whole xmbp] [dummy_piece xm2p 2]]] \
    [concat [list [whole xmx1n_pu]] [fingers xm2n 7] [list [whole xmbn] [dummy_piece xm2n 2]]]]

# EA pair and its tail switch, right below the CM detector, so that cms stays short
set ea [concat [list [dummy_piece xmecm 2]] [centroid xmecm xmerf 2] [list [dummy_piece xmecm 2]]]
lassign [centred $ea] left right
lappend rows [list n $left [concat $right [list [whole xmetail_sw]]]]

# CM detector resistors in two segments each, ABBA with dummies, its capacitors, then Rz
# and Cc of each half
set detector [list [cap_piece xcp] [dummy_res xrp] \
    [res_piece xrp senp rpm 2] [res_piece xrn senn rnm 2] \
    [res_piece xrn cms rnm 2] [res_piece xrp cms rpm 2] \
    [dummy_res xrp] [cap_piece xcn]]
lassign [centred $detector] left right
lappend rows [list passive \
    [concat $left [list [res_piece xrzp zp outp] [cap_piece xccp]]] \
    [concat $right [list [res_piece xrzn zn outn] [cap_piece xccn]]]]

# power-down decode, the pull-up of pd split over both sides
lappend rows [list p [list [whole xmi1p] [whole xmpu1]] [list [whole xmi2p] [whole xmpu2]]]
lappend rows [list n [list [whole xmi1n]] [list [whole xmi2n]]]

# every transistor of the table is placed once
foreach {name kind w l ng drain gate source} $mos_table {
    if {![info exists used($name)]} {
        puts stderr "tahr_fda_core.tcl: $name is in no row"
        quit -noprompt
    }
}

# channel
# One Metal4 column a net, down the axis. Each p net of a matched pair lies the same
# distance left of the axis as its n net lies right of it, and the pairs are kept apart
# by the single nets, so that the halves see the same wiring.

set pairs {x1p x1n outp outn zp zn inp inn d1p d1n sp sn lp ln senp senn rpm rnm ca cb pa pcm}
set singles {}
foreach row $rows {
    foreach piece [concat [lindex $row 1] [lindex $row 2]] {
        foreach net [concat [dict get $piece below] [dict get $piece above]] {
            if {$net ni $pairs && $net ni $singles} {lappend singles $net}
        }
    }
}
# The nets that move with the input CM (tail and the replica leg's) take the outermost columns,
# away from the matched nets, because a coupling to one half only turns CM into DM. The
# decode's nets reach every row, so they go there too.
set late {tail nc1 nrep tailm tails etail etm pd pu en off}
set singles [concat [lsearch -all -inline -not -regexp $singles "^([join $late |])\$"] $late]
set slots_left {vss}
set slots_right {vdd}
set singles [lsearch -all -inline -not -regexp $singles {^(vss|vdd)$}]
set index 0
foreach {p_net n_net} $pairs {
    lappend slots_left $p_net
    lappend slots_right $n_net
    if {$index < [llength $singles]} {lappend slots_left [lindex $singles $index]}
    if {$index + 1 < [llength $singles]} {lappend slots_right [lindex $singles [expr {$index + 1}]]}
    incr index 2
}
foreach net [lrange $singles $index end] {
    if {[llength $slots_left] <= [llength $slots_right]} {lappend slots_left $net} else {lappend slots_right $net}
}
set channel_half [expr {max([llength $slots_left], [llength $slots_right]) * $pitch + 0.5}]
set axis $channel_half
foreach row $rows {
    set gap [expr {[lindex $row 0] eq "passive" ? $passive_gap : $mos_gap}]
    set axis [expr {max($axis, [list_width [lindex $row 1] $gap] + $channel_half + 1.0)}]
}
set nets [concat $slots_left $slots_right]
set index 0
foreach net $slots_left {
    set column($net) [expr {$axis - ($index + 0.5) * $pitch}]
    incr index
}
set index 0
foreach net $slots_right {
    set column($net) [expr {$axis + ($index + 0.5) * $pitch}]
    incr index
}
foreach net $nets {
    set column_low($net) 1e9
    set column_high($net) -1e9
}

# drawing

source [file join [file dirname [info script]] metal.tcl]

# The lowest of count adjacent levels on which a run from x0 to x1 meets no other run, 1 um
# apart; the run is entered on each of them.
proc free_level {name x0 x1 count} {
    upvar 1 $name levels
    set level 0
    while 1 {
        set free 1
        for {set k $level} {$k < $level + $count && $k < [llength $levels]} {incr k} {
            foreach run [lindex $levels $k] {
                if {$x0 < [lindex $run 1] + 1.0 && [lindex $run 0] < $x1 + 1.0} {set free 0}
            }
        }
        if {$free} break
        incr level
    }
    for {set k $level} {$k < $level + $count} {incr k} {
        while {$k >= [llength $levels]} {lappend levels {}}
        lset levels $k [concat [lindex $levels $k] [list [list $x0 $x1]]]
    }
    return $level
}

# a drop onto a track: Metal2 from y_from to the track, Via2, and the track's reach noted
proc to_track {net zone x y_from} {
    global reach
    set y [track_y $zone $net $x]
    if {$zone eq "below"} {m2_stub $x $y_from [expr {$y - 0.15}]} else {m2_stub $x $y_from [expr {$y + 0.15}]}
    via via2 $x $y
    lappend reach($zone,$net) $x
}

# A net's track at x: its own level, but for a crossed pair the lower of the two levels on the
# side where the net runs low (the p net's left, the n net's right), the upper one elsewhere.
proc track_y {zone net x} {
    global track crossed axis
    if {![info exists crossed($zone,$net)]} {return $track($zone,$net)}
    lassign $crossed($zone,$net) partner low_side
    set levels [lsort -real [list $track($zone,$net) $track($zone,$partner)]]
    return [lindex $levels [expr {($x < $axis) == ($low_side eq "left") ? 0 : 1}]]
}

# Via3 from a track onto the net's column, which then reaches that level
proc column_via {net y} {
    global column column_low column_high
    via via3 $column($net) $y
    set column_low($net) [expr {min($column_low($net), $y)}]
    set column_high($net) [expr {max($column_high($net), $y)}]
}

# A pair's crossover on the axis. Left of it the p net is on the lower level and the n net
# on the upper; right of it the other way round. The n net steps down on Metal3 at the axis,
# and the p net steps up on Metal2 0.6 um left of it and runs under the n net's step to
# 0.6 um right of it. Each half is joined to its net's column, which lies on its own side.
proc cross_over {zone p_net n_net} {
    global track reach column axis
    set y_low $track($zone,$p_net)
    set y_high $track($zone,$n_net)
    set x_up [expr {$axis - 0.6}]
    set x_over [expr {$axis + 0.6}]
    foreach {net side} [list $p_net left $n_net left $p_net right $n_net right] {
        set xs {}
        foreach x $reach($zone,$net) {
            if {($side eq "left") == ($x < $axis)} {lappend xs $x}
        }
        if {[llength $xs] == 0} {
            puts stderr "tahr_fda_core.tcl: $net has no drop $side of the axis in its crossover"
            quit -noprompt
        }
        set part($net,$side) $xs
    }
    # Both nets run over the pair's whole span, so that the net with the outer drops is not
    # the longer one.
    set x_start [expr {min([tcl::mathfunc::min {*}$part($p_net,left) {*}$part($n_net,left)], $column($p_net)) - 0.15}]
    set x_end [expr {max([tcl::mathfunc::max {*}$part($p_net,right) {*}$part($n_net,right)], $column($n_net)) + 0.15}]
    # p: lower level to x_up, Metal2 up and across, upper level from x_over
    rect m3 $x_start [expr {$y_low - 0.1}] [expr {$x_up + 0.15}] [expr {$y_low + 0.1}]
    via via2 $x_up $y_low
    rect m2 [expr {$x_up - 0.1}] $y_low [expr {$x_up + 0.1}] [expr {$y_high + 0.1}]
    rect m2 [expr {$x_up - 0.1}] [expr {$y_high - 0.1}] [expr {$x_over + 0.1}] [expr {$y_high + 0.1}]
    via via2 $x_over $y_high
    rect m3 [expr {$x_over - 0.15}] [expr {$y_high - 0.1}] $x_end [expr {$y_high + 0.1}]
    column_via $p_net $y_low
    # n: upper level to the axis, down on Metal3, lower level on
    rect m3 $x_start [expr {$y_high - 0.1}] [expr {$axis + 0.1}] [expr {$y_high + 0.1}]
    rect m3 [expr {$axis - 0.1}] [expr {$y_low - 0.1}] [expr {$axis + 0.1}] [expr {$y_high + 0.1}]
    rect m3 [expr {$axis - 0.1}] [expr {$y_low - 0.1}] $x_end [expr {$y_low + 0.1}]
    column_via $n_net $y_low
}

set count 0
proc place {piece x y} {
    global count
    incr count
    box ${x}um ${y}um ${x}um ${y}um
    set instance d$count
    switch [dict get $piece kind] {
        mos {
            set generator [expr {[dict get $piece type] eq "n" ? "sg13g2::sg13_lv_nmos" : "sg13g2::sg13_lv_pmos"}]
            # One gate contact row at the bottom, and sources and drains on Metal1 only,
            # because Metal2 over them doubles the drain to source capacitance.
            magic::gencell $generator $instance w [dict get $piece finger_width] l [dict get $piece l] \
                nf [dict get $piece nf] topc 0 botc 1 conn_gates 1 viasrc 0 viadrn 0
        }
        r {
            magic::gencell sg13g2::rppd $instance w [dict get $piece w] l [dict get $piece l] bar 0 guard 0
        }
        c {
            magic::gencell sg13g2::cap_cmim $instance w [dict get $piece w] l [dict get $piece l]
        }
    }
    select cell $instance
    set bbox [box values]
    set width [expr {[lindex $bbox 2] - [lindex $bbox 0]}]
    if {abs($width - [piece_width $piece]) > 0.006 || abs([lindex $bbox 0] - $x) > 0.006} {
        puts stderr "tahr_fda_core.tcl: $instance is $width um wide at [lindex $bbox 0], not [piece_width $piece] at $x"
        quit -noprompt
    }
    select clear
}

proc wire_piece {piece x y_device} {
    switch [dict get $piece kind] {
        mos {
            set nf [dict get $piece nf]
            set pitch [expr {[dict get $piece l] + 0.38}]
            set centre [expr {$x + [piece_width $piece] / 2.0}]
            set first [expr {$centre - $nf * $pitch / 2.0}]
            set top [expr {$y_device + [dict get $piece finger_width] + 0.3}]
            to_track [dict get $piece gate] below [expr {$first + ($nf / 2 + 0.5) * $pitch}] [expr {$y_device + 0.2}]
            for {set k 0} {$k <= $nf} {incr k} {
                set net [dict get $piece [expr {$k % 2 == 0 ? "drain" : "source"}]]
                set x_column [expr {$first + $k * $pitch}]
                rect m1 [expr {$x_column - 0.1}] [expr {$top - 0.2}] [expr {$x_column + 0.1}] [expr {$top + 0.5}]
                via via1 $x_column [expr {$top + 0.35}]
                to_track $net above $x_column [expr {$top + 0.35}]
            }
        }
        r {
            set centre [expr {$x + [dict get $piece w] / 2.0}]
            to_track [dict get $piece bottom] below $centre [expr {$y_device + 0.2}]
            to_track [dict get $piece top] above $centre [expr {$y_device + [dict get $piece l] + 0.7}]
        }
        c {
            lassign [mim_taps $x $y_device [dict get $piece w]] xb yb xt yt
            to_track [dict get $piece second] below $xb $yb
            to_track [dict get $piece first] below $xt $yt
        }
    }
}

cellname create tahr_fda_core
load tahr_fda_core
select top cell
box 0 0 0 0

set y 0.0
foreach row $rows {
    lassign $row kind left right
    set gap [expr {$kind eq "passive" ? $passive_gap : $mos_gap}]
    array unset track
    array unset reach

    # piece positions, outward from the channel
    set placed {}
    set x [expr {$axis + $channel_half + $gap}]
    foreach piece $right {
        lappend placed $piece $x
        set x [expr {$x + [piece_width $piece] + $gap}]
    }
    set x_high [expr {$x - $gap}]
    set x [expr {$axis - $channel_half - $gap}]
    foreach piece $left {
        set x [expr {$x - [piece_width $piece]}]
        lappend placed $piece $x
        set x [expr {$x - $gap}]
    }
    set x_low [expr {$x + $gap}]

    # Track levels below and above the devices. A net's track runs from its column to its
    # farthest piece, and nets whose runs do not overlap share a level, so the p and n
    # nets of a pair lie on one level and mirror each other. A pair whose nets both have
    # pieces on both sides of the axis takes two adjacent levels and crosses over in the
    # channel: the p net runs on the lower level left of the axis and the upper one right of
    # it, the n net the other way round, because the net on the upper level carries about
    # 4 fF more.
    array unset span
    array unset sides
    foreach {piece x} $placed {
        foreach zone {below above} {
            foreach net [dict get $piece $zone] {
                set sides($zone,$net,[expr {$x < $axis ? "left" : "right"}]) 1
                set x_end [expr {$x + [piece_width $piece]}]
                if {![info exists span($zone,$net)]} {set span($zone,$net) [list $column($net) $column($net)]}
                lassign $span($zone,$net) x0 x1
                set span($zone,$net) [list [expr {min($x0, $x)}] [expr {max($x1, $x_end)}]]
            }
        }
    }
    array unset crossed
    foreach zone {below above} {
        set $zone {}
        set levels($zone) {}
        foreach {p_net n_net} $pairs {
            if {[llength [array names sides $zone,$p_net,*]] < 2 ||
                [llength [array names sides $zone,$n_net,*]] < 2} continue
            set x0 [expr {min([lindex $span($zone,$p_net) 0], [lindex $span($zone,$n_net) 0])}]
            set x1 [expr {max([lindex $span($zone,$p_net) 1], [lindex $span($zone,$n_net) 1])}]
            set level [free_level levels($zone) $x0 $x1 2]
            set level_of($zone,$p_net) $level
            set level_of($zone,$n_net) [expr {$level + 1}]
            set crossed($zone,$p_net) [list $n_net left]
            set crossed($zone,$n_net) [list $p_net right]
            puts "tahr_fda_core.tcl: $p_net and $n_net cross over $zone the row at y = $y"
            lappend $zone $p_net $n_net
        }
        foreach net [concat $pairs $nets] {
            if {![info exists span($zone,$net)] || $net in [set $zone]} continue
            lappend $zone $net
            set level_of($zone,$net) [free_level levels($zone) {*}$span($zone,$net) 1]
        }
    }

    set tap_height [expr {$kind eq "p" ? 0.86 : 0.3}]
    set y_zone [expr {$y + $tap_height + 1.0}]
    foreach net $below {
        set track(below,$net) [expr {$y_zone + $level_of(below,$net) * $pitch}]
    }
    set y_device [expr {$y_zone + [llength $levels(below)] * $pitch + $zone_gap}]
    if {$kind eq "passive"} {set y_device [expr {$y_device + 2.6}]}
    set height 0.0
    foreach piece [concat $left $right] {set height [expr {max($height, [piece_height $piece])}]}
    set y_zone [expr {$y_device + $height + $zone_gap}]
    foreach net $above {
        set track(above,$net) [expr {$y_zone + $level_of(above,$net) * $pitch}]
    }
    set y_top [expr {$y_zone + [llength $levels(above)] * $pitch + 0.4}]

    foreach {piece x} $placed {
        place $piece $x $y_device
        wire_piece $piece $x $y_device
    }

    # tracks, from the channel to their last drop
    foreach zone {below above} {
        foreach net [set $zone] {
            # a crossed pair is drawn once, from its p net
            if {[info exists crossed($zone,$net)]} {
                lassign $crossed($zone,$net) partner low_side
                if {$low_side eq "left"} {cross_over $zone $net $partner}
                continue
            }
            set y_net $track($zone,$net)
            set ends [concat $reach($zone,$net) $column($net)]
            set x_start [expr {[tcl::mathfunc::min {*}$ends] - 0.15}]
            set x_end [expr {[tcl::mathfunc::max {*}$ends] + 0.15}]
            rect m3 $x_start [expr {$y_net - 0.1}] $x_end [expr {$y_net + 0.1}]
            column_via $net $y_net
        }
    }

    # substrate or well ties along the row, and the well
    if {$kind ne "passive"} {
        set rail [expr {$kind eq "n" ? "vss" : "vdd"}]
        set y_tap [expr {$y + 0.2}]
        if {$kind eq "n"} {
            rect psc $x_low $y_tap $x_high [expr {$y_tap + $tap_height}]
            rect psd [expr {$x_low - 0.07}] [expr {$y_tap - 0.07}] [expr {$x_high + 0.07}] [expr {$y_tap + $tap_height + 0.07}]
        } else {
            rect nwell [expr {$x_low - 0.6}] [expr {$y_tap - 0.4}] [expr {$x_high + 0.6}] [expr {$y_top - 0.2}]
            rect nsc $x_low $y_tap $x_high [expr {$y_tap + $tap_height}]
            rect nsd [expr {$x_low - 0.07}] [expr {$y_tap - 0.07}] [expr {$x_high + 0.07}] [expr {$y_tap + $tap_height + 0.07}]
        }
        # Metal1 past the contact strip, since its cuts run to the strip's edge
        rect m1 [expr {$x_low - 0.06}] [expr {$y_tap - 0.06}] [expr {$x_high + 0.06}] [expr {$y_tap + $tap_height + 0.06}]
        set y_mid [expr {$y_tap + $tap_height / 2.0}]
        stack $column($rail) $y_mid {via1 via2 via3}
        set column_low($rail) [expr {min($column_low($rail), $y_mid)}]
        set column_high($rail) [expr {max($column_high($rail), $y_mid)}]
    }

    set y [expr {$y_top + 1.0}]
}

# channel columns and labels
foreach net $nets {
    if {$column_high($net) < $column_low($net)} continue
    set y_high [expr {max($column_high($net) + 0.15, $column_low($net) + 0.6)}]
    rect m4 [expr {$column($net) - 0.1}] [expr {$column_low($net) - 0.15}] [expr {$column($net) + 0.1}] $y_high
}
set index 1
foreach net [concat $ports $probed] {
    box $column($net)um $column_low($net)um $column($net)um $column_low($net)um
    label $net c m4
    if {$net in $ports} {
        port make $index
        incr index
    }
}

file mkdir $out_dir
gds write $out_dir/tahr_fda_core.gds
quit -noprompt
