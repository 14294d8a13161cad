# Shared by the model's fit and benches: run settings, ngspice runs and their output

source [file join [file dirname [info script]] card.tcl]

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

# The model card of this run's process, temperature and supply, and the model compiled into the
# run folder. Returns the card's file.
proc model_setup {} {
    global root run_dir process temp vdd
    if {[catch {model_card [file join $root model params] $process $temp $vdd} card]} {
        fail $card
    }
    set path [file join $run_dir model_card.inc]
    write_text $path $card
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

# Both closed loops powered down, each vdd pin on a supply of its own and the bench currents on
# others. Returns the two vdd pin currents, transistors first.
proc powered_down {name card_file} {
    global vref vicm
    set deck "[deck_head {closed loops of the extracted core and of the model, powered down} $card_file]
vref vref 0 $vref
vsp sp 0 $vicm
vsn sn 0 $vicm

[closed_loop {} 0 0 1]

[closed_loop _model 1 0 1]

.control
pre_osdi tahr_fda.osdi
set num_threads=1
option numdgt=10
op
print i(vdd) i(vdd_model)
.endc
.end
"
    set currents [printed [simulate $name $deck] {i(vdd) i(vdd_model)}]
    return [list [expr {-[dict get $currents i(vdd)]}] [expr {-[dict get $currents i(vdd_model)]}]]
}
