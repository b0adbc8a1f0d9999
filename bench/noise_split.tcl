#!/usr/bin/env tclsh
# ==============================================================================
# noise_split.tcl  front-end noise by device group, CTLE currents
# ==============================================================================

source [file join [file dirname [info script]] lib spice.tcl]

set root $spice::root
set python [expr {[info exists env(PYTHON)] ? $env(PYTHON) : "python3"}]
set bitrate 2.5e9

set options [dict create -corner tt -dir {} -tia {}]
foreach {key value} $argv {
    if {![dict exists $options $key] || $value eq ""} {
        puts stderr "usage: tclsh bench/noise_split.tcl ?-corner C? ?-dir FOLDER? ?-tia FILE?"
        exit 2
    }
    dict set options $key $value
}
if {[info exists env(SIGNOFF_NETLIST)]} {
    puts stderr "noise_split.tcl: a design run, not a signoff bench"
    exit 2
}
set corner [dict get $options -corner]
set dir [dict get $options -dir]
if {$dir eq ""} { set dir [file join $root build noise_split $corner] }
file mkdir $dir
set dir [file normalize $dir]

# ------------------------------------------------------------------------------
# device groups
# ------------------------------------------------------------------------------

# CTLE devices by their names in spice/ctle.sp, the rest by instance in the
# noise deck. Every device with a noise term must fall in exactly one group,
# and every name must own a term. Capacitors other than MIMs have none.
set ctle xafe.xctle
set ctle_groups {
    tails       {xmtailp xmtailn xrtailp xrtailn}
    trim        {xmcmp xmcmn}
    bleed       {xmbleedp xmbleedn xmbleeddiode xmbleedsink}
    mirror      {xmbias}
    degeneration {xrdeg}
    bank        {xc1p xc1n xs1 xrbias1a xrbias1b
                 xc2p xc2n xs2 xrbias2a xrbias2b
                 xc3p xc3n xs3 xrbias3a xrbias3b
                 xc4p xc4n xs4 xrbias4a xrbias4b
                 xc5p xc5n xs5 xrbias5a xrbias5b
                 xc6p xc6n xs6 xrbias6a xrbias6b
                 xc7p xc7n xs7 xrbias7a xrbias7b}
    decoder     {xsinv0n xsinv0p xsinv1n xsinv1p xsinv2n xsinv2p
                 xst1n0 xst1n1 xst1n2 xst1p0 xst1p1 xst1p2
                 xst2n1 xst2n2 xst2p1 xst2p2
                 xsb01n0 xsb01n1 xsb01p0 xsb01p1 xst3n0 xst3n2 xst3p0 xst3p2
                 xst4n xst4p
                 xsn01n0 xsn01n1 xsn01p0 xsn01p1 xst5n0 xst5n2 xst5p0 xst5p2
                 xst6n1 xst6n2 xst6p1 xst6p2
                 xst7n0 xst7n1 xst7n2 xst7p0 xst7p1 xst7p2}
    pair        {xmpairp xmpairn}
    cascodes    {xmcasp xmcasn}
    loads       {xrloadp xrloadn}
    cmloop      {xrsensep xrsensen xrreftop xrrefbot
                 xmotatail xmotaref xmotasense xmotamir xmotaout
                 xmcmsource xmcmdiode xccomp}
}
set lane_groups {
    tia         {xafe.xtia}
    pads        {xafe.xpad xafe.xpaddummy}
    la          {xafe.xla}
    bias        {xbias}
    wires       {xwires}
    aggressors  {xaggressor_a xaggressor_b}
    slicers     {xslicer0 xslicer1 xslicer2 xslicer3 rclock}
}

set text ""
foreach {group names} $ctle_groups {
    set paths {}
    foreach name $names { lappend paths $ctle.$name }
    append text "ctle_$group [join $paths]\n"
}
foreach {group names} $lane_groups {
    append text "$group [join $names]\n"
}
spice::write [file join $dir groups.txt] $text

# ------------------------------------------------------------------------------
# noise bench and split
# ------------------------------------------------------------------------------

set command [list [info nameofexecutable] [file join $root bench noise.tcl] -corner $corner -dir $dir]
if {[dict get $options -tia] ne {}} { lappend command -tia [file normalize [dict get $options -tia]] }
if {[catch {exec {*}$command 2>@1} text]} {
    puts stderr $text
    exit 1
}
puts $text
set bench {}
foreach line [split $text \n] {
    if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set bench $name $value }
}

if {[catch {exec $python -m rufrx.noisesplit [file join $dir noise_terms.raw] [file join $dir groups.txt] \
        --transimpedance-kohm [dict get $bench transimpedance_kohm] 2>@1} text]} {
    puts stderr $text
    exit 1
}
puts $text
set split {}
foreach line [split $text \n] {
    if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set split $name $value }
}

# ngspice integrates the terms by its own rule, the bench by trapezoids
set error [expr {100.0 * ([dict get $split noise_split_na] / [dict get $bench input_noise_na] - 1)}]
puts [format "split_error_pct = %.3f" $error]
if {abs($error) > 0.5} {
    puts stderr "noise_split.tcl: the groups add to [dict get $split noise_split_na] nArms against [dict get $bench input_noise_na]"
    exit 1
}

# ------------------------------------------------------------------------------
# CTLE currents
# ------------------------------------------------------------------------------

# The noise deck's circuit is kept and its control block replaced by an
# operating point. Branches are counted where they leave to vss, and the same
# current counted where it enters from vdd must agree. The mirror diode's
# 50 uA comes from the bias block, not from the CTLE's vdd.
set branches {
    tails   {xmtailp xmtailn xrtailp xrtailn}
    trim    {xmcmp xmcmn}
    bleed   {xmbleedsink}
    cmloop  {xmotatail xmcmdiode xrrefbot}
}
set supplied {xrloadp xrloadn xmbleedp xmbleedn xmbleeddiode xmotamir xmotaout xmcmsource xrreftop
              xrsensep xrsensen}

proc current {instance} {
    if {[string match xr* $instance]} {
        return "abs(@n.xafe.xctle.$instance.nr1\[ibody\]) * @n.xafe.xctle.$instance.nr1\[m\]"
    }
    set kind [expr {[string match xmbleed? $instance] || $instance in {xmbleeddiode xmotamir xmotaout xmcmsource}
                    ? "pmos" : "nmos"}]
    return "abs(@n.xafe.xctle.$instance.nsg13_lv_$kind\[ids\])"
}

set control ".control\nop\n"
foreach {name names} [concat $branches [list vdd $supplied bleedsources {xmbleedp xmbleedn} loads {xrloadp xrloadn}]] {
    set terms {}
    foreach instance $names { lappend terms [current $instance] }
    append control "let current_$name = ([join $terms { + }]) * 1e3\n"
    append control "echo \"current_${name}_ma = \$&current_$name\"\n"
}
append control ".endc\n"

set deck [read [set in [open [file join $dir noise.sp]]]][close $in]
if {![regexp -indices {\.control\n.*\.endc\n} $deck span]} {
    puts stderr "noise_split.tcl: no control block in [file join $dir noise.sp]"
    exit 1
}
spice::write [file join $dir branches.sp] [string replace $deck {*}$span $control]
if {[catch {spice::run $dir [file join $dir branches.sp]} text]} {
    puts stderr $text
    exit 1
}
set currents {}
foreach line [split $text \n] {
    if {[regexp {^(current_\w+_ma) = (\S+)$} $line -> name value]} { dict set currents $name $value }
}

set vdd [spice::corner $corner vdd]
set sum 0.0
foreach {branch names} $branches {
    set value [dict get $currents current_${branch}_ma]
    set sum [expr {$sum + $value}]
    puts [format "current_%s_ma = %.3f" $branch $value]
    puts [format "energy_%s_pj = %.3f" $branch [expr {$value * 1e-3 * $vdd / $bitrate * 1e12}]]
}
set supply [dict get $currents current_vdd_ma]
puts [format "current_ctle_ma = %.3f" $sum]
puts [format "energy_ctle_pj = %.3f" [expr {$sum * 1e-3 * $vdd / $bitrate * 1e12}]]
puts [format "current_vdd_ma = %.3f" $supply]

# The pair's current enters through the bleed sources and the loads.
foreach name {bleedsources loads} {
    puts [format "current_%s_ma = %.3f" $name [dict get $currents current_${name}_ma]]
}
if {abs($sum / $supply - 1) > 0.01} {
    puts stderr "noise_split.tcl: branches to vss carry $sum mA, vdd gives $supply mA"
    exit 1
}
