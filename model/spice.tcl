# Shared by the model's fit and benches: run settings, ngspice runs and their output

set tool [file rootname [file tail $argv0]]

proc fail {message} {
    global tool
    puts stderr "$tool: $message"
    exit 1
}

proc read_text {path} {
    if {[catch {open $path} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# signoff's settings for this run, and the project root before moving into the run folder
foreach name {SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_PROCESS SIGNOFF_TEMP SIGNOFF_VDD SIGNOFF_HEADER
        SIGNOFF_NETLIST SIGNOFF_VREF SIGNOFF_VICM SIGNOFF_RSRC SIGNOFF_CLOAD} {
    if {![info exists env($name)]} {
        fail "$name is not set; run this through signoff"
    }
}
set run_dir $env(SIGNOFF_DIR)
set corner $env(SIGNOFF_CORNER)
set process $env(SIGNOFF_PROCESS)
set temp $env(SIGNOFF_TEMP)
set vdd $env(SIGNOFF_VDD)
set vref $env(SIGNOFF_VREF)
set vicm $env(SIGNOFF_VICM)
set rsrc $env(SIGNOFF_RSRC)
set cload $env(SIGNOFF_CLOAD)
set header_line ".include $env(SIGNOFF_HEADER)"
set netlist_line ".include $env(SIGNOFF_NETLIST)"
set root [pwd]
cd $run_dir

# Runs one deck in the present folder; any ngspice error voids the run.
proc simulate {name deck} {
    write_text $name.sp $deck
    set log [file join [pwd] $name.log]
    if {[catch {exec ngspice -b $name.sp > $log 2>@1} message]} {
        fail "$name: ngspice failed ($message), see $log"
    }
    set text [read_text $log]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)|timestep too small|singular matrix|simulation interrupted} $line]} {
            fail "$name: $line (in $log)"
        }
    }
    return $text
}

# ngspice "name = value" lines from a log
proc printed {text names} {
    set values {}
    foreach name $names {
        set pattern "(?n)^\\s*[string map {( \\( ) \\) . \\. [ \\[ ] \\]} $name]\\s*=\\s*(\\S+)"
        if {![regexp $pattern $text -> value] || ![string is double -strict $value]} {
            fail "no value for $name"
        }
        dict set values $name $value
    }
    return $values
}

# Fitted cards in model/params: a dict of process, temperature and supply to the card's
# parameters, in the order of the card
proc fitted_cards {} {
    global root
    set fitted [dict create]
    foreach path [lsort [glob -nocomplain [file join $root model params *.inc]]] {
        set lines [split [read_text $path] \n]
        if {![regexp {\(process (\w+), (-?[0-9.]+) C\)} [lindex $lines 0] -> process temp]} {
            fail "$path: its first line names no process and temperature"
        }
        set supply ""
        foreach line [lrange $lines 1 end] {
            if {[regexp {^\.model tahr_fda_(\d)v(\d\d) tahr_fda_va$} $line -> volts hundredths]} {
                set supply $volts.$hundredths
            } elseif {[regexp {^\+ (\w+)=(\S+)$} $line -> name value] && $supply ne ""} {
                dict set fitted $process $temp $supply $name $value
            } elseif {[string trim $line] ne ""} {
                fail "$path: unexpected line '$line'"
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
        fail "$name is interpolated in its logarithm but was fitted at $value"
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

# Parameters of one process and supply at a temperature. Between two fitted temperatures each
# parameter is linear, outside them the nearest pair is extended. A process fitted at one
# temperature takes the mean slope of the processes fitted at two or more.
proc at_temperature {fitted process temp supply} {
    set temps [lsort -real [dict keys [dict get $fitted $process]]]
    set params [dict create]
    if {[llength $temps] >= 2} {
        set index 0
        while {$index < [llength $temps] - 2 && $temp > [lindex $temps [expr {$index + 1}]]} {
            incr index
        }
        set low [lindex $temps $index]
        set high [lindex $temps [expr {$index + 1}]]
        set fraction [expr {($temp - $low) / double($high - $low)}]
        dict for {name value} [dict get $fitted $process $low $supply] {
            dict set params $name [blend $name $value [dict get $fitted $process $high $supply $name] $fraction]
        }
        return $params
    }

    set others {}
    foreach other [dict keys $fitted] {
        if {$other ne $process && [dict size [dict get $fitted $other]] >= 2} {
            lappend others $other
        }
    }
    if {$others eq ""} {
        fail "process $process is fitted at one temperature and no other process at two"
    }
    set fitted_temp [lindex $temps 0]
    dict for {name value} [dict get $fitted $process $fitted_temp $supply] {
        set slope 0.0
        foreach other $others {
            set other_temps [lsort -real [dict keys [dict get $fitted $other]]]
            set low [lindex $other_temps 0]
            set high [lindex $other_temps end]
            set rise [expr {[scaled $name [dict get $fitted $other $high $supply $name]]
                    - [scaled $name [dict get $fitted $other $low $supply $name]]}]
            set slope [expr {$slope + $rise / double($high - $low) / [llength $others]}]
        }
        dict set params $name [unscaled $name [expr {[scaled $name $value] + $slope * ($temp - $fitted_temp)}]]
    }
    return $params
}

# The model card of this run's process, temperature and supply, interpolated between the two
# supply ends. The model is compiled into the run folder too. Returns the card's file.
proc model_setup {} {
    global root run_dir process temp vdd
    set fitted [fitted_cards]
    if {![dict exists $fitted $process]} {
        fail "no fitted parameters for process $process in model/params; run make model"
    }
    set supplies [lsort -real [dict keys [dict get $fitted $process [lindex [dict keys [dict get $fitted $process]] 0]]]]
    if {[llength $supplies] != 2} {
        fail "model/params has cards for [llength $supplies] supplies of process $process, not 2"
    }
    lassign $supplies low high
    set fraction [expr {($vdd - $low) / ($high - $low)}]
    set at_low [at_temperature $fitted $process $temp $low]
    set at_high [at_temperature $fitted $process $temp $high]
    set card ".model tahr_fda_here tahr_fda_va\n"
    dict for {name value} $at_low {
        append card "+ $name=[format %.6g [blend $name $value [dict get $at_high $name] $fraction]]\n"
    }
    set path [file join $run_dir model_card.inc]
    write_text $path "* tahr_fda_va at process $process, $temp C and $vdd V, interpolated from model/params\n$card"

    if {[catch {exec openvaf [file join $root model tahr_fda.va] -o [file join $run_dir tahr_fda.osdi] 2>@1} message]} {
        fail "openvaf: $message"
    }
    return $path
}

# title, models, cells, the corner's parameters and the amplifier with its network
proc deck_head {title params} {
    global header_line netlist_line root
    return "* $title
$header_line
$netlist_line
.include $params
.include [file join $root ip tahr_fda.spice]
"
}

# The cl bench's amplifier, source resistors and loads, on the transistors or on the model, each
# copy on supplies of its own so that its vdd pin current can be read. The suffix names a second
# copy in one deck; both share the sources sp and sn. gain4 and pd are the pins' levels, 0 or 1.
proc closed_loop {suffix on_model {gain4 0} {pd 0}} {
    global vdd rsrc cload
    set s $suffix
    if {$on_model} {
        set amplifier "xfb$s gp$s gn$s inp$s inn$s outp$s outn$s gain4$s vdd$s 0 tahr_fda_fb
nmodel$s inp$s inn$s outp$s outn$s outp$s outn$s vref ibias$s pd$s vdd$s 0 tahr_fda_here"
    } else {
        set amplifier "xdut$s gp$s gn$s outp$s outn$s vref ibias$s gain4$s pd$s vdd$s 0 tahr_fda"
    }
    return "vdd$s vdd$s 0 $vdd
vbench$s bench$s 0 $vdd
ibias$s bench$s ibias$s 20u
vgain4$s gain4$s 0 [expr {$gain4 * $vdd}]
vpd$s pd$s 0 [expr {$pd * $vdd}]
rsp$s sp gp$s $rsrc
rsn$s sn gn$s $rsrc
$amplifier
clp$s outp$s 0 $cload
cln$s outn$s 0 $cload"
}
