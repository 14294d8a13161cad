# Antenna check of each drawn cell: tclsh layout/antenna.tcl CELL ... (or -report FILE.lyrdb)

# violations in one KLayout report database, which must be whole
proc violations {path} {
    if {![file readable $path]} {error "no report $path"}
    set channel [open $path r]
    set text [read $channel]
    close $channel
    foreach tag {<report-database> </report-database> <categories> <items} {
        if {[string first $tag $text] < 0} {error "$path is not a whole report: no $tag"}
    }
    if {![regexp {<items>.*</items>|<items/>} $text]} {error "$path has no closed item list"}
    set rules [regexp -all {<category>} $text]
    if {$rules == 0} {error "$path lists no rule"}
    return [list $rules [regexp -all {<item>} $text]]
}

if {[lindex $argv 0] eq "-report"} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh layout/antenna.tcl -report FILE.lyrdb"
        exit 2
    }
    if {[catch {violations [lindex $argv 1]} counts]} {
        puts stderr "antenna.tcl: $counts"
        exit 1
    }
    lassign $counts rules items
    if {$items > 0} {
        puts stderr "antenna.tcl: $items violations in [lindex $argv 1]"
        exit 1
    }
    puts "violations = 0"
    exit 0
}
if {[llength $argv] == 0} {
    puts stderr "usage: tclsh layout/antenna.tcl CELL ..."
    exit 2
}

set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set kit [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set deck [file join $kit ihp-sg13g2 libs.tech klayout tech drc run_drc.py]

# One thread a run, as the kit's deck is run everywhere else.
set failed 0
foreach cell $argv {
    set gds build/layout/$cell.gds
    set run_dir build/antenna/$cell
    file delete -force $run_dir
    file mkdir $run_dir
    if {![file exists $gds]} {
        puts stderr "antenna $cell: $gds is missing, run make layout first"
        incr failed
        continue
    }
    if {[catch {exec $python $deck --path $gds --antenna_only --mp 1 --run_dir $run_dir > $run_dir/run.log 2>@1} message]} {
        puts stderr "antenna $cell: the deck failed ($message), see $run_dir/run.log"
        incr failed
        continue
    }
    set reports [glob -nocomplain -directory $run_dir *_antenna.lyrdb]
    if {[llength $reports] != 1} {
        puts stderr "antenna $cell: [llength $reports] reports in $run_dir, expected one"
        incr failed
        continue
    }
    if {[catch {violations [lindex $reports 0]} counts]} {
        puts stderr "antenna $cell: $counts"
        incr failed
        continue
    }
    lassign $counts rules items
    puts "antenna $cell: $items violations of $rules rules ([lindex $reports 0])"
    if {$items > 0} {incr failed}
}
exit [expr {$failed > 0}]
