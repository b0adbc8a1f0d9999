#!/usr/bin/env tclsh
# ==============================================================================
# oppoint.tcl  interface levels and headroom of the lane
# ==============================================================================
#
# The lane sits in its bench with every photocurrent at its PRBS mean and the
# clocks low, as at the start of the PRBS run.

source [file join [file dirname [info script]] lib lanedeck.tcl]

# An extracted block's devices are placed on its schematic by nets and size.
set netlists [list $netlist $parts --schematic {*}[lsort [glob [file join $root spice *.sp]]]]
set control [analyse oppoint probes {*}$netlists]

stimulus 8
spice::write [file join $dir oppoint.sp] [deck lane 8 0.5e-9 $control\n]
if {[catch {spice::run $dir [file join $dir oppoint.sp]} message]} {
    puts stderr $message
    exit 1
}
puts [analyse oppoint report {*}$netlists --log [file join $dir oppoint.log] \
    --table [file join $dir oppoint.md]]
puts [format "bench_cpu_s = %.1f" [spice::process_cpu]]
