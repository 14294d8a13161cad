#!/usr/bin/env tclsh
# Fit of the tahr_fda_va model parameters from block runs, at one process, temperature and supply

package require math::linearalgebra

set frequency_dc 1e6
set frequency_low 1e7
set frequency_high 1e8
set frequency_pole [expr {10 ** 8.2}]

# the DC sweeps, by count of points
set vid_max 0.5
set vid_points 100
set vid_cubic 0.1
set u_max 0.02
set u_points 10
set dvo_max 0.3

# the model's soft limit of the output excursion in the higher-order terms
set olim 0.6
set dvo_points 24
set cms_max 0.3
set cms_points 60
set vd_max 0.4
set vd_points 40

source [file join [file dirname [info script]] spice.tcl]
set out_dir [file join $root build model params]

# wrdata table with a header line: a dict of columns by name
proc table {path} {
    global run_dir
    set lines [split [string trim [read_text [file join $run_dir $path]]] \n]
    set names [lreplace [lindex $lines 0] 0 0 sweep]
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set count 0
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != [llength $names]} {
            fail "$path: line [expr {$count + 2}] has [llength $line] fields, the header [llength $names]"
        }
        foreach name $names value $line {
            if {![string is double -strict $value]} {
                fail "$path: '$value' is not a number"
            }
            dict lappend columns $name $value
        }
        incr count
    }
    if {$count < 3} {
        fail "$path: only $count rows"
    }
    return $columns
}

# AC tables carry each complex vector as a real and an imaginary column of one name.
proc ac_table {path} {
    global run_dir
    set lines [split [string trim [read_text [file join $run_dir $path]]] \n]
    set names [lindex $lines 0]
    set columns [dict create]
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != [llength $names]} {
            fail "$path: a line has [llength $line] fields, the header [llength $names]"
        }
        set frequency [lindex $line 0]
        foreach name [lsort -unique [lrange $names 1 end]] {
            set position [lsearch -exact $names $name]
            dict set columns $frequency $name [lrange $line $position [expr {$position + 1}]]
        }
    }
    return $columns
}

proc at_frequency {columns frequency name} {
    dict for {key row} $columns {
        if {abs($key / $frequency - 1.0) < 1e-6} {
            return [dict get $row $name]
        }
    }
    fail "no AC point at $frequency Hz"
}

# complex arithmetic on {re im}
proc c_add {a b} {list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]}
proc c_sub {a b} {list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]}
proc c_mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc c_div {a b} {c_mul $a [c_inv $b]}
proc c_abs {a} {expr {hypot([lindex $a 0], [lindex $a 1])}}
proc c_inv {a} {
    lassign $a re im
    set magnitude [expr {$re * $re + $im * $im}]
    list [expr {$re / $magnitude}] [expr {-$im / $magnitude}]
}

# linear least squares, coefficients of the basis columns
proc least_squares {rows targets} {
    set solution [math::linearalgebra::leastSquaresSVD $rows $targets]
    return $solution
}

proc slope_at_zero {xs ys} {
    set index 0
    set count [llength $xs]
    for {set k 1} {$k < $count} {incr k} {
        if {abs([lindex $xs $k]) < abs([lindex $xs $index])} {
            set index $k
        }
    }
    if {$index < 1 || $index >= $count - 1} {
        fail "sweep has no inner point at zero"
    }
    set x0 [lindex $xs [expr {$index - 1}]]
    set x1 [lindex $xs [expr {$index + 1}]]
    set y0 [lindex $ys [expr {$index - 1}]]
    set y1 [lindex $ys [expr {$index + 1}]]
    return [expr {($y1 - $y0) / ($x1 - $x0)}]
}

# Best limit I of y = I tanh(g x / I), for a known small-signal slope g, by a scan on I.
proc tanh_limit {xs ys slope guess} {
    set best ""
    for {set step 0} {$step <= 400} {incr step} {
        set limit [expr {$guess * (0.6 + 0.002 * $step)}]
        set error 0.0
        foreach x $xs y $ys {
            set error [expr {$error + ($y - $limit * tanh($slope * $x / $limit)) ** 2}]
        }
        if {$best eq "" || $error < $best_error} {
            set best $limit
            set best_error $error
        }
    }
    return $best
}

# Cc in series with Rz, beside Cgd, from the x1-to-out admittance at two frequencies. The real
# part, w^2 Cc^2 Rz / (1 + (w Cc Rz)^2), is the branch's alone, and its inverse is linear in 1/w^2.
proc miller_branch {y_low y_high frequency_low frequency_high} {
    set pi [expr {acos(-1.0)}]
    set omega_low [expr {2 * $pi * $frequency_low}]
    set omega_high [expr {2 * $pi * $frequency_high}]
    set slope [expr {(1.0 / [lindex $y_low 0] - 1.0 / [lindex $y_high 0])
            / (1.0 / $omega_low ** 2 - 1.0 / $omega_high ** 2)}]
    set offset [expr {1.0 / [lindex $y_low 0] - $slope / $omega_low ** 2}]
    set a [expr {1.0 / $slope}]
    set b [expr {$offset * $a}]
    if {!($a > 0 && $b > 0)} {
        fail "the Miller branch does not fit a series RC"
    }
    set rz [expr {$b / $a}]
    set cc [expr {$a / sqrt($b)}]
    set cgd [expr {[lindex $y_low 1] / $omega_low - $cc / (1 + $omega_low ** 2 * $b)}]
    return [list $cc $rz $cgd]
}

# Wiring capacitance of the extracted core, by net
proc wiring {} {
    global env
    set text [read_text $env(SIGNOFF_NETLIST)]
    if {![regexp {(?s)\.subckt tahr_fda_core .*?\.ends} $text core]} {
        fail "the netlist has no tahr_fda_core"
    }
    if {![string match "*extracted*" [lindex [split $text \n] 1]]} {
        fail "tahr_fda_core in the netlist is not the extraction"
    }
    set caps [dict create]
    foreach line [split $core \n] {
        if {![regexp -nocase {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b value]} {
            continue
        }
        set a [string map {senp outp senn outn} $a]
        set b [string map {senp outp senn outn} $b]
        if {$a eq $b} {
            continue
        }
        set pair [lsort [list $a $b]]
        if {![dict exists $caps $pair]} {
            dict set caps $pair 0.0
        }
        dict set caps $pair [expr {[dict get $caps $pair] + $value}]
    }
    return $caps
}

# wiring capacitance from one net of the extraction to every other
proc net_wiring {caps net} {
    set total 0.0
    dict for {pair value} $caps {
        if {[lsearch -exact $pair $net] >= 0} {
            set total [expr {$total + $value}]
        }
    }
    return $total
}


# One AC run a drive: each source in turn at 1 V, its currents written to a file of their own
proc ac_drives {drives} {
    set lines ""
    foreach {source file currents} $drives {
        append lines "alter @$source\[acmag\] = 1\nac dec 10 1e6 1e9\nwrdata $file.txt $currents\nalter @$source\[acmag\] = 0\n"
    }
    return $lines
}

# The ol bench's loop, opened at the amplifier inputs, around the core or the model
proc open_loop {suffix model} {
    global rsrc cload
    set s $suffix
    set amplifier [expr {$model eq "tahr_fda_core" ? "xcore" : "nmodel"}]
    return "ibias$s vdd ibias$s 20u
rsp$s sp gp$s $rsrc
rsn$s sn gn$s $rsrc
xfb$s gp$s gn$s fbp$s fbn$s outp$s outn$s 0 vdd 0 tahr_fda_fb
lbp$s fbp$s inp$s 1e3
lbn$s fbn$s inn$s 1e3
cbp$s acp inp$s 1
cbn$s acn inn$s 1
$amplifier$s inp$s inn$s outp$s outn$s outp$s outn$s vref ibias$s 0 vdd 0 $model
clp$s outp$s 0 $cload
cln$s outn$s 0 $cload"
}

# a model card of the parameters' present values
proc card {name} {
    global parameter_names
    set text ".model $name tahr_fda_va\n"
    foreach parameter $parameter_names {
        upvar #0 $parameter value
        append text "+ $parameter=[format %.4g $value]\n"
    }
    return $text
}

if {[catch {exec openvaf [file join $root model tahr_fda.va] -o tahr_fda.osdi 2>@1} message]} {
    fail "openvaf: $message"
}
set caps [wiring]
set pi [expr {acos(-1.0)}]

set parameter_names {gm1 itail h3 vos cin cgd1 cm1 g1 c1 vsg2 i1q gm2 fnd kq a1 a2 gds2 b1 b2 voq i2q co cgd2 cm2 cc rz
    rcd ccd k1 k2 cea vosea ga gb ilima ilimb fpa fpb idd idd_pd vib rib}
set tag [string map {. v} [format %.2f $vdd]]

# operating point of the extracted closed loop
set deck "* extracted closed loop, operating point
$header_line
$netlist_line
vdd vdd 0 $vdd
ibias vdd ibias 20u
vref vref 0 $vref
vsp sp 0 $vicm
vsn sn 0 $vicm
rsp sp gp $rsrc
rsn sn gn $rsrc
xdut gp gn outp outn vref ibias 0 0 vdd 0 tahr_fda
clp outp 0 $cload
cln outn 0 $cload
.nodeset v(outp)=$vref v(outn)=$vref v(xdut.inp)=0.7 v(xdut.inn)=0.7
+ v(xdut.xcore.x1p)=[expr {$vdd - 0.55}] v(xdut.xcore.x1n)=[expr {$vdd - 0.55}]
+ v(xdut.xcore.pa)=[expr {$vdd - 0.55}] v(xdut.xcore.pcm)=[expr {$vdd - 0.55}]
+ v(ibias)=0.35 v(xdut.xcore.nb)=0.35 v(xdut.xcore.ncas)=0.75
+ v(xdut.xcore.pb)=[expr {$vdd - 0.45}] v(xdut.xcore.pcas)=[expr {$vdd - 0.7}]
+ v(xdut.xcore.en)=$vdd v(xdut.xcore.off)=0 v(xdut.xcore.tail)=0.3 v(xdut.xcore.nc1)=0.9
.include [file join $root ip tahr_fda.spice]
.control
set num_threads=1
option numdgt=10
op
print v(outp) v(outn) v(xdut.inp) v(xdut.inn) v(xdut.xcore.x1p) v(xdut.xcore.x1n)
print v(xdut.xcore.cms) v(ibias) i(vdd)
.endc
.end
"
set op [printed [simulate op_$tag $deck] {v(outp) v(outn) v(xdut.inp) v(xdut.inn)
    v(xdut.xcore.x1p) v(xdut.xcore.x1n) v(xdut.xcore.cms) v(ibias) i(vdd)}]
set voq [expr {([dict get $op v(outp)] + [dict get $op v(outn)]) / 2}]
set vod_op [expr {[dict get $op v(outp)] - [dict get $op v(outn)]}]
set x1q [expr {([dict get $op v(xdut.xcore.x1p)] + [dict get $op v(xdut.xcore.x1n)]) / 2}]
set vinq [expr {([dict get $op v(xdut.inp)] + [dict get $op v(xdut.inn)]) / 2}]
set cmsq [dict get $op v(xdut.xcore.cms)]
set vib [dict get $op v(ibias)]
# core current alone, without the 20 uA that the bench draws into ibias from the same supply
set idd [expr {-[dict get $op i(vdd)] - 20e-6}]

# the extracted core alone with its outputs held at that point, for its port admittances
set deck "* extracted core with its outputs held
$header_line
$netlist_line
vdd vdd 0 $vdd
ibias vdd ibias 20u
vref vref 0 $vref
vic cm 0 $vinq
vdp inp cm dc 0 ac 0
edn inn cm inp cm -1
voq oq 0 $voq
vop outp 0 dc $voq ac 0
eon outn oq outp oq -1
xcore inp inn outp outn outp outn vref ibias 0 vdd 0 tahr_fda_core
.nodeset v(xcore.x1p)=$x1q v(xcore.x1n)=$x1q v(xcore.pa)=[expr {$vdd - 0.55}] v(xcore.pcm)=[expr {$vdd - 0.55}]
+ v(ibias)=0.35 v(xcore.nb)=0.35 v(xcore.ncas)=0.75 v(xcore.pb)=[expr {$vdd - 0.45}] v(xcore.pcas)=[expr {$vdd - 0.7}]
+ v(xcore.en)=$vdd v(xcore.off)=0 v(xcore.tail)=0.3 v(xcore.nc1)=0.9
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
op
print v(xcore.x1p)
alter @vdp\[acmag\] = 1
ac dec 10 1e6 1e9
wrdata ports_in.txt i(vdp) i(vop)
alter @vdp\[acmag\] = 0
alter @vop\[acmag\] = 1
ac dec 10 1e6 1e9
wrdata ports_out.txt i(vop)
.endc
.end
"
printed [simulate ports_$tag $deck] {v(xcore.x1p)}
foreach file {ports_in ports_out} {
    file rename -force [file join $run_dir $file.txt] [file join $run_dir ${file}_$tag.txt]
}

# Blocks with x1, the outputs and cms held at that point. The n side of each held pair mirrors
# the p side, so that every sweep and AC drive is differential.
set deck "* blocks with x1, the outputs and cms held
$header_line
$netlist_line
vdd vdd 0 $vdd
ibias vdd ibias dc 20u
vref vref 0 $vref
xbias ibias vref 0 nb ncas ncs ntail pb pcas pst en off vdd 0 fda_bias
xs1 inp inn x1p x1n pa nb ntail pb pcas tail nc1 en off vdd 0 fda_stage1
xs2 x1p x1n outp outn pcm nb ncs vdd 0 fda_stage2
xea cms vref pa pcm nb pcas en vdd 0 fda_cmfb
vic cm 0 $vinq
vdp inp cm dc 0 ac 0
edn inn cm inp cm -1
vx1q x1q 0 $x1q
vx1p x1p 0 dc $x1q ac 0
ex1n x1n x1q x1p x1q -1
voq oq 0 $voq
vop outp 0 dc $voq ac 0
eon outn oq outp oq -1
vcms cms 0 dc $cmsq ac 0

xcd senp senn cmd 0 fda_cmdet
vcdc cdc 0 dc $voq
vcdd senp cdc dc 0 ac 0
ecdn senn cdc senp cdc -1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

op
print i(vx1p) i(vop) v(cmd)

dc vdp [expr {-$vid_max / 2}] [expr {$vid_max / 2}] [expr {$vid_max / $vid_points}]
wrdata stage1_dc.txt i(vx1p)
dc vx1p [expr {$x1q - $u_max}] [expr {$x1q + $u_max}] [expr {$u_max / $u_points}] vop [expr {$voq - $dvo_max}] [expr {$voq + $dvo_max}] [expr {$dvo_max / $dvo_points}]
wrdata stage2_dc.txt v(x1p) v(outp) i(vop)
dc vcms [expr {$cmsq - $cms_max}] [expr {$cmsq + $cms_max}] [expr {$cms_max / $cms_points}]
wrdata paths_dc.txt i(vx1p) i(vop)
dc vcdd [expr {-$vd_max / 2}] [expr {$vd_max / 2}] [expr {$vd_max / $vd_points}]
wrdata detector_dm.txt v(cmd) i(vcdd)
dc vcdc [expr {$voq - 0.1}] [expr {$voq + 0.1}] 0.01
wrdata detector_cm.txt v(cmd)
dc ibias 19u 21u 0.1u
wrdata bias_pin.txt v(ibias)

[ac_drives {
vdp  ac_input     {i(vdp) i(vx1p)}
vx1p ac_x1        {i(vx1p) i(vop) i(vdp)}
vop  ac_out       {i(vop) i(vx1p)}
vcms ac_cms       {i(vx1p) i(vop) i(vcms)}
vcdd ac_detector  {i(vcdd)}
}]
.endc
.end
"
set blocks_log [simulate blocks_$tag $deck]
set held [printed $blocks_log {i(vx1p) i(vop) v(cmd)}]
foreach file {stage1_dc stage2_dc paths_dc detector_dm detector_cm bias_pin
        ac_input ac_x1 ac_out ac_cms ac_detector} {
    file rename -force [file join $run_dir $file.txt] [file join $run_dir ${file}_$tag.txt]
}

# stage 1: the pair as a tanh of the input with the tail current as its limit
set table [table stage1_dc_$tag.txt]
set vids {}
set pushes {}
foreach vdp [dict get $table sweep] push [dict get $table i(vx1p)] {
    lappend vids [expr {2 * $vdp}]
    lappend pushes [expr {[dict get $held i(vx1p)] - $push}]
}
set half_gm [slope_at_zero $vids $pushes]
set gm1 [expr {2 * $half_gm}]
set itail [expr {2 * [tanh_limit $vids $pushes $half_gm [expr {abs([lindex $pushes end])}]]}]

# The pair's own third-order term, from its odd part near zero, sets h3 in
# tanh(x + h3 x^3) with x = gm1 vid / itail; plain tanh has 1/3 too little of it.
set rows {}
set targets {}
set count [llength $vids]
for {set k 0} {$k < $count} {incr k} {
    set vid [lindex $vids $k]
    if {abs($vid) <= $vid_cubic + 1e-9} {
        set odd [expr {([lindex $pushes $k] - [lindex $pushes [expr {$count - 1 - $k}]]) / 2}]
        lappend rows [list $vid [expr {$vid ** 3}] [expr {$vid ** 5}]]
        lappend targets $odd
    }
}
set cubic [lindex [least_squares $rows $targets] 1]
set h3 [expr {1.0 / 3 + $cubic / (0.5 * $itail) * ($itail / $gm1) ** 3}]
if {$h3 < 0} {
    fail "stage 1 at $vdd V: the pair compresses faster than tanh (h3 = $h3), which the model cannot carry"
}
# stage 2: local gm and gds from the admittances, then their variation with the output from
# the DC sweep
set ac [ac_table ac_out_$tag.txt]
set gds2 [expr {-[lindex [at_frequency $ac $frequency_dc i(vop)] 0]
        - [lindex [at_frequency $ac $frequency_dc i(vx1p)] 0]}]
set ac [ac_table ac_x1_$tag.txt]
set gm2 [expr {-[lindex [at_frequency $ac $frequency_dc i(vop)] 0]}]
set g1 [expr {-[lindex [at_frequency $ac $frequency_dc i(vx1p)] 0]}]

set table [table stage2_dc_$tag.txt]
set rows {}
set targets {}
set i2q [dict get $held i(vop)]
foreach vx [dict get $table v(x1p)] vo [dict get $table v(outp)] push [dict get $table i(vop)] {
    set u [expr {$vx - $x1q}]
    set dvo [expr {$vo - $voq}]
    lappend rows [list [expr {$u * $dvo}] [expr {$u * $dvo * $dvo}] [expr {$dvo ** 2}] [expr {$dvo ** 3}] [expr {$u * $u}]]
    lappend targets [expr {$push - $i2q + $gm2 * $u + $gds2 * $dvo}]
}
set coefficients [least_squares $rows $targets]
lassign $coefficients c_udvo c_udvo2 c_dvo2 c_dvo3 kq
set worst 0.0
set span 0.0
foreach row $rows target $targets push [dict get $table i(vop)] {
    set fitted 0.0
    foreach basis $row coefficient $coefficients {
        set fitted [expr {$fitted + $basis * $coefficient}]
    }
    set worst [expr {max($worst, abs($fitted - $target))}]
    set span [expr {max($span, abs($push - $i2q))}]
}
set residual [expr {100.0 * $worst / $span}]
set a1 [expr {-$c_udvo / $gm2}]
set a2 [expr {-$c_udvo2 / $gm2}]
set b1 [expr {-$c_dvo2 / $gds2}]
set b2 [expr {-$c_dvo3 / $gds2}]

# The model reads the output terms through a soft limit of olim, so the output conductance
# must stay positive and gm's factor above zero out to it, else the model can latch.
if {!($b1 * $b1 < 3 * $b2)} {
    fail "stage 2 at $vdd V: the fitted output conductance changes sign (b1 = $b1, b2 = $b2)"
}
foreach edge [list -$olim $olim] {
    if {!(1 + $a1 * $edge + $a2 * $edge * $edge > 0)} {
        fail "stage 2 at $vdd V: the fitted gm turns negative at an output excursion of $edge V"
    }
}

# CMFB paths: path A into x1, path B into the outputs, each a tanh of the EA input
set table [table paths_dc_$tag.txt]
set dcms {}
set path_a {}
set path_b {}
foreach vc [dict get $table sweep] ia [dict get $table i(vx1p)] ib [dict get $table i(vop)] {
    lappend dcms [expr {$vc - $cmsq}]
    lappend path_a [expr {$ia - [dict get $held i(vx1p)]}]
    lappend path_b [expr {$ib - $i2q}]
}
set ga [slope_at_zero $dcms $path_a]
set gb [slope_at_zero $dcms $path_b]
set ilima [tanh_limit $dcms $path_a $ga [expr {abs([lindex $path_a 0])}]]
set ilimb [tanh_limit $dcms $path_b $gb [expr {abs([lindex $path_b 0])}]]

# CM detector: resistors, their second-order term and the CM gain
set table [table detector_dm_$tag.txt]
set rows {}
set targets {}
foreach vdd_half [dict get $table sweep] vc [dict get $table v(cmd)] {
    set vd [expr {2 * $vdd_half}]
    lappend rows [list 1.0 [expr {$vd * $vd}]]
    lappend targets [expr {$vc - $voq}]
}
lassign [least_squares $rows $targets] cd_offset k2
set table [table detector_dm_$tag.txt]
set rcd [expr {1.0 / [slope_at_zero [dict get $table sweep] [lmap i [dict get $table i(vcdd)] {expr {-$i}}]]}]
set table [table detector_cm_$tag.txt]
set k1 [slope_at_zero [lmap v [dict get $table sweep] {expr {$v - $voq}}] [dict get $table v(cmd)]]
set table [table bias_pin_$tag.txt]
set rib [slope_at_zero [lmap i [dict get $table sweep] {expr {$i - 20e-6}}] [dict get $table v(ibias)]]

# capacitances and the Miller branch from the held-node admittances
set omega_high [expr {2 * $pi * $frequency_high}]
# A driven source's current is minus the admittance that it sees, a held one's the current
# pushed into its node.
set ac [ac_table ac_out_$tag.txt]
set branch_low [at_frequency $ac $frequency_low i(vx1p)]
set branch_high [at_frequency $ac $frequency_high i(vx1p)]
lassign [miller_branch $branch_low $branch_high $frequency_low $frequency_high] cc rz cgd2
set y22_high [at_frequency $ac $frequency_high i(vop)]
set co [expr {(-[lindex $y22_high 1] - [lindex $branch_high 1]) / $omega_high}]

set ac [ac_table ac_x1_$tag.txt]
set y11_high [at_frequency $ac $frequency_high i(vx1p)]
set cgd1 [expr {[lindex [at_frequency $ac $frequency_high i(vdp)] 1] / $omega_high}]
set c1 [expr {(-[lindex $y11_high 1] - [lindex $branch_high 1]) / $omega_high - $cgd1}]

# forward transcapacitance of each stage, the part of the forward admittance's imaginary
# part that the reciprocal capacitances leave
set cm2 [expr {([lindex [at_frequency $ac $frequency_high i(vop)] 1] - [lindex $branch_high 1]) / $omega_high - $cgd2}]

set ac [ac_table ac_input_$tag.txt]
set cin [expr {-[lindex [at_frequency $ac $frequency_high i(vdp)] 1] / $omega_high - $cgd1}]
set cm1 [expr {[lindex [at_frequency $ac $frequency_high i(vx1p)] 1] / $omega_high - $cgd1}]

# path poles from the phase of each path's current, taken with the sign of its DC gain
set ac [ac_table ac_cms_$tag.txt]
foreach name {i(vx1p) i(vop)} gain [list $ga $gb] pole {fpa fpb} {
    lassign [at_frequency $ac $frequency_high $name] re im
    set sign [expr {$gain < 0 ? -1.0 : 1.0}]
    set phase [expr {atan2($sign * $im, $sign * $re)}]
    set $pole [expr {$frequency_high / tan(-$phase)}]
}
set cea [expr {-[lindex [at_frequency $ac $frequency_high i(vcms)] 1] / $omega_high}]

set ac [ac_table ac_detector_$tag.txt]
set ccd [expr {-[lindex [at_frequency $ac $frequency_high i(vcdd)] 1] / $omega_high}]

# The layout shares diffusion that the schematic blocks count twice and adds wiring, so
# the DM node capacitances c1, co and cin are set from the extracted core's port admittances,
# with the transconductances and branches of the blocks.
set omega_x1 [expr {2 * $pi * $frequency_low}]
set branch [list [expr {$omega_x1 ** 2 * $cc ** 2 * $rz / (1 + ($omega_x1 * $cc * $rz) ** 2)}] \
        [expr {$omega_x1 * $cc / (1 + ($omega_x1 * $cc * $rz) ** 2)}]]
set forward1 [list [expr {-$gm1}] [expr {$omega_x1 * ($cm1 + $cgd1)}]]
set forward2 [c_add [list [expr {-$gm2}] [expr {$omega_x1 * ($cm2 + $cgd2)}]] $branch]
set ports [ac_table ports_in_$tag.txt]
set x1_admittance [expr {[c_abs [c_mul $forward1 $forward2]] / [c_abs [at_frequency $ports $frequency_low i(vop)]]}]
set x1_real [expr {$g1 + [lindex $branch 0]}]
if {!($x1_admittance > $x1_real)} {
    fail "the extracted core's transadmittance at $frequency_low Hz is above the blocks' DC value"
}
set c1 [expr {(sqrt($x1_admittance ** 2 - $x1_real ** 2) - [lindex $branch 1]) / $omega_x1 - $cgd1 - $cgd2}]

set branch [list [expr {$omega_high ** 2 * $cc ** 2 * $rz / (1 + ($omega_high * $cc * $rz) ** 2)}] \
        [expr {$omega_high * $cc / (1 + ($omega_high * $cc * $rz) ** 2)}]]
set x1_node [c_add [list $g1 [expr {$omega_high * ($c1 + $cgd1 + $cgd2)}]] $branch]
set coupling [c_add [list 0.0 [expr {$omega_high * $cgd2}]] $branch]
set ratio [c_div $coupling $x1_node]
set known [c_add [list [expr {$gds2 + 1.0 / $rcd}] [expr {$omega_high * $ccd}]] \
        [c_add [c_mul $coupling [c_sub {1.0 0.0} $ratio]] \
            [c_mul [list $gm2 [expr {-$omega_high * $cm2}]] $ratio]]]
set ports [ac_table ports_out_$tag.txt]
set co [expr {(-[lindex [at_frequency $ports $frequency_high i(vop)] 1] - [lindex $known 1]) / $omega_high}]

set ports [ac_table ports_in_$tag.txt]
set ratio [c_div [list [expr {-$gm1}] [expr {$omega_high * ($cm1 + $cgd1)}]] $x1_node]
set gate_drain [c_mul [list 0.0 [expr {$omega_high * $cgd1}]] [c_sub {1.0 0.0} $ratio]]
set cin [expr {(-[lindex [at_frequency $ports $frequency_high i(vdp)] 1] - [lindex $gate_drain 1]) / $omega_high}]
set cea [expr {$cea + [net_wiring $caps cms]}]

set vos [expr {round(-$vod_op / 3.0 * 1e7) * 1e-7}]
set vsg2 [expr {$vdd - $x1q}]
set vosea [expr {$cmsq - $vref}]
set i1q [dict get $held i(vx1p)]
# The non-dominant pole: the open loop of the extracted core, loaded by the network and the
# sampler, lags the model's at high frequency by the poles of inner nodes that the model
# leaves out. One pole in the stage-2 drive takes up the phase difference near the closed
# loop's -3 dB point.
set fnd 1e15
set idd_pd 0
set trial [card tahr_fda_trial]
set deck "* open loop of the extracted core and of the model, loaded by the network
$header_line
$netlist_line
$trial
vdd vdd 0 $vdd
vref vref 0 $vref
vsp sp 0 $vicm
vsn sn 0 $vicm
vac acp 0 dc 0 ac 0.5
vacn acn 0 dc 0 ac 0.5 180
[open_loop {} tahr_fda_core]
[open_loop _model tahr_fda_trial]
.nodeset v(outp)=$voq v(outn)=$voq v(outp_model)=$voq v(outn_model)=$voq
+ v(xcore.x1p)=$x1q v(xcore.x1n)=$x1q v(ibias)=0.35 v(xcore.nb)=0.35 v(xcore.ncas)=0.75
+ v(xcore.pa)=[expr {$vdd - 0.55}] v(xcore.pcm)=[expr {$vdd - 0.55}]
+ v(xcore.pb)=[expr {$vdd - 0.45}] v(xcore.pcas)=[expr {$vdd - 0.7}]
+ v(xcore.en)=$vdd v(xcore.off)=0 v(xcore.tail)=0.3 v(xcore.nc1)=0.9
.control
pre_osdi tahr_fda.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
ac dec 10 1e8 1e9
let loop = (v(outp) - v(outn)) / (v(inp) - v(inn))
let loop_model = (v(outp_model) - v(outn_model)) / (v(inp_model) - v(inn_model))
wrdata open_loop.txt loop loop_model
.endc
.end
"
simulate open_loop_$tag $deck
file rename -force [file join $run_dir open_loop.txt] [file join $run_dir open_loop_$tag.txt]
set loops [ac_table open_loop_$tag.txt]
lassign [at_frequency $loops $frequency_pole loop] re im
lassign [at_frequency $loops $frequency_pole loop_model] re_model im_model
set lead [expr {atan2($im_model, $re_model) - atan2($im, $re)}]
if {$lead > 0} {
    set fnd [expr {$frequency_pole / tan($lead)}]
}

# Power-down: the transistors' vdd pin current less what the model's closed loop draws
# without a supply current of its own (the network, the junctions and the node shunts)
write_text card_here_$tag.inc [card tahr_fda_here]
lassign [powered_down pd_$tag card_here_$tag.inc] transistors model
set idd_pd [expr {$transistors - $model}]
if {!($idd_pd > 0)} {
    fail "power-down at $vdd V: the model's closed loop draws more than the transistors' ([format %.4g $idd_pd] A left)"
}

file mkdir $out_dir
# named by process, temperature and supply (tt_m20c_1v08 is tt at -20 C and 1.08 V)
set path [file join $out_dir ${process}_[string map {- m} [format %g $temp]]c_$tag.inc]
file delete -force $path
write_text $path "* generated by model/fit.tcl from the block runs (process $process, [format %g $temp] C); make model copies it to model/params\n[card tahr_fda_$tag]"
puts "fit_residual_pct = [format %.3f $residual]"
