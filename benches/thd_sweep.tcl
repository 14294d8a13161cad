#!/usr/bin/env tclsh
# Collects make thd-sweep's figures from its run folders into one table
#   tclsh benches/thd_sweep.tcl RUN_FOLDER > thd_sweep.csv

proc fail {message} {
    puts stderr "thd_sweep: $message"
    exit 1
}

if {[llength $argv] != 1} {
    fail "usage: tclsh benches/thd_sweep.tcl RUN_FOLDER"
}
set folders [lsort [glob -nocomplain -type d [file join [lindex $argv 0] spec thdsweep *]]]
if {$folders eq ""} {
    fail "no runs under [lindex $argv 0]/spec/thdsweep"
}

puts "source,corner,vdd,vod_pp_mv,thd_dbc"
foreach folder $folders {
    if {![regexp {^(.+)_vdd_([0-9.]+)$} [file tail $folder] -> corner vdd]} {
        fail "unexpected run folder [file tail $folder]"
    }
    set channel [open [file join $folder command.log]]
    set text [read $channel]
    close $channel
    set count 0
    foreach {line source target thd} [regexp -all -inline -line {^(model|transistor)_thd_(\d+)_dbc = (\S+)$} $text] {
        if {![regexp -line "^${source}_vod_${target}_mv = (\\S+)$" $text -> vod]} {
            fail "$folder: no swing for $source at $target mVpp"
        }
        puts "$source,$corner,$vdd,$vod,$thd"
        incr count
    }
    if {$count == 0} {
        fail "$folder: no THD figures"
    }
}
