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

# paths from the project root, whatever the caller's folder
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set options [dict create \
    --template doc/datasheet.md.in \
    --out      doc/datasheet.md \
    --signoff  build/signoff \
    --nominal  build/nominal \
    --terms    build/terms \
    --sweep    build/thd_sweep \
    --params   model/params \
    --lef      build/layout/tahr_fda.lef \
    --limits   signoff/tahr_fda.limits.toml \
    --work     build/datasheet]
if {[llength $argv] % 2 != 0} {
    fail "usage: tclsh doc/datasheet.tcl \[--option path ...\] with options [join [dict keys $options] {, }]"
}
foreach {name value} $argv {
    if {![dict exists $options $name]} {fail "unknown option $name (options: [join [dict keys $options] {, }])"}
    dict set options $name $value
}
proc option {name} {return [dict get $::options --$name]}

# ---- files and numbers ---------------------------------------------------------

proc read_text {path} {
    if {![file isfile $path]} {fail "$path: no such file"}
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc is_number {text} {return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]}

# significant digits, plain between 1e-3 and 1e6, trailing zeros dropped
proc num {value {digits 4}} {
    if {![is_number $value]} {fail "not a number: \"$value\""}
    if {$value == 0} {return 0}
    set magnitude [expr {int(floor(log10(abs($value))))}]
    if {$magnitude < -3 || $magnitude >= 6} {return [format %.[expr {$digits - 1}]e $value]}
    set text [format %.[expr {max(0, $digits - 1 - $magnitude)}]f $value]
    if {[string first . $text] >= 0} {set text [string trimright [string trimright $text 0] .]}
    return $text
}

proc mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}
proc sigma {values} {
    set average [mean $values]
    return [expr {sqrt([tcl::mathop::+ {*}[lmap value $values {expr {($value - $average) ** 2}}]] / ([llength $values] - 1))}]
}
proc rms {values} {
    return [expr {sqrt([mean [lmap value $values {expr {$value ** 2}}]])}]
}

proc git {args} {return [string trim [exec git -C $::root {*}$args]]}

# ---- points: corner, supply and the other swept keys -----------------------------

# "ss_85c gain4=1 vdd=1.08", "ff_85c vdd=1.32, 3sigma of 100 samples", "tt_27c vdd=1.08 sample 7"
proc parse_where {where} {
    set point [dict create corner "" vdd "" keys {} sample "" statistic ""]
    if {[regexp {^(.*), (.*)$} $where -> where statistic]} {dict set point statistic $statistic}
    if {[regexp {^(.*) sample ([0-9]+)$} $where -> where sample]} {dict set point sample $sample}
    set words [split $where " "]
    dict set point corner [lindex $words 0]
    foreach word [lrange $words 1 end] {
        if {![regexp {^([a-z][a-z0-9_]*)=(\S+)$} $word -> key value]} {fail "unreadable point \"$where\""}
        if {$key eq "vdd"} {dict set point vdd $value} else {dict set point keys $key $value}
    }
    return $point
}

# run folders: CORNER[_KEY_VALUE...], as ss_85c_gain4_open_1_vdd_1.32 or tt_27c_vdd_1.08_sample_12
proc folder_point {name} {
    set words [split $name _]
    set point [dict create corner [join [lrange $words 0 1] _] vdd "" keys {} sample "" statistic ""]
    set key ""
    foreach word [lrange $words 2 end] {
        if {$key eq "" || ![is_number [string trimleft $word -]]} {
            set key [string trimleft ${key}_$word _]
            continue
        }
        switch $key {
            vdd {dict set point vdd $word}
            sample {dict set point sample $word}
            default {dict set point keys $key $word}
        }
        set key ""
    }
    if {$key ne "" || [dict get $point corner] ni $::corners} {fail "unreadable run folder $name"}
    return $point
}

proc point_text {point} {
    set words [list [dict get $point corner]]
    dict for {key value} [dict get $point keys] {
        lappend words "$key=$value"
    }
    if {[dict get $point vdd] ne ""} {lappend words "[format %.2f [dict get $point vdd]] V"}
    if {[dict get $point sample] ne ""} {lappend words "sample [dict get $point sample]"}
    return [join $words ", "]
}

# the number that a run folder's logs printed as "name = number", the first if several
proc printed {folder name} {
    foreach log [lsort [glob -nocomplain -directory $folder *.log]] {
        if {[regexp -line "^$name\\s+=\\s+(\\S+)\\s*$" [read_text $log] -> value] && [is_number $value]} {return $value}
    }
    fail "$folder printed no $name"
}

# the folders of a bench whose point passes a filter: KEY=VALUE, KEY= (not swept), KEY=* (any
# value, swept) or corner=@ROW
proc folders {run bench filter} {
    set conditions {}
    foreach condition [split $filter ,] {
        if {$condition eq "-"} {continue}
        if {![regexp {^([a-z][a-z0-9_]*)=(.*)$} $condition -> key value]} {
            fail "[option template]: unreadable filter $condition"
        }
        if {[string match @* $value]} {set value [dict get [row $run [string range $value 1 end]] worst_point $key]}
        lappend conditions $key $value
    }
    set found {}
    # make nominal keeps each bench in a run folder of its own
    set base [dict get $run dir]
    if {[dict get $run name] eq "nominal"} {set base [file join $base $bench]}
    foreach folder [glob -nocomplain -type d -directory [file join $base spec $bench] *] {
        set point [folder_point [file tail $folder]]
        set keep 1
        foreach {key value} $conditions {
            if {$key in {corner vdd sample}} {
                set have [dict get $point $key]
            } else {
                set have [expr {[dict exists $point keys $key] ? [dict get $point keys $key] : ""}]
            }
            if {$value eq "*" ? $have eq "" : $have ne $value && !([is_number $have] && [is_number $value] && $have == $value)} {set keep 0}
        }
        # configuration order of the corners, then supply, keys and sample
        set order "[lsearch $::corners [dict get $point corner]] [dict get $point vdd] [dict get $point keys]"
        if {$keep} {lappend found [list "$order [dict get $point sample]" $point $folder]}
    }
    if {$found eq {}} {fail "[dict get $run dir]/spec/$bench: no run folder for $filter"}
    return [lmap item [lsort -dictionary -index 0 $found] {lrange $item 1 2}]
}

# ---- runs and the commits of their inputs ----------------------------------------

# The commit whose files a run saw: every input that the project tracks must hash as the run
# recorded it and be unchanged against HEAD. Built files (build/) are left out.
proc inputs_commit {what inputs} {
    set paths {}
    dict for {path hash} $inputs {
        set path [string range [file normalize $path] [string length $::root]+1 end]
        if {[string match build/* $path]} {continue}
        if {![file isfile $path] || [sha2::sha256 -hex -filename $path] ne $hash} {
            fail "$what ran on another $path than the work tree holds; rerun it"
        }
        lappend paths $path
    }
    if {$paths eq {}} {fail "$what records no input files"}
    set changed [git status --porcelain -- {*}$paths]
    if {$changed ne ""} {fail "$what ran on files that are not committed:\n$changed"}
    return [git rev-parse --short=7 HEAD]
}

proc hash_file {path} {
    set inputs [dict create]
    foreach line [split [string trim [read_text $path]] \n] {
        if {![regexp {^([0-9a-f]{64})  (.+)$} $line -> hash file]} {fail "$path: unreadable line \"$line\""}
        dict set inputs $file $hash
    }
    return $inputs
}

# rows of a values.csv as {name {point ...}}, each point with its value, unit and netlist
proc load_values {path} {
    set rows [dict create]
    set lines [split [string trim [read_text $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {fail "$path: unexpected header"}
    foreach line [lrange $lines 1 end] {
        lassign [csv::split $line] name where value unit netlist
        if {![is_number $value] || $netlist eq ""} {fail "$path: unreadable line \"$line\""}
        set point [parse_where $where]
        if {[dict get $point corner] ni $::corners} {lappend ::corners [dict get $point corner]}
        dict lappend rows $name [dict merge $point [dict create value $value unit $unit netlist $netlist]]
    }
    return $rows
}

proc run {name} {
    if {[dict exists $::runs $name]} {return [dict get $::runs $name]}
    switch $name {
        nominal {
            set dir [option nominal]
            set values [dict create]
            foreach path [lsort [glob -nocomplain [file join $dir * spec values.csv]]] {
                set values [dict merge $values [load_values $path]]
            }
            if {[dict size $values] == 0} {fail "$dir: no bench runs; run make nominal"}
            set commit [inputs_commit "make nominal" [hash_file [file join $dir inputs.sha256]]]
            set label "`make nominal` on the files of commit $commit (every bench of the rows at tt_27c and 1.20 V)"
            set run [dict create dir $dir values $values label $label]
        }
        terms - sweep {
            set dir [option $name]
            set command [dict get {terms "make terms" sweep "make thd-sweep"} $name]
            set commit [inputs_commit $command [hash_file [file join $dir inputs.sha256]]]
            if {$name eq "sweep"} {set dir [file join $dir run]}
            set run [dict create dir $dir values {} label "`$command` on the files of commit $commit"]
        }
        default {
            set dir [file join [option signoff] $name]
            set report [json::json2dict [read_text [file join $dir report.json]]]
            if {[dict get $report verdict] ni {PASS OPEN}} {
                fail "$dir/report.json: SIGNOFF [dict get $report verdict]"
            }
            set commit [inputs_commit "signoff run signoff/$name.toml" [dict get $report inputs]]
            set label "`signoff run signoff/$name.toml` on the files of commit $commit, which ended SIGNOFF [dict get $report verdict]"
            set run [dict create dir $dir report $report label $label \
                values [load_values [file join $dir spec values.csv]] abouts [abouts $dir $report]]
        }
    }
    dict set run name $name
    dict set ::runs $name $run
    return $run
}

# The row texts of spec/table.md, in the order of the report's figures. Each line's worst figure
# must be the report's, which catches a row out of step.
proc abouts {dir report} {
    set names {}
    foreach key [dict keys [dict get $report figures]] {
        if {[string match spec.* $key]} {lappend names [string range $key 5 end]}
    }
    set lines [lrange [split [string trim [read_text [file join $dir spec table.md]]] \n] 2 end]
    if {[llength $lines] != [llength $names]} {
        fail "$dir/spec/table.md has [llength $lines] rows where report.json has [llength $names]"
    }
    set abouts [dict create]
    foreach line $lines name $names {
        set cells [lmap cell [split [string trim $line |] |] {string trim $cell}]
        set value [dict get $report figures spec.$name]
        if {abs([lindex $cells 2] - $value) > 1e-4 * abs($value) + 1e-12} {
            fail "$dir/spec/table.md: the row \"[lindex $cells 0]\" does not give the worst figure of $name"
        }
        dict set abouts $name [lindex $cells 0]
    }
    return $abouts
}

# ---- rows ------------------------------------------------------------------------

proc row {run name} {
    set report [dict get $run report]
    set text ""
    set state ""
    foreach item [dict get $report checks spec items] {
        if {[dict get $item name] eq $name} {
            set text [dict get $item text]
            set state [dict get {pass met fail "not met"} [dict get $item status]]
            if {[dict exists $item pending]} {set state pending}
        }
    }
    foreach note [dict get $report checks spec notes] {
        if {[regexp "^stretch row $name, (met|missed): (.*)$" $note -> outcome text]} {
            set state "$outcome (stretch)"
        }
    }
    if {![regexp {^(\S+) ([^(]*)\(([^)]*)\) at ([^;]*)} $text -> value unit limits where]} {
        fail "[dict get $run dir]/report.json: no readable result for row $name"
    }
    set unit [string trim $unit]
    set bounds [dict create]
    foreach {- side bound} [regexp -all -inline {at (least|most) (\S+)} $limits] {
        dict set bounds $side [string trimright $bound ,]
    }
    set margins [lmap {side bound} $bounds {expr {$side eq "least" ? $value - $bound : $bound - $value}}]
    set worst [parse_where $where]
    if {[regexp {3sigma} $where]} {
        append limits ", mean ± 3 sigma"
    } elseif {[dict get $worst sample] ne ""} {
        append limits ", every sample"
    }
    if {[string match *stretch* $state]} {append limits " (stretch)"}
    if {![dict exists $run values $name]} {fail "[dict get $run dir]/spec/values.csv has no value for row $name"}
    return [dict create about [dict get $run abouts $name] value $value unit $unit limits $limits \
        bounds $bounds margin [tcl::mathfunc::min {*}$margins] worst_point $worst state $state \
        points [dict get $run values $name]]
}

# The value at tt_27c and one supply: the value, the mean of the samples or mean ± 3 sigma.
# Points at another temperature than the corner's own are left out.
proc typical {points vdd} {
    set values {}
    foreach point $points {
        if {[dict get $point corner] ne "tt_27c" || ([dict exists $point keys temp] && [dict get $point keys temp] != 27)} {
            continue
        }
        if {$vdd eq [dict get $point vdd] || ([is_number $vdd] && [is_number [dict get $point vdd]] && $vdd == [dict get $point vdd])} {
            lappend values [dict get $point value]
            set statistic [dict get $point statistic]
        }
    }
    if {$values eq {}} {return ""}
    if {[string match 3sigma* $statistic] && [llength $values] == 2} {
        lassign [lsort -real $values] low high
        return "[num [expr {($low + $high) / 2}]] ± [num [expr {($high - $low) / 2}] 3]"
    }
    if {[llength $values] > 1} {return "mean [num [mean $values]]"}
    return [num [lindex $values 0]]
}

proc source_text {name netlist} {
    foreach {pattern text} $::sources {
        if {[string match $pattern $name]} {return $text}
    }
    return [dict get {configured extracted layout extracted schematic schematic} $netlist]
}

proc locked_rows {} {
    set names {}
    foreach block [lrange [split [string map {[[ \x01} [read_text [option limits]]] \x01] 1 end] {
        if {[string match spec\]\]* $block] && [regexp -line {^name = "([^"]+)"} $block -> name]} {
            lappend names $name
        }
    }
    return $names
}

proc unplaced {run_name} {
    return [lmap name [dict keys [dict get [run $run_name] abouts]] {
        expr {[dict exists $::placed $run_name $name] ? [continue] : $name}}]
}

# Each row goes to the first table of its run whose patterns match it; "locked" stands for the
# rows of the locked limits file. A row left over at the end stops the generator.
proc rows_table {run_name patterns} {
    set run [run $run_name]
    set nominal [run nominal]
    if {$patterns eq "rest"} {
        set patterns *
        if {[unplaced $run_name] eq {}} {return ""}
        set heading "## Further rows\n\nThe configuration holds these rows beyond those above:\n\n"
    }
    set lines [list "| figure | limit | min | typical | max | unit | tt_27c at 1.08 / 1.32 V | worst at | margin | source | status |" \
        "|---|---|---|---|---|---|---|---|---|---|---|"]
    set locked [expr {"locked" in $patterns ? [locked_rows] : {}}]
    foreach name [unplaced $run_name] {
        set match 0
        foreach pattern $patterns {
            if {($pattern eq "locked" && $name in $locked) || [string match $pattern $name]} {set match 1}
        }
        if {!$match} {continue}
        dict set ::placed $run_name $name 1
        set row [row $run $name]
        set points [dict get $row points]
        set values [lmap point $points {dict get $point value}]
        set typical ""
        if {$run_name eq "tahr_fda" && [dict exists $nominal values $name]} {
            set typical [typical [dict get $nominal values $name] 1.2]
        }
        if {$typical eq ""} {set typical [typical $points ""]}
        if {$typical eq ""} {set typical "no 1.20 V run"}
        if {[lsearch -exact [lmap point $points {dict get $point corner}] tt_27c] < 0} {set typical "not run at tt_27c"}
        set ends [lmap vdd {1.08 1.32} {typical $points $vdd}]
        set ends [lmap end $ends {if {$end eq ""} {string cat "not run"} else {string cat $end}}]
        if {$ends eq {{not run} {not run}}} {set ends "no sweep"} else {set ends [join $ends " / "]}
        set netlist [lindex [lsort -unique [lmap point $points {dict get $point netlist}]] 0]
        lappend lines "| [dict get $row about] | [dict get $row limits] | [num [tcl::mathfunc::min {*}$values]]\
            | $typical | [num [tcl::mathfunc::max {*}$values]]\
            | [dict get $row unit] | $ends | [point_text [dict get $row worst_point]] | [num [dict get $row margin] 3]\
            | [source_text $name $netlist] | [dict get $row state] |"
    }
    if {[llength $lines] == 2} {fail "[option template]: no row of $run_name for {{rows $run_name $patterns}}"}
    return [expr {[info exists heading] ? $heading : ""}][join $lines \n]
}

# ---- tables from run folders -------------------------------------------------------

# printed figures of a bench, one line a run folder
proc printed_table {run_name bench filter names} {
    set header "| point |"
    set rule "|---|"
    foreach name $names {
        if {![dict exists $::figures $name]} {fail "[option template]: no \"% figure $name\" line"}
        append header " [dict get $::figures $name] |"
        append rule "---|"
    }
    set lines [list $header $rule]
    foreach pair [folders [run $run_name] $bench $filter] {
        lassign $pair point folder
        lappend lines "| [point_text $point] | [join [lmap name $names {num [printed $folder $name]}] { | }] |"
    }
    return [join $lines \n]
}

# one row's values, with one swept key across and the rest of the point down
proc grid {run_name name key} {
    set cells [dict create]
    set columns {}
    foreach point [dict get [row [run $run_name] $name] points] {
        set column [expr {$key eq "vdd" ? [dict get $point vdd] : [dict get $point keys $key]}]
        if {$key eq "vdd"} {dict set point vdd ""} else {dict unset point keys $key}
        dict set cells [point_text $point] $column [dict get $point value]
        if {$column ni $columns} {lappend columns $column}
    }
    set columns [lsort -real $columns]
    set lines [list "| point | [join [lmap column $columns {expr {$key eq "vdd" ? "$column V" : "$key=$column"}}] { | }] |" \
        "|---|[string repeat ---| [llength $columns]]"]
    dict for {label values} $cells {
        set texts [lmap column $columns {
            if {[dict exists $values $column]} {num [dict get $values $column] 3} else {string cat "not run"}}]
        lappend lines "| $label | [join $texts { | }] |"
    }
    return [join $lines \n]
}

# a statistic of one printed figure over every folder of a bench
proc statistic {run_name bench figure what} {
    set pairs [folders [run $run_name] $bench sample=*]
    set values [lmap pair $pairs {printed [lindex $pair 1] $figure}]
    switch $what {
        mean {return [num [mean $values] 3]}
        sigma {return [num [sigma $values] 3]}
        rms {return [num [rms $values] 3]}
        count {
            set places [lsort -unique [lmap pair $pairs {list [dict get [lindex $pair 0] corner] [dict get [lindex $pair 0] vdd]}]]
            return "[llength $values] samples, [expr {[llength $values] / [llength $places]}] at each of\
                [llength $places] corner and supply points"
        }
    }
    fail "[option template]: unknown statistic $what"
}

# the corners, from the first line that signoff writes into each corner's own run
proc corners_table {} {
    set lines [list "| corner | process | supply | temperature | passives |" "|---|---|---|---|---|"]
    foreach corner $::corners {
        set decks [glob -nocomplain [file join [dict get [run tahr_fda] dir] spec * $corner run.sp]]
        if {$decks eq {} || ![regexp {^\* run at ([^,]+), (\S+) V, ([^,]+) C,? ?(.*)$} \
                [lindex [split [read_text [lindex $decks 0]] \n] 0] -> process vdd temp passives]} {
            fail "no run of corner $corner at its own supply"
        }
        lappend lines "| $corner | $process | $vdd V | $temp C | [expr {$passives eq "" ? "typical" : $passives}] |"
    }
    return [join $lines \n]
}

# the bench conditions of every corner's runs, from their decks' parameters
proc conditions_table {} {
    set found [dict create]
    foreach deck [glob [file join [dict get [run tahr_fda] dir] spec cl * run.sp]] {
        foreach {- name value} [regexp -all -inline -line {^\.param (\w+)=(\S+)$} [read_text $deck]] {
            dict set found $name $value 1
        }
        foreach {- value} [regexp -all -inline -line {^ibias vdd ibias (\S+)$} [read_text $deck]] {
            dict set found ibias $value 1
        }
    }
    set lines [list "| condition | value | unit | meaning |" "|---|---|---|---|"]
    foreach {name unit meaning} $::conditions {
        if {![dict exists $found $name]} {fail "the decks set no $name"}
        set values [join [lsort [dict keys [dict get $found $name]]] " or "]
        lappend lines "| $name | $values | $unit | $meaning |"
    }
    return [join $lines \n]
}

# the model's cards: tt_27c at both supply ends, and the span over every fitted card
proc parameters_table {} {
    set cards [dict create]
    foreach path [lsort [glob -nocomplain -directory [option params] *.inc]] {
        set text [read_text $path]
        if {![regexp {^\* generated by (\S+)} $text -> generator]} {fail "$path: line 1 names no generator"}
        set card [file rootname [file tail $path]]
        foreach {- name value} [regexp -all -inline -line {^\+ (\w+)=(\S+)$} $text] {
            dict set cards $card $name $value
        }
    }
    if {![dict exists $cards tt_27c_1v08] || ![dict exists $cards tt_27c_1v32]} {
        fail "[option params]: no tt_27c cards"
    }
    set lines [list "| parameter | unit | meaning | tt_27c 1.08 V | tt_27c 1.32 V | least | greatest |" \
        "|---|---|---|---|---|---|---|"]
    foreach name [dict keys [dict get $cards tt_27c_1v08]] {
        if {![dict exists $::parameters $name]} {fail "[option template]: no \"% parameter $name\" line"}
        lassign [dict get $::parameters $name] unit meaning
        set values [lmap card [dict keys $cards] {dict get $cards $card $name}]
        set scale 1
        set typical [expr {abs([dict get $cards tt_27c_1v08 $name])}]
        if {$unit in {F S A Hz Ohm V} && $typical > 0} {
            foreach {factor prefix} {1e-15 f 1e-12 p 1e-9 n 1e-6 u 1e-3 m 1 "" 1e3 k 1e6 M 1e9 G} {
                if {$typical >= $factor} {set scale $factor; set shown $prefix$unit}
            }
            set unit $shown
        }
        set texts [lmap value [list [dict get $cards tt_27c_1v08 $name] [dict get $cards tt_27c_1v32 $name] \
            [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]] {num [expr {$value / $scale}]}]
        lappend lines "| $name | $unit | $meaning | [join $texts { | }] |"
    }
    set ::model_cards "[dict size $cards] cards in [option params], written by $generator"
    return [join $lines \n]
}

# the macro's pins from its LEF, with the side of the outline that each one reaches
proc pins_table {} {
    set text [read_text [option lef]]
    if {![regexp {ORIGIN (\S+) (\S+) ;} $text -> ox oy] || ![regexp {SIZE (\S+) BY (\S+) ;} $text -> width height]} {
        fail "[option lef]: no ORIGIN or SIZE"
    }
    set x0 [expr {-$ox}]
    set y0 [expr {-$oy}]
    set lines [list "| pin | layer | side | position (um) |" "|---|---|---|---|"]
    foreach {- pin body} [regexp -all -inline {PIN (\S+)\n(.*?)END \1\n} $text] {
        if {![regexp {LAYER (\S+) ;\s+RECT (\S+) (\S+) (\S+) (\S+) ;} $body -> layer x1 y1 x2 y2]} {
            fail "[option lef]: pin $pin has no rectangle"
        }
        set sides {}
        if {abs($y1 - $y0) < 0.01} {lappend sides "bottom, [num [expr {($x1 + $x2) / 2 - $x0}]] from the left"}
        if {abs($y2 - $y0 - $height) < 0.01} {lappend sides "top, [num [expr {($x1 + $x2) / 2 - $x0}]] from the left"}
        if {abs($x1 - $x0) < 0.01} {lappend sides "left, [num [expr {($y1 + $y2) / 2 - $y0}]] from the bottom"}
        if {abs($x2 - $x0 - $width) < 0.01} {lappend sides "right, [num [expr {($y1 + $y2) / 2 - $y0}]] from the bottom"}
        if {$sides eq {}} {fail "[option lef]: pin $pin reaches no side of the outline"}
        foreach side $sides {
            lassign [split $side ,] where position
            lappend lines "| $pin | $layer | $where | [string trim $position] |"
        }
    }
    set ::outline "[num $width] by [num $height] um"
    return [join $lines \n]
}

# ---- plots --------------------------------------------------------------------------

# One PNG from doc/plots/SCRIPT.gp. The source is BENCH/FILE (a curve a run folder, colour by
# corner and dash by supply, FILE+FILE for two a folder), BENCH=FIGURE (every folder's printed
# figure into one file) or sweep (the THD sweep's table). VAR=@ROW passes the row's limit.
proc plot {name script source filter variables} {
    set run [run tahr_fda]
    set vars [dict create corners $::corners supplies {1.08 1.32}]
    foreach variable $variables {
        if {![regexp {^(\w+)=(\S+)$} $variable -> key value]} {
            fail "[option template]: unreadable plot variable $variable"
        }
        if {[string match @* $value]} {
            set bounds [dict get [row $run [string range $value 1 end]] bounds]
            set value [lindex [dict values $bounds] 0]
            if {[string match *_high $key] && [dict exists $bounds most]} {set value [dict get $bounds most]}
        }
        dict set vars $key $value
    }
    if {[regexp {^(\w+)/(\S+)$} $source -> bench files]} {
        foreach pair [folders $run $bench $filter] {
            lassign $pair point folder
            foreach file [split $files +] {
                if {![file isfile [file join $folder $file]]} {fail "$folder: no $file"}
                dict lappend vars files [file join $folder $file]
                if {[dict exists $vars colour]} {
                    set key [dict get $vars colour]
                    dict lappend vars colours [expr {[dict exists $point keys $key] ? [dict get $point keys $key] + 1 : 1}]
                } else {
                    dict lappend vars colours [expr {[lsearch $::corners [dict get $point corner]] + 1}]
                }
                dict lappend vars dashes [expr {[dict get $point vdd] ne "" && [dict get $point vdd] > 1.2 ? 2 : 1}]
            }
        }
    } elseif {[regexp {^(\w+)=(\w+)$} $source -> bench figure]} {
        dict set vars data [file join [option work] $name.dat]
        set channel [open [dict get $vars data] w]
        foreach pair [folders $run $bench $filter] {
            puts $channel [printed [lindex $pair 1] $figure]
        }
        close $channel
    } elseif {$source eq "sweep"} {
        run sweep
        dict set vars data [file join [option sweep] thd_sweep.csv]
    } else {
        fail "[option template]: unknown plot source $source"
    }
    set assignments [lmap {key value} $vars {
        if {[regexp {['\s]} [join $value ""]]} {fail "plot $name: $key holds a quote or a space"}
        format {%s='%s';} $key [join $value " "]
    }]
    set png [file join [option work] $name.png]
    if {[catch {exec gnuplot -e "out='$png'; [join $assignments { }]" doc/plots/$script.gp} message]} {
        fail "gnuplot on doc/plots/$script.gp: $message"
    }
    if {![file isfile $png] || [file size $png] == 0} {fail "gnuplot wrote no $png"}
    lappend ::plots $png
    return "!\[[string map {_ " "} $name]\]($name.png)"
}

# ---- template -----------------------------------------------------------------------

proc expand {words} {
    set arguments [lrange $words 1 end]
    switch [lindex $words 0] {
        run {return [dict get [run [lindex $arguments 0]] label]}
        rows {return [rows_table [lindex $arguments 0] [lrange $arguments 1 end]]}
        printed {return [printed_table {*}[lrange $arguments 0 2] [lrange $arguments 3 end]]}
        grid {return [grid {*}$arguments]}
        stat {return [statistic {*}$arguments]}
        figure {
            lassign $arguments run_name name
            set figures [dict get [run $run_name] report figures]
            if {![dict exists $figures $name]} {fail "[option signoff]/$run_name/report.json has no figure $name"}
            return [num [dict get $figures $name]]
        }
        check {
            lassign $arguments run_name check
            set result [dict get [run $run_name] report checks $check]
            if {[dict get $result status] ne "pass"} {fail "[option signoff]/$run_name/report.json: $check did not pass"}
            return [join [lmap item [dict get $result items] {dict get $item text}] "; "]
        }
        plot {return [plot {*}[lrange $arguments 0 3] [lrange $arguments 4 end]]}
        image {
            set path [lindex $arguments 0]
            if {![file isfile $path] || [file size $path] == 0} {fail "$path: no such picture (make layout-png)"}
            return "!\[[join [lrange $arguments 1 end]]\]([file tail $path])"
        }
        pins {return [pins_table]}
        outline {pins_table; return $::outline}
        parameters {return [parameters_table]}
        cards {parameters_table; return $::model_cards}
        corners {return [corners_table]}
        conditions {return [conditions_table]}
    }
    fail "[option template]: unknown placeholder {{[join $words]}}"
}

# Lines that start with "% " define conditions, parameters, figure headings and row sources.
set conditions {}
set parameters [dict create]
set figures [dict create]
set sources {}
set body {}
foreach line [split [read_text [option template]] \n] {
    if {![string match "% *" $line]} {
        lappend body $line
        continue
    }
    set words [regexp -all -inline {\S+} $line]
    set rest [join [lrange $words 3 end]]
    switch [lindex $words 1] {
        condition {lappend conditions [lindex $words 2] [lindex $words 3] [join [lrange $words 4 end]]}
        parameter {dict set parameters [lindex $words 2] [list [lindex $words 3] [join [lrange $words 4 end]]]}
        figure {dict set figures [lindex $words 2] "[join [lrange $words 4 end]] ([lindex $words 3])"}
        source {lappend sources [lindex $words 2] $rest}
        default {fail "[option template]: unknown definition \"$line\""}
    }
}

if {![file isdirectory [file dirname [option out]]]} {fail "[file dirname [option out]]: no such folder"}
file delete -force [option work]
file mkdir [option work]
set corners {}
set runs [dict create]
set placed [dict create]
set plots {}
run tahr_fda

set output [list "<!-- Written by doc/datasheet.tcl from [option template]; edit those, not this file. -->" ""]
foreach line $body {
    set result ""
    while {[regexp -indices {\{\{([^{}]*)\}\}} $line whole inner]} {
        append result [string range $line 0 [lindex $whole 0]-1]
        append result [expand [regexp -all -inline {\S+} [string range $line {*}$inner]]]
        set line [string range $line [lindex $whole 1]+1 end]
    }
    lappend output "$result$line"
}

# every row of the amplifier's run in some table
if {[unplaced tahr_fda] ne {}} {fail "[option template]: rows in no table: [join [unplaced tahr_fda] {, }]"}

foreach png $plots {
    file copy -force $png [file dirname [option out]]
}
set channel [open [option out] w]
puts -nonewline $channel [string trimright [join $output \n] \n]\n
close $channel
puts "datasheet: wrote [option out] and [llength $plots] plots"
