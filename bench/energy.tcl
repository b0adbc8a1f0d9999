#!/usr/bin/env tclsh
# ==============================================================================
# energy.tcl  lane energy per bit split by block
# ==============================================================================

# own options, the rest go to the lane deck
set energy [dict create -bits 40 -phase {} -tia build/layout/tia_lane.spice]
set rest {}
foreach {key value} $argv {
    if {[dict exists $energy $key]} {
        dict set energy $key $value
    } else {
        lappend rest $key $value
    }
}
set argv $rest
foreach key {-phase} {
    if {[dict get $energy $key] eq ""} {
        puts stderr "usage: tclsh bench/energy.tcl -phase NS -boost N -trim N ?-bits N? ?-tia FILE? ?-corner C? ?-dir FOLDER?"
        exit 2
    }
}

source [file join [file dirname [info script]] lib lanedeck.tcl]

if {[info exists env(SIGNOFF_NETLIST)]} {
    puts stderr "energy.tcl: a design run outside signoff"
    exit 2
}
foreach option {-boost -trim} {
    if {[dict get $options $option] eq ""} {
        puts stderr "energy.tcl: $option must be given, as the lane bench's training chose it"
        exit 2
    }
}

# ------------------------------------------------------------------------------
# cells with the extracted TIA
# ------------------------------------------------------------------------------

# The lane bench simulates the drawn TIA's extraction, so the schematic TIA
# that lanedeck.tcl puts in the cells is replaced by it.
set tia [file join $root [dict get $energy -tia]]
if {![file exists $tia]} {
    puts stderr "energy.tcl: no extracted TIA at $tia (make extracted)"
    exit 1
}
set text "* cells of the lane, extracted TIA from [dict get $energy -tia]\n"
append text [read [set in [open $tia]]][close $in]
foreach leaf $leaves {
    if {$leaf eq "tia"} continue
    append text [read [set in [open [file join $root spice $leaf.sp]]]][close $in]
}
spice::write $netlist $text

# ------------------------------------------------------------------------------
# parents with a supply source a leaf
# ------------------------------------------------------------------------------

set split [file join $dir parts_split.spice]
set sources [file join $dir sources.txt]
if {[catch {exec sh -c "cd '$root' && python3 -m rufrx.energy split '$parts' '$split.inc' '$sources'"} message]} {
    puts stderr $message
    exit 1
}
spice::write $split [read [set in [open $parts]]][close $in][read [set in [open $split.inc]]][close $in]

set probes {i(vdd)}
for {set k 0} {$k < 4} {incr k} { lappend probes v(clk$k) i(vclock$k) }
foreach line [split [read [set in [open $sources]]][close $in] \n] {
    if {[regexp {^(i\(\S+\))\s} $line -> vector]} { lappend probes $vector }
}

# ------------------------------------------------------------------------------
# lane deck at the trained codes
# ------------------------------------------------------------------------------

set bits [dict get $energy -bits]
set phase [expr {[dict get $energy -phase] * 1e-9}]
set control "set wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
append control [format "tran 1e-12 %.4e 0 5e-12\n" [expr {$bits * $ui}]]
append control "wrdata energy.txt [join $probes { }]\n"

stimulus $bits
set text [deck lane $bits $phase $control]
set count 0
foreach {from to} [list ".include $parts\n" ".include $split\n" " clk_div vdd 0 lane\n" " clk_div vdd 0 lane_split\n"] {
    set at [string first $from $text]
    if {$at < 0 || [string first $from $text [expr {$at + 1}]] >= 0} {
        puts stderr "energy.tcl: the lane deck does not hold '[string trim $from]' exactly once"
        exit 1
    }
    set text [string replace $text $at [expr {$at + [string length $from] - 1}] $to]
}
spice::write [file join $dir energy.sp] $text
if {[catch {spice::run $dir [file join $dir energy.sp] {} cpu.txt} message]} {
    puts stderr $message
    exit 1
}
lassign [read [set in [open [file join $dir cpu.txt]]]][close $in] user system

puts [analyse energy figures [file join $dir energy.txt] $sources --bits $bits --vdd $vdd]
puts "bits = $bits"
puts "boost_code = $boost_code"
puts "trim_code = $trim_code"
puts "cpu_s = [format %.1f [expr {$user + $system}]]"
