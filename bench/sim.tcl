#!/usr/bin/env tclsh
# ==============================================================================
# sim.tcl  run one design deck at one corner
# ==============================================================================
#
# tclsh bench/sim.tcl DECK ?CORNER? ?FOLDER?
#
# The corner's model header is included after the deck's title line unless
# the deck includes header.spice itself. Includes are found from the project
# root, spice/ and bench/ through the run folder's sourcepath.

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
set in [open $deck]
set text [read $in]
close $in
if {![regexp -line {^\.include\s+header\.spice} $text]} {
    regsub {\n} $text "\n.include header.spice\n" text
}
spice::write [file join $dir [file tail $deck]] $text

if {[catch {spice::run $dir [file join $dir [file tail $deck]]} text]} {
    puts stderr $text
    exit 1
}
puts -nonewline $text
