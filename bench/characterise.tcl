#!/usr/bin/env tclsh
# ==============================================================================
# characterise.tcl  model parameters of the lane at one corner
# ==============================================================================

source [file join [file dirname [info script]] lib lanedeck.tcl]
source [file join [file dirname [info script]] lib characterise.tcl]

if {[catch {characterise $dir} message]} {
    puts stderr $message
    exit 1
}
puts $characterise::summary
