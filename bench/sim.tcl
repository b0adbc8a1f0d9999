#!/usr/bin/env tclsh
# ==============================================================================
# sim.tcl  run one design deck at one corner
# ==============================================================================
#
# tclsh bench/sim.tcl DECK ?CORNER? ?FOLDER?
#
# The deck starts with '.include header.spice' and includes blocks by file
# name, which the run folder's sourcepath finds in spice/ and bench/.

source [file join [file dirname [info script]] lib spice.tcl]

lassign $argv deck corner dir
if {$deck eq ""} {
    puts stderr "usage: tclsh bench/sim.tcl DECK ?CORNER? ?FOLDER?"
    exit 2
}
if {$corner eq ""} { set corner tt }
if {$dir eq ""} {
    set dir [file join $spice::root build sim [file rootname [file tail $deck]] $corner]
}
file mkdir $dir

spice::write [file join $dir header.spice] [spice::header $corner]
spice::spiceinit $dir
file copy -force $deck [file join $dir [file tail $deck]]

if {[catch {spice::run $dir [file join $dir [file tail $deck]]} text]} {
    puts stderr $text
    exit 1
}
puts -nonewline $text
