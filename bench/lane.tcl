#!/usr/bin/env tclsh
# ==============================================================================
# lane.tcl  whole-lane PRBS bench at one corner
# ==============================================================================

source [file join [file dirname [info script]] lib lanedeck.tcl]

# ------------------------------------------------------------------------------
# front end: eye centre and clock phase
# ------------------------------------------------------------------------------

stimulus $frontend_bits
spice::write [file join $dir frontend.sp] [deck frontend $frontend_bits 0.5e-9]
if {[catch {spice::run $dir [file join $dir frontend.sp]} message]} {
    puts stderr $message
    exit 1
}
set text [analyse lanebench frontend [file join $dir frontend.txt] --bits $frontend_bits --vdd $vdd]
puts $text
set phase [expr {[dict get [figures $text] clock_phase_ns] * 1e-9}]
if {[dict get $options -stop] eq "frontend"} { exit 0 }

# ------------------------------------------------------------------------------
# whole lane
# ------------------------------------------------------------------------------

stimulus $lane_bits
spice::write [file join $dir lane.sp] [deck lane $lane_bits $phase]
if {[catch {spice::run $dir [file join $dir lane.sp] {} cpu.txt} message]} {
    puts stderr $message
    exit 1
}
lassign [read [set in [open [file join $dir cpu.txt]]]][close $in] user system
set cpu [expr {$user + $system}]
puts [analyse lanebench lane [file join $dir lane.txt] --bits $lane_bits --vdd $vdd \
    --release $release --cpu $cpu]
puts "boost_code = $boost_code"
puts "trim_code = $trim_code"
