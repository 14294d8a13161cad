#!/usr/bin/env tclsh
# tahr_fda_va model card at any process, temperature and supply of the range
#   tclsh model/card.tcl PROCESS TEMP VDD [FOLDER] > card.inc     e.g. tclsh model/card.tcl ss -20 1.08
# FOLDER holds the fitted cards, model/params by default.

# Fitted cards in a folder: a dict of process, temperature and supply to the card's parameters,
# in the order of the card
proc fitted_cards {folder} {
    set fitted [dict create]
    foreach path [lsort [glob -nocomplain [file join $folder *.inc]]] {
        set channel [open $path]
        set lines [split [read $channel] \n]
        close $channel
        if {![regexp {\(process (\w+), (-?[0-9.]+) C\)} [lindex $lines 0] -> process temp]} {
            error "$path: its first line names no process and temperature"
        }
        set supply ""
        foreach line [lrange $lines 1 end] {
            if {[regexp {^\.model tahr_fda_(\d)v(\d\d) tahr_fda_va$} $line -> volts hundredths]} {
                set supply $volts.$hundredths
            } elseif {[regexp {^\+ (\w+)=(\S+)$} $line -> name value] && $supply ne ""} {
                dict set fitted $process $temp $supply $name $value
            } elseif {[string trim $line] ne ""} {
                error "$path: unexpected line '$line'"
            }
        }
    }
    return $fitted
}

# The supply current in power-down is leakage, which grows exponentially with temperature, so it
# is interpolated in its logarithm.
set log_parameters {idd_pd}

proc scaled {name value} {
    global log_parameters
    if {$name ni $log_parameters} {
        return $value
    }
    if {!($value > 0)} {
        error "$name is interpolated in its logarithm but was fitted at $value"
    }
    return [expr {log($value)}]
}

proc unscaled {name value} {
    global log_parameters
    return [expr {$name in $log_parameters ? exp($value) : $value}]
}

proc blend {name low high fraction} {
    set low [scaled $name $low]
    return [unscaled $name [expr {$low + $fraction * ([scaled $name $high] - $low)}]]
}

# Parameters of one process and supply at a temperature, each linear between the two fitted
# temperatures around it
proc at_temperature {fitted process temp supply} {
    set temps [lsort -real [dict keys [dict get $fitted $process]]]
    if {[llength $temps] < 2} {
        error "process $process is fitted at [llength $temps] temperature, not at two or more"
    }
    set index 0
    while {$index < [llength $temps] - 2 && $temp > [lindex $temps [expr {$index + 1}]]} {
        incr index
    }
    set low [lindex $temps $index]
    set high [lindex $temps [expr {$index + 1}]]
    set fraction [expr {($temp - $low) / double($high - $low)}]
    set params [dict create]
    dict for {name value} [dict get $fitted $process $low $supply] {
        dict set params $name [blend $name $value [dict get $fitted $process $high $supply $name] $fraction]
    }
    return $params
}

# The card, named tahr_fda_here, with every parameter interpolated between the two supply ends.
# The range is that of the process's fit: its coldest to its hottest temperature and its two
# supplies.
proc model_card {folder process temp vdd} {
    set fitted [fitted_cards $folder]
    if {![dict exists $fitted $process]} {
        error "no fitted parameters for process $process in $folder; run make model"
    }
    set by_temp [dict get $fitted $process]
    set temps [lsort -real [dict keys $by_temp]]
    if {$temp < [lindex $temps 0] || $temp > [lindex $temps end]} {
        error "$temp C is outside the fitted range of [lindex $temps 0] to [lindex $temps end] C"
    }
    set supplies [lsort -real [dict keys [dict get $by_temp [lindex [dict keys $by_temp] 0]]]]
    if {[llength $supplies] != 2} {
        error "$folder has cards for [llength $supplies] supplies of process $process, not 2"
    }
    lassign $supplies low high
    if {$vdd < $low - 1e-9 || $vdd > $high + 1e-9} {
        error "$vdd V is outside the fitted range of $low to $high V"
    }
    set fraction [expr {($vdd - $low) / ($high - $low)}]
    set at_low [at_temperature $fitted $process $temp $low]
    set at_high [at_temperature $fitted $process $temp $high]
    set card "* tahr_fda_va at process $process, $temp C and $vdd V, interpolated from the fitted corners\n"
    append card ".model tahr_fda_here tahr_fda_va\n"
    dict for {name value} $at_low {
        append card "+ $name=[format %.6g [blend $name $value [dict get $at_high $name] $fraction]]\n"
    }
    return $card
}

if {[info script] eq $argv0} {
    lassign $argv process temp vdd folder
    if {[llength $argv] ni {3 4} || ![string is double -strict $temp] || ![string is double -strict $vdd]} {
        puts stderr "usage: tclsh model/card.tcl PROCESS TEMP VDD \[FOLDER\]"
        exit 2
    }
    if {$folder eq ""} {
        set folder [file join [file dirname [info script]] params]
    }
    if {[catch {model_card $folder $process $temp $vdd} card]} {
        puts stderr "card: $card"
        exit 1
    }
    puts -nonewline $card
}
