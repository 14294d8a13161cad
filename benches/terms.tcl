#!/usr/bin/env tclsh
# Error budget terms, each simulated with mismatch on its own device group and every other device nominal

# figure groups: the bench deck that each runs and the figure that it reads
set groups {
    vocm  benches/balance.sp  vocm_err_mv
    vos   benches/balance.sp  vos_mv
    dmcm  benches/balance.sp  dmcm_db
    cmrr  benches/balance.sp  cmrr_db
}

# Devices are named by path under the amplifier instance xdut, and a pattern may hold * and ?.
# The term "rest" is every device that no other term of its group names, and "nominal" has no
# mismatch at all, so that its figure is the systematic part that every term shares.
# DM-to-CM and the CMRR have neither. The bias and the error amplifier drive only common nodes,
# so their mismatch leaves the amplifier symmetric, and a symmetric amplifier gives rounding noise
# in dB or minus infinity.
set terms {
    vocm  ea_pair   {xcore.xcmfb.xmecm xcore.xcmfb.xmerf}
    vocm  ea_tail   {xcore.xcmfb.xmetail}
    vocm  tail      {xcore.xstage1.xmtail
                     xcore.xstage1.xmrep_p xcore.xstage1.xmrep xcore.xstage1.xrrep}
    vocm  fixed     {xcore.xstage1.xmfixp xcore.xstage1.xmfixn
                     xcore.xbias.xmpb xcore.xbias.xmpb_cas xcore.xbias.xmpb_n xcore.xbias.xmpb_n_cas}
    vocm  mpa       {xcore.xcmfb.xmpa xcore.xcmfb.xmpac xcore.xstage1.xmpap xcore.xstage1.xmpan}
    vocm  bias_ref  {xcore.xbias.xmref xcore.xbias.xmref_cas}
    vocm  rest      rest
    vocm  all       {*}
    vocm  nominal   {}

    vos   pair      {xcore.xstage1.xm1p xcore.xstage1.xm1n xcore.xstage1.xm1cp xcore.xstage1.xm1cn}
    vos   loads     {xcore.xstage1.xmfixp xcore.xstage1.xmfixn xcore.xstage1.xmpap xcore.xstage1.xmpan
                     xcore.xstage1.xmcasp xcore.xstage1.xmcasn}
    vos   stage2    {xcore.xstage2.*}
    vos   network   {xfb.*}
    vos   rest      rest
    vos   all       {*}
    vos   nominal   {}

    dmcm  det_res   {xcore.xcmdet.xrp xcore.xcmdet.xrn}
    dmcm  det_cap   {xcore.xcmdet.xcp xcore.xcmdet.xcn}
    dmcm  stage2    {xcore.xstage2.*}
    dmcm  stage1    {xcore.xstage1.*}
    dmcm  network   {xfb.*}
    dmcm  all       {*}

    cmrr  resistors {xfb.xrgp xfb.xrgn xfb.xrfp xfb.xrfn xfb.xrsp xfb.xrsn}
    cmrr  switches  {xfb.xmsp xfb.xmsn}
    cmrr  stage1    {xcore.xstage1.*}
    cmrr  stage2    {xcore.xstage2.*}
    cmrr  all       {*}
}

# kit devices that take mm_ok, and those that have no mismatch
set mismatch_models {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos rppd rhigh rsil cap_cmim cap_rfcmim}
set plain_models {cparasitic ptap1 ntap1 Rparasitic}

proc fail {message} {
    puts stderr "terms: $message"
    exit 1
}

proc read_file {path} {
    if {[catch {open $path} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Lines with continuations joined and inline comments dropped, in file order.
proc spice_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set result {}
    foreach line $lines {
        regsub {\s;.*$} $line {} line
        lappend result $line
    }
    return $result
}

# subcircuit name -> list of {line-index line} for the element lines in its body
proc subcircuits {lines} {
    set found [dict create]
    set current ""
    set index 0
    foreach line $lines {
        set words [string tolower [string trim $line]]
        if {[string match .subckt* $words]} {
            set current [lindex $words 1]
            dict set found $current {}
        } elseif {[string match .ends* $words]} {
            set current ""
        } elseif {$current ne "" && [string match x* $words]} {
            dict lappend found $current [list $index $line]
        }
        incr index
    }
    return $found
}

# An included file without the subcircuits that the netlist copy defines, as signoff
# drops a deck's own copies of the listed cells.
proc without_cells {text} {
    global cells
    set kept {}
    set skipping 0
    foreach line [split [string trimright $text] \n] {
        set words [string tolower [string trim $line]]
        if {[string match .subckt* $words] && [dict exists $cells [lindex $words 1]]} {
            set skipping 1
        }
        if {!$skipping} {
            lappend kept $line
        }
        if {$skipping && [string match .ends* $words]} {
            set skipping 0
        }
    }
    return [join $kept \n]
}

# model of an instance line: the last word before the first name=value
proc instance_model {line} {
    set model ""
    foreach word [lrange [regexp -all -inline {\S+} [string tolower $line]] 1 end] {
        if {[string first = $word] >= 0} {
            break
        }
        set model $word
    }
    return $model
}

# environment
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set root [pwd]
set work $env(SIGNOFF_DIR)
set netlist_lines [spice_lines [read_file $env(SIGNOFF_NETLIST)]]
set cells [subcircuits $netlist_lines]

# Hierarchy files that the benches include are copied into each deck as they are when the
# sample starts. Their elements carry the line index -1, because only the netlist copy is
# rewritten, so a mismatch device there would escape the term switch.
set hierarchy [dict create]
set decks [dict create]
foreach {group deck figure} $groups {
    dict set group_decks $group $deck
    dict set group_figures $group $figure
    if {[dict exists $decks $deck]} {
        continue
    }
    set deck_dir [file dirname [file join $root $deck]]
    set body {}
    set top {}
    foreach line [split [read_file [file join $root $deck]] \n] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> included]} {
            set text [read_file [file normalize [file join $deck_dir $included]]]
            set line [without_cells $text]
            dict for {name elements} [subcircuits [spice_lines $text]] {
                if {[dict exists $cells $name]} {
                    continue
                }
                set marked {}
                foreach element $elements {
                    lappend marked [list -1 [lindex $element 1]]
                }
                dict set hierarchy $name $marked
            }
        } elseif {[regexp -nocase {^\s*x\S*} $line]} {
            lappend top [list -1 $line]
        }
        lappend body $line
    }
    dict set decks $deck [list [lrange $body 1 end] $top]
}

# device path under xdut -> line index in the netlist copy
proc walk {prefix elements} {
    global cells hierarchy mismatch_models plain_models devices instances
    foreach element $elements {
        lassign $element index line
        set name [string tolower [lindex [regexp -all -inline {\S+} $line] 0]]
        set model [instance_model $line]
        set path [expr {$prefix eq "" ? $name : "$prefix.$name"}]
        if {[dict exists $cells $model]} {
            dict lappend instances $model $path
            walk $path [dict get $cells $model]
        } elseif {[dict exists $hierarchy $model]} {
            walk $path [dict get $hierarchy $model]
        } elseif {[lsearch -exact $mismatch_models $model] >= 0} {
            if {$index < 0} {
                fail "$path ($model) sits outside the listed cells, so its mismatch cannot be switched"
            }
            dict set devices $path $index
        } elseif {[lsearch -exact $plain_models $model] < 0} {
            fail "$path has the unknown model $model"
        }
    }
}

# every bench places the amplifier as xdut
set devices [dict create]
set instances [dict create]
dict for {deck parts} $decks {
    set model ""
    foreach element [lindex $parts 1] {
        if {[string tolower [lindex [lindex $element 1] 0]] eq "xdut"} {
            set model [instance_model [lindex $element 1]]
        }
    }
    if {$model eq ""} {
        fail "$deck places no xdut"
    }
    lappend dut_models $model
}
set model [lindex $dut_models 0]
if {[llength [lsort -unique $dut_models]] != 1} {
    fail "the benches place different amplifiers ([join $dut_models {, }])"
} elseif {[dict exists $cells $model]} {
    dict lappend instances $model xdut
    walk "" [dict get $cells $model]
} elseif {[dict exists $hierarchy $model]} {
    walk "" [dict get $hierarchy $model]
} else {
    fail "xdut is an unknown $model"
}
set device_paths [dict keys $devices]
if {[llength $device_paths] == 0} {
    fail "no mismatch device found under xdut"
}

# A cell placed twice would share one netlist body, so one term could not hold one copy alone.
dict for {cell paths} $instances {
    if {[llength $paths] != 1} {
        fail "cell $cell is placed [llength $paths] times ([join $paths {, }])"
    }
}

# devices of each term
set enabled [dict create]
foreach {group term patterns} $terms {
    if {$patterns eq "rest"} {
        continue
    }
    set chosen {}
    foreach pattern $patterns {
        set matched [lsearch -all -inline -glob $device_paths [string tolower $pattern]]
        if {[llength $matched] == 0} {
            fail "term $group $term: $pattern names no device of the schematic netlist"
        }
        lappend chosen {*}$matched
    }
    dict set enabled $group $term [lsort -unique $chosen]
}
foreach {group term patterns} $terms {
    if {$patterns ne "rest"} {
        continue
    }
    set named {}
    dict for {other chosen} [dict get $enabled $group] {
        if {$other ne "all" && $other ne "nominal"} {
            lappend named {*}$chosen
        }
    }
    set rest {}
    foreach path $device_paths {
        if {[lsearch -exact $named $path] < 0} {
            lappend rest $path
        }
    }
    if {[llength $rest] == 0} {
        fail "term $group rest holds no device"
    }
    dict set enabled $group $term $rest
}

# One run for each bench and device set, shared by the terms that ask for the same.
proc run_term {deck paths} {
    global netlist_lines devices decks work env runs
    set key [list $deck [lsort $paths]]
    if {[dict exists $runs $key]} {
        return [dict get $runs $key]
    }
    set number [dict size $runs]
    set lines $netlist_lines
    dict for {path index} $devices {
        if {[lsearch -exact $paths $path] >= 0} {
            continue
        }
        set line [lindex $lines $index]
        if {![regsub -nocase {\mmm_ok\s*=\s*\S+} $line mm_ok=0 line]} {
            append line " mm_ok=0"
        }
        lset lines $index $line
    }
    set cells_file [file join $work terms_$number.cells.spice]
    set channel [open $cells_file w]
    puts $channel [join $lines \n]
    close $channel

    set deck_file [file join $work terms_$number.sp]
    set channel [open $deck_file w]
    puts $channel "* tahr-fda budget term, [llength $paths] devices with mismatch, from $deck"
    puts $channel ".include $env(SIGNOFF_HEADER)"
    puts $channel ".include $cells_file"
    puts $channel [join [lindex [dict get $decks $deck] 0] \n]
    close $channel

    set log [file join $work terms_$number.log]
    if {[catch {exec ngspice -b $deck_file >& $log}]} {
        fail "ngspice failed on $deck_file, see $log"
    }
    set text [read_file $log]

    # ngspice falls back from dynamic to true gmin stepping (or source stepping) on its own, so
    # a failed dynamic stepping is dropped when the next stepping in the log completed. The
    # warning can follow a model's debug text on the same line.
    set checked {}
    set fallback ""
    foreach line [split $text \n] {
        if {[regexp -nocase {Warning: Dynamic gmin stepping failed\s*$} $line]} {
            if {$fallback ne ""} {
                lappend checked $fallback
            }
            set fallback $line
            continue
        }
        if {$fallback ne "" && [regexp -nocase {stepping completed} $line]} {
            set fallback ""
        }
        lappend checked $line
    }
    lappend checked $fallback
    set checked [join $checked \n]
    if {[regexp -line -nocase {^.*(error|aborted|failed).*$} $checked problem]} {
        fail "[string trim $problem] in $log"
    }
    set values [dict create]
    foreach {match name value} [regexp -all -inline -line {^\s*(\w+)\s*=\s*(\S+)\s*$} $text] {
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
            fail "$name = $value in $log"
        }
        dict set values $name $value
    }
    dict set runs $key $values
    return $values
}

set runs [dict create]
foreach {group term patterns} $terms {
    set deck [dict get $group_decks $group]
    set figure [dict get $group_figures $group]
    set values [run_term $deck [dict get $enabled $group $term]]
    if {![dict exists $values $figure]} {
        fail "$deck printed no $figure for term $group $term"
    }
    set value [dict get $values $figure]
    if {$group eq "dmcm"} {
        puts [format "dmcm_%s_db = %.6g" $term $value]
        puts [format "dmcm_%s_pct = %.6g" $term [expr {100 * pow(10, $value / 20.0)}]]
    } elseif {$group eq "cmrr"} {
        puts [format "cmrr_%s_db = %.6g" $term $value]
        puts [format "cmrr_%s_pct = %.6g" $term [expr {100 * pow(10, -$value / 20.0)}]]
    } else {
        puts [format "%s_%s_mv = %.6g" $group $term $value]
    }
}
