# Wiring capacitance of each matched pair of the core's channel, from an extracted netlist
#
#   tclsh layout/paircap.tcl [build/extracted/tahr_fda_core.spice]
#
# For each pair it prints the total wiring capacitance of the p and the n net, the part of it to
# vss, and their differences in fF. A net is found by its name or by a hierarchical name that ends
# in it (xstage1_d1p for d1p). It stops on a missing file, an unparsed capacitor line or a pair
# net that the netlist does not hold.

set path [expr {$argc > 0 ? [lindex $argv 0] : "build/extracted/tahr_fda_core.spice"}]
set pairs {x1p x1n outp outn zp zn inp inn d1p d1n sp sn lp ln senp senn ca cb pa pcm}

if {[catch {open $path} channel]} {
    puts stderr "paircap.tcl: $channel"
    exit 1
}
proc add {name net value} {
    upvar 1 $name sums
    if {[dict exists $sums $net]} {set value [expr {[dict get $sums $net] + $value}]}
    dict set sums $net $value
}

set total [dict create]
set to_vss [dict create]
foreach line [split [read $channel] \n] {
    if {![string match -nocase c* $line]} continue
    if {[llength $line] != 4 || ![string is double -strict [lindex $line 3]]} {
        puts stderr "paircap.tcl: unparsed capacitor line: $line"
        exit 1
    }
    lassign $line name a b value
    foreach {net other} [list $a $b $b $a] {
        add total $net $value
        if {$other eq "vss"} {add to_vss $net $value}
    }
}
close $channel

proc find_net {net} {
    global total path
    foreach name [dict keys $total] {
        if {$name eq $net || [string match *_$net $name]} {return $name}
    }
    puts stderr "paircap.tcl: no net $net in $path"
    exit 1
}

puts [format "%-10s %8s %8s %8s   %8s %8s %8s" pair p_fF n_fF diff p_vss n_vss diff]
foreach {p n} $pairs {
    set p_name [find_net $p]
    set n_name [find_net $n]
    set p_total [expr {[dict get $total $p_name] * 1e15}]
    set n_total [expr {[dict get $total $n_name] * 1e15}]
    set p_vss [expr {[dict exists $to_vss $p_name] ? [dict get $to_vss $p_name] * 1e15 : 0.0}]
    set n_vss [expr {[dict exists $to_vss $n_name] ? [dict get $to_vss $n_name] * 1e15 : 0.0}]
    puts [format "%-10s %8.2f %8.2f %8.2f   %8.2f %8.2f %8.2f" $p/$n $p_total $n_total \
        [expr {$n_total - $p_total}] $p_vss $n_vss [expr {$n_vss - $p_vss}]]
}
