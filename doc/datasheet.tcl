#!/usr/bin/env tclsh
# Writes doc/datasheet.md and its plots from doc/datasheet.md.in and the last runs: tclsh doc/datasheet.tcl

package require Tcl 8.6
package require csv
package require json
package require sha256

proc fail {message} {
    puts stderr "datasheet: $message"
    exit 1
}

# Paths are taken from the project root, whatever the caller's folder.
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set options [dict create \
    --template     doc/datasheet.md.in \
    --out          doc/datasheet.md \
    --config       signoff/tahr_fda.toml \
    --run          build/signoff/tahr_fda \
    --core-config  signoff/tahr_fda_core.toml \
    --core-run     build/signoff/tahr_fda_core \
    --terms-config benches/terms.toml \
    --terms        build/terms \
    --params       model/params \
    --sweep        build/thd_sweep/thd_sweep.csv \
    --nominal      build/nominal \
    --layout-png   doc/tahr_fda_core.png \
    --work         build/datasheet/plots]

if {[llength $argv] % 2 != 0} {
    fail "usage: tclsh doc/datasheet.tcl \[--option path ...\] with options [join [dict keys $options] {, }]"
}
foreach {name value} $argv {
    if {![dict exists $options $name]} {
        fail "unknown option $name (options: [join [dict keys $options] {, }])"
    }
    dict set options $name $value
}
proc option {name} {
    return [dict get $::options --$name]
}

# ---- reading and numbers ----------------------------------------------------

proc read_text {path} {
    if {![file isfile $path]} {
        fail "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        fail "$path: empty file"
    }
    return $text
}

# Plain decimals only, because "string is double" also takes nan, inf and hex.
proc is_number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# scan, not expr, because expr reads 08 as a bad octal number
proc number {text context} {
    set text [string trim $text]
    if {![is_number $text] || [scan $text %g value] != 1 || abs($value) > 1e300} {
        fail "$context: \"$text\" is not a number"
    }
    return $value
}

# Fixed point with the given significant digits, thousands separated, exponent form under 0.001
proc significant {value {digits 4}} {
    if {$value == 0} {
        return 0
    }
    set magnitude [expr {int(floor(log10(abs($value))))}]
    set decimals [expr {$digits - 1 - $magnitude}]
    if {$decimals > $digits + 2} {
        return [format %.[expr {$digits - 1}]e $value]
    }
    if {$decimals >= 0} {
        set text [format %.${decimals}f $value]
    } else {
        set step [expr {10.0 ** (-$decimals)}]
        set text [format %.0f [expr {round($value / $step) * $step}]]
    }
    regsub {^-(0\.?0*)$} $text {\1} text
    if {abs($value) >= 10000} {
        regexp {^(-?)([0-9]+)(.*)$} $text -> sign whole rest
        while {[regsub {([0-9])([0-9]{3})(,|$)} $whole {\1,\2\3} whole]} {}
        set text $sign$whole$rest
    }
    return $text
}

# SI prefixes for units that take them
set prefixes {-15 f -12 p -9 n -6 u -3 m 0 {} 3 k 6 M 9 G}

proc split_unit {unit} {
    if {[regexp {^(f|p|n|u|m|k|M|G)?(V|A|W|Hz|s|F|S|Ohm)$} $unit -> prefix base]} {
        foreach {power symbol} $::prefixes {
            if {$symbol eq $prefix} {
                return [list $power $base]
            }
        }
    }
    return {}
}

# The prefix that brings the largest magnitude into 1 to 1000, as {factor unit}
proc rescale {values unit} {
    set parts [split_unit $unit]
    set largest 0.0
    foreach value $values {
        set largest [expr {max($largest, abs($value))}]
    }
    if {$parts eq {} || $largest == 0} {
        return [list 1.0 $unit]
    }
    lassign $parts power base
    set exponent [expr {$power + int(floor(log10($largest) / 3.0)) * 3}]
    set exponent [expr {min(9, max(-15, $exponent))}]
    foreach {candidate symbol} $::prefixes {
        if {$candidate == $exponent} {
            return [list [expr {10.0 ** ($power - $exponent)}] $symbol$base]
        }
    }
}

# One value with its unit, plain between 0.1 and 1000 (0.6 V, 20 uA, 500 fF)
proc with_unit {value unit {digits 3}} {
    if {[split_unit $unit] ne {} && (abs($value) < 0.1 || abs($value) >= 1000)} {
        lassign [rescale [list $value] $unit] factor unit
        set value [expr {$value * $factor}]
    }
    return "[plain $value $digits] $unit"
}

# SPICE value with a scale suffix (20u, 500f)
proc spice_number {text context} {
    set scales {meg 1e6 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 g 1e9 t 1e12}
    set text [string tolower $text]
    foreach {suffix scale} $scales {
        if {[regexp "^(.*\[0-9.\])${suffix}\[a-z\]*$" $text -> mantissa]} {
            return [expr {[number $mantissa $context] * $scale}]
        }
    }
    return [number $text $context]
}

# Significant digits without trailing zeros, for numbers inside sentences
proc plain {value {digits 4}} {
    set text [significant $value $digits]
    if {[string first . $text] >= 0 && [string first e $text] < 0} {
        set text [string trimright [string trimright $text 0] .]
    }
    return $text
}

proc supply_text {vdd} {
    return "[format %.2f $vdd] V"
}

# ---- configuration (the TOML that signoff reads) ----------------------------

# This reads the part of TOML that the configurations use: tables, arrays of
# tables, strings, numbers, booleans, arrays and inline tables. Anything else
# stops with its line number.
namespace eval toml {
    variable text ""
    variable position 0
    variable path ""
}

proc toml::stop {message} {
    variable text
    variable position
    variable path
    set line [expr {[regexp -all \n [string range $text 0 [expr {$position - 1}]]] + 1}]
    fail "$path:$line: $message"
}

proc toml::take {pattern {name ""}} {
    variable text
    variable position
    if {![regexp -start $position -indices "\\A(?:$pattern)" $text range]} {
        return 0
    }
    if {$name ne ""} {
        upvar 1 $name token
        set token [string range $text {*}$range]
    }
    set position [expr {[lindex $range 1] + 1}]
    return 1
}

proc toml::blanks {} {
    while {[take {[ \t\r\n]+}] || [take {#[^\n]*}]} {}
}

proc toml::key {} {
    if {[take {[A-Za-z0-9_-]+} token]} {
        return $token
    }
    if {[take {"[^"\\\n]*"} token]} {
        return [string range $token 1 end-1]
    }
    stop "expected a key"
}

proc toml::value {} {
    if {[take {"""|'''}]} {
        stop "multi-line strings are not read here"
    }
    if {[take {"(?:[^"\\\n]|\\.)*"} token]} {
        return [subst -nocommands -novariables [string range $token 1 end-1]]
    }
    if {[take {'[^'\n]*'} token]} {
        return [string range $token 1 end-1]
    }
    if {[take {(?:true|false)(?![A-Za-z0-9_])} token]} {
        return $token
    }
    if {[take {[-+]?[0-9][0-9_]*(?:\.[0-9][0-9_]*)?(?:[eE][-+]?[0-9]+)?(?![A-Za-z0-9_:.-])} token]} {
        return [string map {_ ""} $token]
    }
    if {[take {\[}]} {
        set items {}
        while 1 {
            blanks
            if {[take {\]}]} {
                break
            }
            lappend items [value]
            blanks
            if {[take ,]} {
                continue
            }
            if {[take {\]}]} {
                break
            }
            stop "expected , or \] in an array"
        }
        return $items
    }
    if {[take {\{}]} {
        set table [dict create]
        take {[ \t]*}
        if {[take {\}}]} {
            return $table
        }
        while 1 {
            take {[ \t]*}
            set name [key]
            take {[ \t]*}
            if {![take =]} {
                stop "expected = in an inline table"
            }
            take {[ \t]*}
            dict set table $name [value]
            take {[ \t]*}
            if {[take ,]} {
                continue
            }
            if {[take {\}}]} {
                break
            }
            stop "expected , or \} in an inline table"
        }
        return $table
    }
    stop "unreadable value"
}

# A document is {values DICT kinds DICT}: a table is a dict, an array of tables
# a list of dicts, and kinds says which name is which.
proc toml::parse {source name} {
    variable text $source
    variable position 0
    variable path $name
    set values [dict create]
    set kinds [dict create]
    set target ""
    while 1 {
        blanks
        if {$position >= [string length $text]} {
            break
        }
        if {[take {\[\[}]} {
            take {[ \t]*}
            set target [key]
            take {[ \t]*}
            if {![take {\]\]}]} {
                stop "expected \]\]"
            }
            if {[dict exists $kinds $target] && [dict get $kinds $target] ne "array"} {
                stop "$target is a table and an array of tables"
            }
            dict set kinds $target array
            dict lappend values $target [dict create _file $path]
        } elseif {[take {\[}]} {
            take {[ \t]*}
            set target [key]
            take {[ \t]*}
            if {![take {\]}]} {
                stop "expected \]"
            }
            if {[dict exists $kinds $target]} {
                stop "$target appears twice"
            }
            dict set kinds $target table
            dict set values $target [dict create]
        } else {
            set name [key]
            take {[ \t]*}
            if {![take =]} {
                stop "expected = after $name"
            }
            take {[ \t]*}
            set item [value]
            if {$target eq ""} {
                if {[dict exists $values $name]} {
                    stop "$name appears twice"
                }
                dict set kinds $name value
                dict set values $name $item
            } elseif {[dict get $kinds $target] eq "table"} {
                if {[dict exists $values $target $name]} {
                    stop "$target.$name appears twice"
                }
                dict set values $target $name $item
            } else {
                set list [dict get $values $target]
                set element [lindex $list end]
                if {[dict exists $element $name]} {
                    stop "$target.$name appears twice"
                }
                dict set element $name $item
                lset list end $element
                dict set values $target $list
            }
        }
        take {[ \t]*}
        take {#[^\n]*}
        if {$position < [string length $text] && ![take {\r?\n}]} {
            stop "unexpected text after a value"
        }
    }
    return [dict create values $values kinds $kinds]
}

# A configuration with its includes, which add up as in signoff
proc load_config {path {depth 0}} {
    if {$depth > 8} {
        fail "$path: includes nest too deep"
    }
    set document [toml::parse [read_text $path] $path]
    set values [dict get $document values]
    set kinds [dict get $document kinds]
    set merged [dict create values [dict create] kinds [dict create]]
    if {[dict exists $values include]} {
        foreach included [dict get $values include] {
            set merged [merge_config $merged [load_config $included [expr {$depth + 1}]] $path]
        }
        dict unset values include
        dict unset kinds include
    }
    return [merge_config $merged [dict create values $values kinds $kinds] $path]
}

proc merge_config {base addition path} {
    dict for {name kind} [dict get $addition kinds] {
        set item [dict get $addition values $name]
        if {![dict exists $base kinds $name]} {
            dict set base kinds $name $kind
            dict set base values $name $item
            continue
        }
        if {[dict get $base kinds $name] ne $kind} {
            fail "$path: $name is given twice in different forms"
        }
        switch $kind {
            array {
                dict set base values $name [concat [dict get $base values $name] $item]
            }
            table {
                dict for {key entry} $item {
                    if {[dict exists $base values $name $key]} {
                        fail "$path: $name.$key is given twice"
                    }
                    dict set base values $name $key $entry
                }
            }
            default {
                fail "$path: $name is given twice"
            }
        }
    }
    return $base
}

proc config_list {config name} {
    if {![dict exists $config values $name]} {
        return {}
    }
    return [dict get $config values $name]
}

# ---- git --------------------------------------------------------------------

proc git {args} {
    if {[catch {exec git {*}$args 2>@1} output]} {
        fail "git $args: [lindex [split $output \n] 0]"
    }
    return $output
}

proc committed {path} {
    return [expr {![catch {exec git ls-files --error-unmatch -- $path 2>/dev/null}]}]
}

proc head_blob {path} {
    set channel [open |[list git show HEAD:$path 2>/dev/null] rb]
    set data [read $channel]
    if {[catch {close $channel}]} {
        fail "git show HEAD:$path failed"
    }
    return $data
}

set head [git rev-parse --short HEAD]

# The report records a hash of every input. We name the commit whose committed
# files have exactly those hashes, and stop when HEAD is not that commit. Built
# files (the GDS) are skipped, because every build writes new time stamps into them.
proc run_commit {run command} {
    set report [load_report $run]
    if {![dict exists $report inputs] || [dict size [dict get $report inputs]] == 0} {
        fail "$run/report.json records no inputs, so the run cannot be tied to a commit"
    }
    return [inputs_commit $run [dict get $report inputs] $command]
}

proc inputs_commit {run inputs command} {
    set checked 0
    dict for {recorded hash} $inputs {
        set path [file normalize $recorded]
        set path [string range $path [string length $::root]+1 end]
        if {[string match build/* $path]} {
            continue
        }
        if {![committed $path]} {
            fail "$run was made on $path, which is not committed at $::head"
        }
        if {[sha2::sha256 -hex [head_blob $path]] ne $hash} {
            fail "$run was made on a $path other than the one at commit $::head; rerun $command"
        }
        incr checked
    }
    if {$checked == 0} {
        fail "$run records no committed input"
    }
    return $::head
}

# ---- the sign-off run -------------------------------------------------------

proc load_report {run} {
    set path [file join $run report.json]
    if {[catch {json::json2dict [read_text $path]} report]} {
        fail "$path: unreadable JSON"
    }
    foreach key {verdict checks} {
        if {![dict exists $report $key]} {
            fail "$path: no $key"
        }
    }
    return $report
}

# "tt_27c", "tt_27c vdd=1.08", "tt_27c vdd=1.08, 3sigma of 100 samples", "tt_27c vdd=1.08 sample 7"
proc parse_where {where context} {
    set pattern {^(\S+)(?: vdd=([0-9.]+))?(?:, (\S+) of ([0-9]+) samples| sample ([0-9]+))?$}
    if {![regexp $pattern $where -> corner vdd statistic count sample]} {
        fail "$context: unreadable place \"$where\""
    }
    if {![dict exists $::corners $corner]} {
        fail "$context: unknown corner $corner"
    }
    set swept [expr {$vdd ne ""}]
    if {!$swept} {
        set vdd [dict get $::corners $corner vdd]
    }
    set vdd [number $vdd $context]
    return [dict create corner $corner vdd $vdd swept $swept statistic $statistic count $count sample $sample]
}

# CSV rows after a fixed header, each as {context fields}
proc csv_rows {path header} {
    set lines [split [string trimright [read_text $path] \n] \n]
    if {[lindex $lines 0] ne $header} {
        fail "$path: line 1: expected the header $header"
    }
    set width [llength [split $header ,]]
    set rows {}
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set fields [csv::split $line]
        if {[llength $fields] != $width} {
            fail "$path:$line_number: [llength $fields] fields, expected $width"
        }
        lappend rows [list "$path:$line_number" $fields]
    }
    return $rows
}

proc load_values {path} {
    set values [dict create]
    foreach {entry} [csv_rows $path row,where,value,unit,netlist] {
        lassign $entry context fields
        lassign $fields row where value unit netlist
        set point [parse_where $where $context]
        dict set point value [number $value $context]
        dict set point unit $unit
        dict set point netlist $netlist
        dict lappend values $row $point
    }
    return $values
}

# Run folders of a bench: CORNER[_vdd_V][_sample_N]
proc parse_folder {name context} {
    if {![regexp {^(.+?)(?:_vdd_([0-9.]+))?(?:_sample_([0-9]+))?$} $name -> corner vdd sample]
            || ![dict exists $::corners $corner]} {
        fail "$context: unreadable run folder $name"
    }
    set swept [expr {$vdd ne ""}]
    if {!$swept} {
        set vdd [dict get $::corners $corner vdd]
    }
    return [dict create corner $corner vdd [number $vdd $context] swept $swept sample $sample]
}

proc bench_folders {bench {samples 0}} {
    set base [file join [option run] spec $bench]
    if {![file isdirectory $base]} {
        fail "$base: no run folders for bench $bench"
    }
    set folders {}
    foreach path [lsort -dictionary [glob -nocomplain -type d -directory $base *]] {
        set folder [parse_folder [file tail $path] $base]
        if {([dict get $folder sample] ne "") != $samples} {
            continue
        }
        dict set folder path $path
        lappend folders $folder
    }
    if {$folders eq {}} {
        fail "$base: no run folders"
    }
    return $folders
}

# Where a bench runs at both supply ends, a plot shows those and not the corner's own supply.
proc plotted_folders {bench} {
    set folders [bench_folders $bench]
    set swept [lmap folder $folders {expr {[dict get $folder swept] ? $folder : [continue]}}]
    if {$swept ne {}} {
        set folders $swept
    }
    return [lsort -command compare_points $folders]
}

proc compare_points {a b} {
    set order [expr {[lsearch $::corner_order [dict get $a corner]] - [lsearch $::corner_order [dict get $b corner]]}]
    if {$order != 0} {
        return $order
    }
    return [expr {[dict get $a vdd] < [dict get $b vdd] ? -1 : [dict get $a vdd] > [dict get $b vdd]}]
}

# Every "name = number" that a run printed, from the deck, its post script or its command
proc printed {folder} {
    set figures [dict create]
    set found 0
    foreach log {run.log post.log command.log} {
        set path [file join $folder $log]
        if {![file isfile $path]} {
            continue
        }
        set found 1
        set channel [open $path r]
        foreach line [split [read $channel] \n] {
            if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value] && [is_number $value]} {
                dict set figures $name [number $value "$path"]
            }
        }
        close $channel
    }
    if {!$found} {
        fail "$folder: no run.log, post.log or command.log"
    }
    return $figures
}

proc printed_figure {folder name} {
    set figures [printed $folder]
    if {![dict exists $figures $name]} {
        fail "$folder: the run printed no $name"
    }
    return [dict get $figures $name]
}

# ngspice wrdata with wr_singlescale and wr_vecnames: a header, one scale column and at least
# the data columns that a plot needs. Returns {names columns}, each column a list.
proc load_wrdata {path scale columns} {
    set lines [split [string trim [read_text $path] \n] \n]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set width [llength $names]
    if {[lindex $names 0] ne $scale} {
        fail "$path: line 1: expected a header starting with $scale (wrdata with wr_singlescale and wr_vecnames)"
    }
    if {$width < $columns} {
        fail "$path: line 1: $width columns, expected at least $columns"
    }
    if {[llength [lsort -unique $names]] != $width} {
        fail "$path: line 1: a column name repeats (a complex vector or no wr_singlescale)"
    }
    set data [lrepeat $width {}]
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            fail "$path: line $line_number: [llength $fields] fields, expected $width"
        }
        set column 0
        foreach field $fields {
            lset data $column end+1 [number $field "$path:$line_number"]
            incr column
        }
        if {$line_number > 2 && [lindex $data 0 end] <= [lindex $data 0 end-1]} {
            fail "$path: line $line_number: $scale not increasing"
        }
    }
    if {$line_number < 9} {
        fail "$path: only [expr {$line_number - 1}] rows"
    }
    return [list $names $data]
}

# y at x, linear between neighbours, on log scales where asked; empty outside the data
proc interpolate {xs ys x {logx 0} {logy 0}} {
    for {set index 1} {$index < [llength $xs]} {incr index} {
        set x0 [lindex $xs $index-1]
        set x1 [lindex $xs $index]
        if {$x < $x0 || $x > $x1} {
            continue
        }
        set y0 [lindex $ys $index-1]
        set y1 [lindex $ys $index]
        if {$logx} {
            lassign [list [expr {log($x0)}] [expr {log($x1)}] [expr {log($x)}]] x0 x1 x
        }
        set fraction [expr {$x1 == $x0 ? 0.0 : ($x - $x0) / ($x1 - $x0)}]
        if {$logy} {
            return [expr {exp(log($y0) + $fraction * (log($y1) - log($y0)))}]
        }
        return [expr {$y0 + $fraction * ($y1 - $y0)}]
    }
    return ""
}

# First x at which ys falls through level, linear between neighbours
proc falling_crossing {xs ys level} {
    for {set index 1} {$index < [llength $xs]} {incr index} {
        set y0 [lindex $ys $index-1]
        set y1 [lindex $ys $index]
        if {$y0 >= $level && $y1 < $level} {
            set x0 [lindex $xs $index-1]
            return [expr {$x0 + ([lindex $xs $index] - $x0) * ($y0 - $level) / ($y0 - $y1)}]
        }
    }
    return ""
}

# A plotted file must give the figure that its own run printed, which catches a wrong
# column or unit before it reaches a picture.
proc check_against {path what from_file folder printed_name tolerance} {
    set printed [printed_figure $folder $printed_name]
    if {$from_file eq "" || abs($from_file - $printed) > $tolerance * max(abs($printed), 1e-12)} {
        set shown [expr {$from_file eq "" ? "nothing" : [plain $from_file]}]
        fail "$path gives $shown for $what where the run printed $printed_name = $printed"
    }
}

proc mean {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

# Sample standard deviation, as the sign-off command takes it
proc sigma {values} {
    set average [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $average) ** 2}]
    }
    return [expr {sqrt($sum / ([llength $values] - 1))}]
}

proc rms {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value ** 2}]
    }
    return [expr {sqrt($sum / [llength $values])}]
}

proc agrees {a b} {
    return [expr {abs($a - $b) <= 1e-6 * max(abs($a), abs($b), 1e-12)}]
}

# ---- the nominal run (make nominal) ------------------------------------------

# Every bench of the datasheet at tt_27c and its own 1.20 V, one folder each, with the
# hashes of its inputs taken before and after the benches
proc load_nominal {} {
    set base [option nominal]
    set inputs [dict create]
    foreach line [split [string trim [read_text [file join $base inputs.sha256]]] \n] {
        if {![regexp {^([0-9a-f]{64})  (.+)$} $line -> hash path]} {
            fail "$base/inputs.sha256: unreadable line \"$line\""
        }
        dict set inputs $path $hash
    }
    set commit [inputs_commit $base $inputs "make nominal"]

    set values [dict create]
    set folders [lsort [glob -nocomplain -type d -directory $base *]]
    if {$folders eq {}} {
        fail "$base: no bench folders; run make nominal"
    }
    foreach folder $folders {
        set path [file join $folder spec values.csv]
        dict for {row points} [load_values $path] {
            foreach point $points {
                if {[dict get $point corner] ne $::typical_corner || [dict get $point vdd] != $::nominal_vdd} {
                    fail "$path: row $row ran at [point_text $point], not at $::typical_corner and [supply_text $::nominal_vdd]"
                }
            }
            dict set values $row $points
        }
        if {[check_netlists $folder] ne $::extracted_cells} {
            fail "$folder simulated other cells from their extraction than [option run]"
        }
    }
    return [dict create values $values commit $commit]
}

# ---- template ---------------------------------------------------------------

# Lines starting with "% " define rows, conditions and parameters and are not written out.
proc load_template {path} {
    set rows {}
    set groups [dict create]
    set conditions [dict create]
    set parameters [dict create]
    set body {}
    set line_number 0
    foreach line [split [read_text $path] \n] {
        incr line_number
        if {![string match "% *" $line]} {
            lappend body [list $line_number $line]
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set context "$path:$line_number"
        switch [lindex $words 1] {
            row {
                lassign $words - - group name source
                set label [join [lrange $words 5 end]]
                if {$group ni {locked own datasheet} || $source ni {extracted model compare fit} || $label eq ""} {
                    fail "$context: expected % row locked|own|datasheet NAME extracted|model|compare|fit LABEL"
                }
                if {[dict exists $groups $name]} {
                    fail "$context: row $name is defined twice"
                }
                lappend rows $name
                dict set groups $name [dict create group $group source $source label $label]
            }
            condition - parameter {
                lassign $words - kind name unit
                set meaning [join [lrange $words 4 end]]
                if {$meaning eq ""} {
                    fail "$context: expected % $kind NAME UNIT MEANING"
                }
                dict set [expr {$kind eq "condition" ? "conditions" : "parameters"}] $name \
                    [dict create unit $unit meaning $meaning]
            }
            default {
                fail "$context: unknown definition [lindex $words 1]"
            }
        }
    }
    while {[llength $body] > 0 && [string trim [lindex $body 0 1]] eq ""} {
        set body [lrange $body 1 end]
    }
    return [dict create rows $rows groups $groups conditions $conditions parameters $parameters body $body]
}

# ---- rows -------------------------------------------------------------------

set source_text {
    extracted "extracted core, schematic feedback network"
    model     "model"
    compare   "model against the extracted core"
    fit       "model against the schematic blocks"
}

proc spec_row {name} {
    if {![dict exists $::specs $name]} {
        fail "row $name is not in [option config]"
    }
    return [dict get $::specs $name]
}

proc row_points {name} {
    if {![dict exists $::values $name]} {
        fail "[option run]/spec/values.csv has no value for row $name"
    }
    return [dict get $::values $name]
}

proc limit_text {spec} {
    set low [expr {[dict exists $spec min] ? [dict get $spec min] : ""}]
    set high [expr {[dict exists $spec max] ? [dict get $spec max] : ""}]
    if {$low ne "" && $high ne ""} {
        set text "$low to $high"
    } elseif {$low ne ""} {
        set text "at least $low"
    } elseif {$high ne ""} {
        set text "at most $high"
    } else {
        return none
    }
    if {[dict get $spec statistic] ne ""} {
        append text ", " [string map {3sigma "mean ± 3 sigma"} [dict get $spec statistic]]
    } elseif {[dict exists $spec samples]} {
        append text ", every sample"
    }
    return $text
}

# Margin of one value against the row's bounds, the least of both sides
proc value_margin {spec value} {
    set margins {}
    if {[dict exists $spec min]} {
        lappend margins [expr {$value - [dict get $spec min]}]
    }
    if {[dict exists $spec max]} {
        lappend margins [expr {[dict get $spec max] - $value}]
    }
    if {$margins eq {}} {
        return ""
    }
    return [tcl::mathfunc::min {*}$margins]
}

proc point_text {point} {
    set text "[dict get $point corner], [supply_text [dict get $point vdd]]"
    if {[dict get $point sample] ne ""} {
        append text ", sample [dict get $point sample]"
    }
    return $text
}

# min, typical, max, worst point and margin of a row over every corner and supply
proc summary {name} {
    set spec [spec_row $name]
    set points [row_points $name]
    set unit [dict get $spec unit]
    foreach point $points {
        if {[dict get $point unit] ne $unit} {
            fail "row $name: values.csv gives [dict get $point unit] where the configuration says $unit"
        }
    }

    # bounds and worst point
    set all [lmap point $points {dict get $point value}]
    set worst ""
    set margin ""
    foreach point $points {
        set point_margin [value_margin $spec [dict get $point value]]
        if {$point_margin ne "" && ($margin eq "" || $point_margin < $margin)} {
            set margin $point_margin
            set worst $point
        }
    }

    # typical from the nominal run (the fit's from this run), tt_27c at the supply ends beside it
    set nominal {}
    if {[dict get $::template groups $name source] eq "fit"} {
        set nominal $points
    } elseif {[dict exists $::nominal values $name]} {
        set nominal [dict get $::nominal values $name]
    }
    set typical [typical_at $name $spec $nominal $::nominal_vdd]
    if {$typical eq ""} {
        fail "[option nominal] has no value for row $name at $::typical_corner and [supply_text $::nominal_vdd]; run make nominal"
    }
    set ends {}
    foreach vdd $::end_supplies {
        lappend ends [typical_at $name $spec $points $vdd]
    }
    if {[join $ends ""] eq ""} {
        set ends [list "no sweep"]
    } elseif {[lsearch $ends ""] >= 0} {
        fail "row $name has no value at $::typical_corner and one of the supply ends"
    }

    set status [row_status $name [dict get $spec stretch]]
    dict set summary min [significant [tcl::mathfunc::min {*}$all]]
    dict set summary max [significant [tcl::mathfunc::max {*}$all]]
    dict set summary typical $typical
    dict set summary ends [join $ends " / "]
    dict set summary unit $unit
    dict set summary limit [limit_text $spec]
    dict set summary status $status
    if {$margin eq ""} {
        dict set summary worst none
        dict set summary margin none
    } else {
        dict set summary worst [point_text $worst]
        dict set summary margin [significant $margin 3]
    }
    return $summary
}

# One cell at tt_27c and one supply: the value, the mean of every sample, or mean ± 3 sigma
proc typical_at {name spec points vdd} {
    set here [lmap point $points {
        expr {[dict get $point corner] eq $::typical_corner && [dict get $point vdd] == $vdd ? [dict get $point value] : [continue]}}]
    if {$here eq {}} {
        return ""
    }
    if {[dict get $spec statistic] eq "3sigma"} {
        if {[llength $here] != 2} {
            fail "row $name: [llength $here] bounds at $::typical_corner and [supply_text $vdd], expected 2"
        }
        lassign [lsort -real $here] low high
        return "[significant [expr {($low + $high) / 2}]] ± [significant [expr {($high - $low) / 2}] 3]"
    }
    if {[llength $here] > 1} {
        return "mean [significant [mean $here]]"
    }
    return [significant [lindex $here 0]]
}

proc row_status {name stretch} {
    set spec_check [dict get $::report checks spec]
    if {$stretch} {
        foreach note [dict get $spec_check notes] {
            if {[regexp "^stretch row $name, (\[^:\]*)" $note -> state]} {
                return [expr {[string match "met *" $state] ? "met (stretch)" : "not met (stretch)"}]
            }
        }
    } else {
        foreach item [dict get $spec_check items] {
            if {[dict get $item name] ne $name} {
                continue
            }
            switch [dict get $item status] {
                pass {
                    return met
                }
                fail {
                    return [expr {[dict exists $item pending] ? "pending" : "not met"}]
                }
                default {
                    return [dict get $item status]
                }
            }
        }
    }
    fail "[option run]/report.json gives no status for row $name"
}

proc group_rows {group} {
    set names {}
    foreach name [dict get $::template rows] {
        if {[dict get $::template groups $name group] eq $group} {
            lappend names $name
        }
    }
    if {$names eq {}} {
        fail "[option template]: no row of group $group"
    }
    return $names
}

proc row_label {name} {
    return [dict get $::template groups $name label]
}

proc row_source {name} {
    return [dict get $::source_text [dict get $::template groups $name source]]
}

proc rows_table {group} {
    set ends [join [lmap vdd $::end_supplies {format %.2f $vdd}] " / "]
    set lines [list \
        "| figure | limit | min | typical | max | unit | $::typical_corner at $ends V | worst at | margin | source | status |" \
        "|---|---|---|---|---|---|---|---|---|---|---|"]
    foreach name [group_rows $group] {
        set row [summary $name]
        lappend lines "| [row_label $name] | [dict get $row limit] | [dict get $row min] | [dict get $row typical]\
            | [dict get $row max] | [dict get $row unit] | [dict get $row ends] | [dict get $row worst]\
            | [dict get $row margin] | [row_source $name] | [dict get $row status] |"
    }
    return [join $lines \n]
}

# ---- bench conditions and corners -------------------------------------------

proc conditions_table {} {
    set parameters [dict create]
    set names [lsort [dict keys [dict get $::corners [lindex $::corner_order 0] params]]]
    foreach corner $::corner_order {
        set params [dict get $::corners $corner params]
        if {[lsort [dict keys $params]] ne $names} {
            fail "corner $corner has other bench conditions than [lindex $::corner_order 0]"
        }
        dict for {name value} $params {
            set value [number $value "corner $corner, $name"]
            if {[dict exists $parameters $name] && ![agrees [dict get $parameters $name] $value]} {
                fail "corner $corner gives $name = $value, other corners [dict get $parameters $name]"
            }
            dict set parameters $name $value
        }
    }
    dict set parameters ibias [bias_current]

    set lines [list "| condition | value | meaning |" "|---|---|---|"]
    dict for {name value} $parameters {
        if {![dict exists $::template conditions $name]} {
            fail "[option template]: no meaning for the bench condition $name"
        }
        set definition [dict get $::template conditions $name]
        lappend lines "| $name | [with_unit $value [dict get $definition unit]] | [dict get $definition meaning] |"
    }
    return [join $lines \n]
}

# The bench current from every deck of the run, which must agree. A ramp counts by its end value.
proc bias_current {} {
    set found ""
    foreach deck [glob -nocomplain [file join [option run] spec * * run.sp]] {
        set channel [open $deck r]
        set text [read $channel]
        close $channel
        foreach line [split $text \n] {
            if {![regexp -nocase {^ibias\s+\S+\s+\S+\s+(.*)$} $line -> value]} {
                continue
            }
            set value [string trim $value]
            if {[regexp -nocase {^pwl\s*\((.*)\)$} $value -> pairs]} {
                set value [lindex [regexp -all -inline {\S+} $pairs] end]
            } else {
                regexp -nocase {^(?:dc\s+)?(\S+)$} $value -> value
            }
            set current [spice_number $value $deck]
            if {$found ne "" && ![agrees $found $current]} {
                fail "$deck: bench current $current A where other decks have $found A"
            }
            set found $current
        }
    }
    if {$found eq ""} {
        fail "[option run]/spec: no deck of the run sets ibias"
    }
    return $found
}

proc corners_table {} {
    set lines [list "| corner | MOS | temperature | rppd and cmim | own supply |" "|---|---|---|---|---|"]
    foreach name $::corner_order {
        set corner [dict get $::corners $name]
        set passives {}
        foreach kind {res cap} {
            lappend passives [expr {[dict exists $corner $kind] ? [dict get $corner $kind] : "typical"}]
        }
        set passives [expr {[lindex $passives 0] eq [lindex $passives 1] ? [lindex $passives 0] : [join $passives " and "]}]
        lappend lines "| $name | [dict get $corner process] | [dict get $corner temp] C | $passives\
            | [supply_text [dict get $corner vdd]] |"
    }
    return [join $lines \n]
}

proc supply_ends {} {
    set ends {}
    dict for {name spec} $::specs {
        if {[dict exists $spec at vdd]} {
            lappend ends {*}[dict get $spec at vdd]
        }
    }
    set ends [lsort -real -unique $ends]
    if {[llength $ends] < 2} {
        fail "[option config]: no row runs at both supply ends"
    }
    return $ends
}

# ---- the label that signoff puts on these rows ------------------------------

# The core must have been simulated from its extraction and every other cell as its schematic.
proc check_netlists {run} {
    set netlists [file join $run netlists]
    set extracted {}
    foreach cell [dict get $::library cells] {
        set layout [cell_key $cell layout]
        set schematic_file [file join $netlists $cell.schematic.spice]
        set extracted_file [file join $netlists $cell.spice]
        if {$layout ne ""} {
            if {![file isfile $extracted_file] || [file exists $schematic_file]} {
                fail "$netlists: $cell has a layout key but the run did not simulate its extraction"
            }
            lappend extracted $cell
        } elseif {![file isfile $schematic_file]} {
            fail "$netlists: no schematic netlist of $cell"
        }
    }
    if {$extracted eq {}} {
        fail "[option config]: no cell has a layout key, so no row is extracted"
    }
    return $extracted
}

proc cell_key {cell key} {
    foreach entry [config_list $::config cell] {
        if {[dict get $entry name] eq $cell && [dict exists $entry $key]} {
            return [dict get $entry $key]
        }
    }
    if {[dict exists $::library $key]} {
        return [string map [list \{cell\} $cell] [dict get $::library $key]]
    }
    return ""
}

proc label_note {} {
    set schematics [lmap cell [dict get $::library cells] {expr {$cell in $::extracted_cells ? [continue] : $cell}}]
    set labels {}
    foreach name [dict get $::template rows] {
        if {[dict get $::template groups $name source] ne "extracted"} {
            continue
        }
        foreach point [row_points $name] {
            lappend labels [dict get $point netlist]
        }
    }
    set labels [lsort -unique $labels]
    set quoted [join [lmap label $labels {string cat \" $label \"}] " and "]
    return "The sign-off command labels these rows $quoted in its own table and values file,\
        although the run simulated [join $::extracted_cells {, }] as its extraction and only\
        [join $schematics {, }] as a schematic. We read the label as covering the feedback network,\
        so the tables say \"[dict get $::source_text extracted]\"."
}

# ---- error budget terms (make terms) ----------------------------------------

proc load_terms {} {
    set base [file join [option terms] spec]
    set values_path [file join $base values.csv]
    set lines [split [string trimright [read_text $values_path] \n] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "$values_path: line 1: expected the header row,where,value,unit,netlist"
    }
    if {[llength $lines] < 2} {
        fail "$values_path: no rows"
    }
    set sigmas [dict create]
    foreach line [lrange $lines 1 end] {
        lassign [csv::split $line] row where value unit netlist
        if {$netlist ne "schematic"} {
            fail "$values_path: row $row ran on \"$netlist\", and the budget is taken on the schematic"
        }
        dict set sigmas $row [number $value $values_path]
        set place [parse_where $where $values_path]
    }

    # per-sample figures, from every sample folder of the terms bench
    set samples [dict create]
    set folders [glob -nocomplain -type d -directory [file join $base terms] *_sample_*]
    if {$folders eq {}} {
        fail "$base/terms: no sample folders"
    }
    foreach folder $folders {
        dict for {name value} [printed $folder] {
            dict lappend samples $name $value
        }
    }

    # each row's sigma again from the samples, so that the folders are the run of values.csv
    foreach spec [config_list $::terms_config spec] {
        if {[dict get $spec _file] ne [option terms-config]} {
            continue
        }
        set row [dict get $spec name]
        set figure [lindex [split [dict get $spec figure] .] 1]
        if {![dict exists $sigmas $row]} {
            fail "$values_path has no value for row $row"
        }
        if {![dict exists $samples $figure] || [llength [dict get $samples $figure]] != [llength $folders]} {
            fail "$base/terms: not every sample printed $figure"
        }
        if {![agrees [sigma [dict get $samples $figure]] [dict get $sigmas $row]]} {
            fail "$base/terms: the samples of $figure do not give the sigma of row $row in values.csv"
        }
    }
    check_terms_netlists
    return [dict create samples $samples place $place count [llength $folders]]
}

# The terms run keeps the schematic netlists it simulated. Their device lines must be
# those of the block files at HEAD, or the budget belongs to another circuit.
proc check_terms_netlists {} {
    foreach cell [dict get $::library cells] {
        set netlist [file join [option terms] netlists $cell.schematic.spice]
        set simulated [netlist_lines [read_text $netlist]]
        set committed {}
        foreach source [cell_key $cell schematic] {
            if {![committed $source]} {
                fail "$source is not committed, so the terms run cannot be tied to a commit"
            }
            lappend committed {*}[netlist_lines [head_blob $source]]
        }
        if {[lsort $simulated] ne [lsort $committed]} {
            fail "$netlist differs from the schematic at commit $::head; rerun make terms"
        }
    }
}

proc netlist_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        regsub {;.*$} $line {} line
        set line [string tolower [join [regexp -all -inline {\S+} $line]]]
        if {$line eq "" || [string match {\**} $line] || [string match .include* $line]} {
            continue
        }
        lappend lines $line
    }
    return $lines
}

proc term_value {figure statistic} {
    if {![dict exists $::terms samples $figure]} {
        fail "[option terms]: no sample printed $figure"
    }
    set samples [dict get $::terms samples $figure]
    switch $statistic {
        sigma {
            set value [sigma $samples]
        }
        mean {
            set value [mean $samples]
        }
        rms {
            set value [rms $samples]
        }
        default {
            fail "[option template]: unknown term statistic $statistic (sigma, mean or rms)"
        }
    }
    set units {mv mV pct % db dB}
    set suffix [lindex [split $figure _] end]
    if {![dict exists $units $suffix]} {
        fail "[option template]: no unit for the term figure $figure"
    }
    set unit [dict get $units $suffix]
    return "[significant $value 3] $unit"
}

# ---- the drawn core ---------------------------------------------------------

proc core_figure {name} {
    set report [load_report [option core-run]]
    set cell [lindex $::extracted_cells 0]
    if {![dict exists $report figures $cell.$name]} {
        fail "[option core-run]/report.json has no figure $cell.$name"
    }
    return [dict get $report figures $cell.$name]
}

proc core_checks {} {
    set report [load_report [option core-run]]
    set texts {}
    foreach check {drc lvs} {
        if {![dict exists $report checks $check status] || [dict get $report checks $check status] ne "pass"} {
            fail "[option core-run]/report.json: $check did not pass"
        }
        set item [lindex [dict get $report checks $check items] 0]
        lappend texts "[string toupper $check] ([dict get $item text])"
    }
    return [join $texts " and "]
}

# ---- the model ---------------------------------------------------------------

proc load_parameters {} {
    set cards [dict create]
    set generator ""
    foreach corner $::corner_order {
        set path [file join [option params] $corner.inc]
        set lines [split [read_text $path] \n]
        if {![string match {\**} [lindex $lines 0]]
                || ![regexp {[A-Za-z0-9_.-]+/[A-Za-z0-9_./-]*[A-Za-z0-9_]} [lindex $lines 0] named]} {
            fail "$path: line 1: expected a comment naming the file's generator (model/fit.tcl)"
        }
        if {$generator ne "" && $named ne $generator} {
            fail "$path: line 1 names $named where the other corners name $generator"
        }
        set generator $named
        set card ""
        set line_number 0
        foreach line $lines {
            incr line_number
            set context "$path:$line_number"
            set line [string trim $line]
            if {$line eq "" || [string match {\**} $line]} {
                continue
            }
            if {[regexp -nocase {^\.model\s+(\S+)\s+(\S+)(.*)$} $line -> model type rest]} {
                if {![regexp {_([0-9])v([0-9]{2})$} $model -> volts hundredths]} {
                    fail "$context: model $model does not end in its supply (_1v08)"
                }
                set card [list $corner [number $volts.$hundredths $context]]
                if {[dict exists $cards $card]} {
                    fail "$context: a second card for [join $card { at }] V"
                }
                dict set cards $card [dict create]
                set line "+ $rest"
            }
            if {![string match +* $line]} {
                fail "$context: expected .model or a + continuation line"
            }
            if {$card eq ""} {
                fail "$context: parameters before any .model card"
            }
            foreach pair [regexp -all -inline {\S+} [string range $line 1 end]] {
                if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $pair -> name value]} {
                    fail "$context: expected name=value, got \"$pair\""
                }
                dict set cards $card $name [number $value $context]
            }
        }
        if {$card eq ""} {
            fail "$path: no .model card"
        }
    }
    return [dict create cards $cards generator $generator]
}

proc parameters_table {} {
    set cards [dict get $::parameters cards]
    set columns [lsort -command compare_cards [dict keys $cards]]
    set names {}
    foreach card $columns {
        foreach name [dict keys [dict get $cards $card]] {
            if {$name ni $names} {
                lappend names $name
            }
        }
    }
    set header "| parameter | unit | meaning |"
    set rule "|---|---|---|"
    foreach card $columns {
        append header " [lindex $card 0] [supply_text [lindex $card 1]] |"
        append rule "---|"
    }
    set lines [list $header $rule]
    foreach name $names {
        if {![dict exists $::template parameters $name]} {
            fail "[option template]: no meaning for the model parameter $name"
        }
        set definition [dict get $::template parameters $name]
        set values {}
        foreach card $columns {
            if {![dict exists $cards $card $name]} {
                fail "[option params]/[lindex $card 0].inc: no $name in the card for [supply_text [lindex $card 1]]"
            }
            lappend values [dict get $cards $card $name]
        }
        lassign [rescale $values [dict get $definition unit]] factor unit
        set line "| $name | $unit | [dict get $definition meaning] |"
        foreach value $values {
            append line " [significant [expr {$value * $factor}]] |"
        }
        lappend lines $line
    }
    return [join $lines \n]
}

proc compare_cards {a b} {
    return [compare_points [dict create corner [lindex $a 0] vdd [lindex $a 1]] \
        [dict create corner [lindex $b 0] vdd [lindex $b 1]]]
}

# Model against transistors at each point where the bench ran, checked against its row
proc comparison_table {bench row figures headings} {
    set header "| corner | supply |"
    set rule "|---|---|"
    foreach heading $headings {
        append header " $heading |"
        append rule "---|"
    }
    set lines [list $header $rule]
    set points [row_points $row]
    set figure [lindex [split [dict get [spec_row $row] figure] .] 1]
    foreach folder [plotted_folders $bench] {
        set line "| [dict get $folder corner] | [supply_text [dict get $folder vdd]] |"
        foreach name $figures {
            append line " [significant [printed_figure [dict get $folder path] $name]] |"
        }
        set matched 0
        foreach point $points {
            if {[dict get $point corner] eq [dict get $folder corner] && [dict get $point vdd] == [dict get $folder vdd]} {
                if {![agrees [dict get $point value] [printed_figure [dict get $folder path] $figure]]} {
                    fail "[dict get $folder path]: $figure differs from row $row in values.csv"
                }
                set matched 1
            }
        }
        if {!$matched} {
            fail "values.csv has no value of row $row at [point_text $folder]"
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# ---- THD sweep (make thd-sweep) ---------------------------------------------

proc load_sweep {} {
    set path [option sweep]
    set curves [dict create]
    foreach {entry} [csv_rows $path source,corner,vdd,vod_pp_mv,thd_dbc] {
        lassign $entry context fields
        lassign $fields source corner vdd swing thd
        if {$source ni {model transistor}} {
            fail "$context: source \"$source\", expected model or transistor"
        }
        if {![dict exists $::corners $corner]} {
            fail "$context: unknown corner $corner"
        }
        dict lappend curves [list $source $corner [number $vdd $context]] \
            [list [number $swing $context] [number $thd $context]]
    }

    # every corner has a model curve, and every transistor point lies on one
    foreach corner $::corner_order {
        set found 0
        dict for {key points} $curves {
            if {[lindex $key 0] eq "model" && [lindex $key 1] eq $corner && [llength $points] >= 2} {
                set found 1
            }
        }
        if {!$found} {
            fail "$path: no model curve at $corner"
        }
    }
    dict for {key points} $curves {
        dict set curves $key [lsort -real -index 0 $points]
    }
    set transistors 0
    dict for {key points} $curves {
        if {[lindex $key 0] eq "transistor"} {
            incr transistors [llength $points]
            lassign $key - corner vdd
            if {![dict exists $curves [list model $corner $vdd]]} {
                fail "$path: transistor points at $corner and [supply_text $vdd] have no model curve"
            }
        }
    }
    if {$transistors == 0} {
        fail "$path: no transistor point"
    }
    return $curves
}

# Linear between the model's points, empty outside its range
proc model_at {curve swing} {
    for {set index 1} {$index < [llength $curve]} {incr index} {
        lassign [lindex $curve $index-1] x0 y0
        lassign [lindex $curve $index] x1 y1
        if {$swing >= $x0 && $swing <= $x1} {
            if {$x1 == $x0} {
                return $y0
            }
            return [expr {$y0 + ($y1 - $y0) * ($swing - $x0) / ($x1 - $x0)}]
        }
    }
    return ""
}

# One or two plain sentences on where the model holds, against the tolerance of the model_thd_diff row
proc sweep_sentence {} {
    set spec [spec_row model_thd_diff]
    if {![dict exists $spec max]} {
        fail "[option config]: row model_thd_diff has no max, which the THD sweep is judged by"
    }
    set tolerance [dict get $spec max]
    set sentences {}
    dict for {key points} $::sweep {
        lassign $key source corner vdd
        if {$source ne "transistor"} {
            continue
        }
        set curve [dict get $::sweep [list model $corner $vdd]]
        set good {}
        set bad {}
        set largest ""
        foreach point $points {
            lassign $point swing measured
            set modelled [model_at $curve $swing]
            if {$modelled eq ""} {
                fail "[option sweep]: the model curve at $corner does not reach $swing mVpp"
            }
            set difference [expr {$modelled - $measured}]
            set entry [list $swing $modelled $measured $difference]
            if {abs($difference) <= $tolerance} {
                lappend good $entry
            } else {
                lappend bad $entry
            }
            if {$largest eq "" || abs($difference) > abs([lindex $largest 3])} {
                set largest $entry
            }
        }
        set place "$corner and [supply_text $vdd]"
        set range "[plain [lindex $points 0 0]] to [plain [lindex $points end 0]] mVpp"
        if {$bad eq {}} {
            lassign $largest swing - - difference
            lappend sentences "At $place the model stays within $tolerance dB of the transistors over\
                $range, the largest difference being [plain [expr {abs($difference)}] 2] dB at\
                [plain $swing] mVpp."
            continue
        }
        set bad_swings [lmap entry $bad {lindex $entry 0}]
        set good_swings [lmap entry $good {lindex $entry 0}]
        if {$good_swings eq {}} {
            set where "at any swept amplitude"
        } elseif {[tcl::mathfunc::max {*}$good_swings] < [tcl::mathfunc::min {*}$bad_swings]} {
            set where "above [plain [tcl::mathfunc::max {*}$good_swings]] mVpp"
        } else {
            set where "at [join [lmap swing $bad_swings {plain $swing}] {, }] mVpp"
        }
        set worst [lindex $bad 0]
        foreach entry $bad {
            if {abs([lindex $entry 3]) > abs([lindex $worst 3])} {
                set worst $entry
            }
        }
        lassign $worst swing modelled measured difference
        set difference [expr {abs($difference)}]
        lappend sentences "At $place the model does not hold $where. At [plain $swing] mVpp it gives\
            [plain $modelled] dBc where the transistors give [plain $measured] dBc, [plain $difference 2] dB\
            apart, while the model_thd_diff row allows $tolerance dB at 800 mVpp. Use the transistor points there."
    }
    return [join $sentences " "]
}

# ---- plots ------------------------------------------------------------------

proc quoted_path {path} {
    if {[regexp {['\s]} $path]} {
        fail "$path: a path with a quote or a space cannot go to gnuplot"
    }
    return $path
}

# Colours follow the corner and dash types the supply, the same in every plot. A check,
# when given, is called on every file with its path, folder, column names and columns.
proc series {bench file scale columns {check ""}} {
    set files {}
    set colours {}
    set dashes {}
    set supplies {}
    set folders [plotted_folders $bench]
    foreach folder $folders {
        lappend supplies [dict get $folder vdd]
    }
    set supplies [lsort -real -unique $supplies]
    foreach folder $folders {
        set path [file join [dict get $folder path] $file]
        lassign [load_wrdata $path $scale $columns] names data
        if {$check ne ""} {
            {*}$check $path [dict get $folder path] $names $data
        }
        lappend files [quoted_path $path]
        lappend colours [expr {[lsearch $::corner_order [dict get $folder corner]] + 1}]
        lappend dashes [expr {[lsearch -real $supplies [dict get $folder vdd]] + 1}]
    }
    return [dict create files $files colours $colours dashes $dashes \
        supplies [lmap vdd $supplies {format %.2f $vdd}]]
}

proc gnuplot {script out variables} {
    set script [file join doc plots $script.gp]
    if {![file isfile $script]} {
        fail "$script: no such file"
    }
    dict set variables out [quoted_path $out]
    dict set variables corners $::corner_order
    set assignments {}
    dict for {name value} $variables {
        lappend assignments "$name='[join $value { }]'"
    }
    file delete $out
    if {[catch {exec gnuplot -e [join $assignments {; }] $script} message]} {
        fail "gnuplot $script: [lindex [split [string trim $message] \n] 0]"
    }
    if {![file isfile $out] || [file size $out] == 0} {
        fail "gnuplot $script wrote no $out"
    }
}

proc check_response {path folder names data} {
    lassign $data frequency response
    set gain [interpolate $frequency $response 1e6 1]
    if {$gain eq ""} {
        fail "$path does not reach 1 MHz"
    }
    set edge [falling_crossing $frequency $response [expr {$gain - 3}]]
    check_against $path "the -3 dB bandwidth" [expr {$edge eq "" ? "" : $edge / 1e6}] $folder bw3_mhz 0.02
}

proc check_loop {loop path folder names data} {
    lassign $data frequency gain phase
    set crossing [falling_crossing $frequency $gain 0.0]
    if {$crossing eq ""} {
        set margin ""
    } else {
        set angle [interpolate $frequency $phase $crossing]
        set margin [expr {$angle + 180 - 360 * floor(($angle + 360) / 360.0)}]
    }
    check_against $path "the phase margin" $margin $folder pm_${loop}_deg 0.02
}

# The fixed format is V/sqrt(Hz). A density column named *_nv is taken as nV/sqrt(Hz).
set noise_scale ""

proc check_noise {path folder names data} {
    set scale [expr {[string match -nocase *_nv [lindex $names 1]] ? 1.0 : 1e9}]
    if {$::noise_scale ne "" && $::noise_scale != $scale} {
        fail "$path: its density column [lindex $names 1] is in another unit than the other noise files"
    }
    set ::noise_scale $scale
    lassign $data frequency density
    foreach {at name} {1e6 onoise_1mhz_nv 1e7 onoise_10mhz_nv} {
        set value [interpolate $frequency $density $at 1 1]
        check_against $path "the density at [with_unit $at Hz]" [expr {$value eq "" ? "" : $value * $scale}] \
            $folder $name 0.03
    }
}

# The edge is where the output first leaves its start by a tenth of its whole change.
proc check_step {settle path folder names data} {
    lassign $data time output
    set start [lindex $output 0]
    set change [expr {[lindex $output end] - $start}]
    set edge ""
    foreach t $time y $output {
        if {abs($y - $start) > 0.1 * abs($change)} {
            set edge $t
            break
        }
    }
    if {$edge eq "" || $change == 0} {
        fail "$path: the output never steps"
    }
    lappend ::edges [list $edge [printed_figure $folder $settle]]
}

# From 5 ns before the earliest edge to twice the longest settling after the latest, in ns
proc step_window {} {
    set first [tcl::mathfunc::min {*}[lmap entry $::edges {lindex $entry 0}]]
    set last [tcl::mathfunc::max {*}[lmap entry $::edges {lindex $entry 0}]]
    set settle [tcl::mathfunc::max {*}[lmap entry $::edges {lindex $entry 1}]]
    set tmin [expr {max(0, 5 * floor(($first * 1e9 - 5) / 5))}]
    set tmax [expr {5 * ceil(($last * 1e9 + 2 * $settle) / 5)}]
    return [dict create tmin $tmin tmax $tmax]
}

proc write_data {name lines} {
    set path [file join [option work] $name]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return [quoted_path $path]
}

# Plots are made in the work folder and moved beside the datasheet only when every part has been filled.
proc plot {name} {
    set out [file join [option work] $name.png]
    lappend ::plots $out
    switch $name {
        response {
            set variables [series response response.txt frequency 2 check_response]
            dict set variables bandwidth_min [dict get [spec_row bandwidth] min]
            gnuplot response $out $variables
        }
        loop_dm - loop_cm {
            set variables [series loop $name.txt frequency 3 [list check_loop [string range $name 5 end]]]
            dict set variables loop [string toupper [string range $name 5 end]]
            gnuplot loop $out $variables
        }
        step - cmstep {
            set ::edges {}
            set variables [series $name $name.txt time 2 [list check_step [dict get {step settle_ns cmstep cm_settle_ns} $name]]]
            gnuplot $name $out [dict merge $variables [step_window]]
        }
        noise {
            set variables [series noise noise.txt frequency 2 check_noise]
            dict set variables to_nv $::noise_scale
            gnuplot noise $out $variables
        }
        latch {
            set from_vdd [series latch latch_vdd.txt time 3]
            set from_gnd [series latch latch_gnd.txt time 3]
            set variables $from_vdd
            foreach key {files colours dashes} {
                dict lappend variables $key {*}[dict get $from_gnd $key]
            }
            set longest 0.0
            foreach row {recover_from_vdd recover_from_gnd} {
                foreach point [row_points $row] {
                    set longest [expr {max($longest, [dict get $point value])}]
                }
            }
            dict set variables tmax [expr {max(20, 10 * int(ceil(2 * $longest / 10.0)))}]
            gnuplot latch $out $variables
        }
        thd {
            set model {}
            set transistor {}
            set colours {}
            set point_colours {}
            dict for {key points} $::sweep {
                lassign $key source corner vdd
                set lines [lmap point $points {join $point " "}]
                set colour [expr {[lsearch $::corner_order $corner] + 1}]
                if {$source eq "model"} {
                    lappend model [write_data thd_model_${corner}_$vdd.dat $lines]
                    lappend colours $colour
                } else {
                    lappend transistor [write_data thd_transistor_${corner}_$vdd.dat $lines]
                    lappend point_colours $colour
                }
            }
            gnuplot thd $out [dict create files $model colours $colours points $transistor \
                point_colours $point_colours thd_max [dict get [spec_row thd] max]]
        }
        cm_error {
            set spec [spec_row cm_error]
            set bench [lindex [split [dict get $spec figure] .] 0]
            set figure [lindex [split [dict get $spec figure] .] 1]
            set samples [cm_samples $bench $figure]
            set lines {}
            set width 0.25
            set counts [dict create]
            foreach value $samples {
                dict incr counts [expr {int(floor($value / $width))}]
            }
            foreach bin [lsort -integer [dict keys $counts]] {
                lappend lines "[expr {($bin + 0.5) * $width}] [dict get $counts $bin]"
            }
            gnuplot cm_error $out [dict create data [write_data cm_error.dat $lines] width $width \
                limit_low [dict get $spec min] limit_high [dict get $spec max]]
        }
        default {
            fail "[option template]: unknown plot $name"
        }
    }
    return [file tail $out]
}

# Per-sample CM errors from the dc run folders, checked against the mean ± 3 sigma in values.csv
proc cm_samples {bench figure} {
    set groups [dict create]
    foreach folder [bench_folders $bench 1] {
        set key [list [dict get $folder corner] [dict get $folder vdd]]
        dict lappend groups $key [printed_figure [dict get $folder path] $figure]
    }
    set all {}
    foreach point [row_points cm_error] {
        set key [list [dict get $point corner] [dict get $point vdd]]
        if {![dict exists $groups $key]} {
            fail "[option run]/spec/$bench: no samples at [point_text $point]"
        }
        set samples [dict get $groups $key]
        if {[llength $samples] != [dict get $point count]} {
            fail "[option run]/spec/$bench: [llength $samples] samples at [point_text $point], values.csv counts [dict get $point count]"
        }
        set low [expr {[mean $samples] - 3 * [sigma $samples]}]
        set high [expr {[mean $samples] + 3 * [sigma $samples]}]
        if {![agrees [dict get $point value] $low] && ![agrees [dict get $point value] $high]} {
            fail "[option run]/spec/$bench: the samples at [point_text $point] do not give the bounds in values.csv"
        }
    }
    dict for {key samples} $groups {
        lappend all {*}$samples
    }
    return $all
}

proc relative_path {path from} {
    set target [file split [file normalize $path]]
    set base [file split [file normalize $from]]
    while {[llength $target] > 0 && [llength $base] > 0 && [lindex $target 0] eq [lindex $base 0]} {
        set target [lrange $target 1 end]
        set base [lrange $base 1 end]
    }
    return [file join {*}[lrepeat [llength $base] ..] {*}$target]
}

# ---- placeholders -------------------------------------------------------------

proc expand {words} {
    set arguments [lrange $words 1 end]
    switch [lindex $words 0] {
        run {
            return "`signoff run [option config]` at commit $::run_commit"
        }
        nominal_run {
            set schematics [lmap cell [dict get $::library cells] {expr {$cell in $::extracted_cells ? [continue] : $cell}}]
            return "`make nominal` at commit [dict get $::nominal commit] ([option nominal]), which ran every bench of\
                the datasheet at $::typical_corner and [supply_text $::nominal_vdd] on the extraction of\
                [join $::extracted_cells {, }] and the schematic of [join $schematics {, }]"
        }
        verdict {
            set verdict [dict get $::report verdict]
            set pending {}
            foreach item [dict get $::report checks spec items] {
                if {[dict exists $item pending]} {
                    lappend pending [dict get $item name]
                }
            }
            if {$pending eq {}} {
                return "ended SIGNOFF $verdict"
            }
            return "ended SIGNOFF $verdict, with [join $pending {, }] pending"
        }
        terms_run {
            set place [dict get $::terms place]
            return "`make terms` on the schematic of commit $::head, [dict get $::terms count] samples at\
                [dict get $place corner] and [supply_text [dict get $place vdd]]"
        }
        core_run {
            return "`signoff run [option core-config]` at commit $::core_commit"
        }
        params_run {
            if {![dict exists $::report checks rebuilt status] || [dict get $::report checks rebuilt status] ne "pass"} {
                fail "[option run]/report.json: the rebuilt check did not pass, so [option params] may not be the run's fit"
            }
            return "[option params]/CORNER.inc, written by [dict get $::parameters generator] and found equal to the\
                run's own fit by its rebuilt check"
        }
        sweep_run {
            return "`make thd-sweep` ([option sweep])"
        }
        source {
            return [dict get $::source_text [lindex $arguments 0]]
        }
        supply_ends {
            set ends [lmap vdd $::end_supplies {format %.2f $vdd}]
            return "[join [lrange $ends 0 end-1] {, }] and [lindex $ends end] V"
        }
        label_note {
            return [label_note]
        }
        core_checks {
            return [core_checks]
        }
        area {
            return "[significant [core_figure area_um2]] um2"
        }
        wiring {
            return "[plain [core_figure wiring_fF]] fF"
        }
        layout {
            set png [option layout-png]
            if {![file isfile $png] || [file size $png] == 0} {
                fail "$png: no such file (make layout-png)"
            }
            return "!\[[join $arguments]\]([relative_path $png [file dirname [option out]]])"
        }
        plot {
            return "!\[[join [lrange $arguments 1 end]]\]([plot [lindex $arguments 0]])"
        }
        table {
            switch [lindex $arguments 0] {
                rows {
                    return [rows_table [lindex $arguments 1]]
                }
                conditions {
                    return [conditions_table]
                }
                corners {
                    return [corners_table]
                }
                parameters {
                    return [parameters_table]
                }
                model {
                    return [comparison_table model model_bandwidth {model_bw_mhz transistor_bw_mhz bw_error_pct} \
                        {"model bandwidth (MHz)" "transistor bandwidth (MHz)" "difference (%)"}]
                }
                modelthd {
                    return [comparison_table thd model_thd_diff {model_thd_dbc thd_dbc thd_diff_db} \
                        {"model THD (dBc)" "transistor THD (dBc)" "difference (dB)"}]
                }
            }
        }
        value {
            lassign $arguments name statistic
            set row [summary $name]
            if {$statistic ni {min max typical margin worst limit}} {
                fail "[option template]: unknown statistic $statistic in {{value $name ...}}"
            }
            set text [dict get $row $statistic]
            return [expr {$statistic in {worst limit} ? $text : "$text [dict get $row unit]"}]
        }
        term {
            return [term_value {*}$arguments]
        }
        sweep {
            return [sweep_sentence]
        }
        samples {
            set points [row_points [lindex $arguments 0]]
            set count [dict get [lindex $points 0] count]
            set places [llength [lsort -unique [lmap point $points {list [dict get $point corner] [dict get $point vdd]}]]]
            return "[plain [expr {$count * $places}]] samples, $count at each of $places corner and supply points"
        }
    }
    fail "[option template]: unknown placeholder {{[join $words]}}"
}

proc fill {line line_number} {
    set result ""
    while {[regexp -indices {\{\{([^{}]*)\}\}} $line whole inner]} {
        append result [string range $line 0 [lindex $whole 0]-1]
        set words [regexp -all -inline {\S+} [string range $line {*}$inner]]
        if {$words eq {}} {
            fail "[option template]:$line_number: empty placeholder"
        }
        append result [expand $words]
        set line [string range $line [lindex $whole 1]+1 end]
    }
    if {[string first "\{\{" $line] >= 0 || [string first "\}\}" $line] >= 0} {
        fail "[option template]:$line_number: unclosed placeholder"
    }
    return $result$line
}

# ---- main -------------------------------------------------------------------

if {![file isdirectory [file dirname [option out]]]} {
    fail "[file dirname [option out]]: no such folder for the datasheet"
}
file mkdir [option work]
set plots {}

set template [load_template [option template]]
set config [load_config [option config]]

# entries that this script reads by name
foreach {kind keys} {corner {name process vdd temp params} spec {name figure unit}} {
    foreach entry [config_list $config $kind] {
        foreach key $keys {
            if {![dict exists $entry $key]} {
                fail "[dict get $entry _file]: a \[\[$kind\]\] without $key"
            }
        }
    }
}

# corners, in the configuration's order
set corners [dict create]
set corner_order {}
foreach corner [config_list $config corner] {
    dict set corners [dict get $corner name] $corner
    lappend corner_order [dict get $corner name]
}
set typical_corner ""
foreach name $corner_order {
    if {[dict get $corners $name process] eq "tt"} {
        set typical_corner $name
    }
}
if {$typical_corner eq ""} {
    fail "[option config]: no corner at process tt"
}
set nominal_vdd [dict get $corners $typical_corner vdd]

# rows, each with its defaults
set specs [dict create]
foreach spec [config_list $config spec] {
    foreach {key default} {stretch false statistic ""} {
        if {![dict exists $spec $key]} {
            dict set spec $key $default
        }
    }
    if {[dict exists $specs [dict get $spec name]]} {
        fail "[dict get $spec _file]: row [dict get $spec name] is defined twice"
    }
    dict set specs [dict get $spec name] $spec
}
if {![dict exists $config values library cells]} {
    fail "[option config]: no \[library\] cells"
}
set library [dict get $config values library]

# every row of the configuration is in the template, in the group of its file
dict for {name spec} $specs {
    if {![dict exists $template groups $name]} {
        fail "[option template]: no % row line for $name"
    }
    set locked [string match *.limits.toml [dict get $spec _file]]
    if {$locked != ([dict get $template groups $name group] eq "locked")} {
        fail "[option template]: row $name is [expr {$locked ? "" : "not "}]locked, so its group cannot be [dict get $template groups $name group]"
    }
}
foreach name [dict get $template rows] {
    spec_row $name
}
set end_supplies [supply_ends]

set report [load_report [option run]]
if {[dict get $report verdict] ni {PASS OPEN}} {
    fail "[option run] ended SIGNOFF [dict get $report verdict]; a datasheet is written only from a run that passed or is open"
}
set run_commit [run_commit [option run] "signoff run [option config]"]
set core_commit [run_commit [option core-run] "signoff run [option core-config]"]
set values [load_values [file join [option run] spec values.csv]]
set extracted_cells [check_netlists [option run]]
set nominal [load_nominal]

set terms_config [load_config [option terms-config]]
set terms [load_terms]
set parameters [load_parameters]
set sweep [load_sweep]

# every placeholder filled before anything is written
set output [list "<!-- Written by doc/datasheet.tcl from [option template]; edit those, not this file. -->" ""]
foreach entry [dict get $template body] {
    lappend output [fill [lindex $entry 1] [lindex $entry 0]]
}
foreach png $plots {
    file copy -force $png [file dirname [option out]]
}
set channel [open [option out] w]
puts -nonewline $channel [string trimright [join $output \n] \n]\n
close $channel
puts "datasheet: wrote [option out] and [llength $plots] plots"
