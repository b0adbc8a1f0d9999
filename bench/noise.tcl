#!/usr/bin/env tclsh
# ==============================================================================
# noise.tcl  noise bench run with its CPU time
# ==============================================================================

source [file join [file dirname [info script]] lib spice.tcl]

set root $spice::root
set leaves {rxpad tia ctle la_stage trimdac slicer bias}
set figures {transimpedance_kohm output_noise_uv input_noise_na tia_noise_na}

set options [dict create -corner tt -dir {} -tia {}]
foreach {key value} $argv {
    if {![dict exists $options $key] || $value eq ""} {
        puts stderr "usage: tclsh bench/noise.tcl ?-corner C? ?-dir FOLDER? ?-tia FILE?"
        exit 2
    }
    dict set options $key $value
}

# ------------------------------------------------------------------------------
# header, cells and run folder
# ------------------------------------------------------------------------------

# Cells come from signoff's netlist when it runs the bench, else from spice/,
# with the TIA from an extraction where -tia names one.
if {[info exists env(SIGNOFF_NETLIST)]} {
    if {[dict get $options -tia] ne {}} {
        puts stderr "noise.tcl: -tia is for design runs, not for signoff"
        exit 2
    }
    set dir $env(SIGNOFF_DIR)
    set header $env(SIGNOFF_HEADER)
    set netlist $env(SIGNOFF_NETLIST)
} else {
    set corner [dict get $options -corner]
    set dir [dict get $options -dir]
    if {$dir eq ""} { set dir [file join $root build noise $corner] }
    file mkdir $dir
    set header [file join $dir header.spice]
    spice::write $header [spice::header $corner]
    set netlist [file join $dir cells.spice]
    set tia [dict get $options -tia]
    if {$tia ne {} && ![file exists $tia]} {
        puts stderr "noise.tcl: no extracted TIA at $tia (make extracted)"
        exit 2
    }
    set text "* cells of the noise bench\n"
    foreach leaf $leaves {
        set path [file join $root spice $leaf.sp]
        if {$leaf eq "tia" && $tia ne {}} { set path $tia }
        append text [read [set in [open $path]]][close $in]
    }
    spice::write $netlist $text
}
set dir [file normalize $dir]
spice::spiceinit $dir

# ------------------------------------------------------------------------------
# deck
# ------------------------------------------------------------------------------

# The deck's own cell includes give way to the netlist, and a cell that the
# deck no longer includes is an error, because its copy would go unused.
set lines [split [read [set in [open [file join $root bench noise.sp]]]][close $in] \n]
set deck [list [lindex $lines 0] ".include $header" ".include $netlist"]
set found {}
foreach line [lrange $lines 1 end] {
    if {[regexp {^\.include\s+spice/(\w+)\.sp\s*$} $line -> cell] && $cell in $leaves} {
        lappend found $cell
        continue
    }
    lappend deck $line
}
foreach leaf $leaves {
    if {$leaf ni $found} {
        puts stderr "noise.tcl: bench/noise.sp does not include spice/$leaf.sp"
        exit 1
    }
}
spice::write [file join $dir noise.sp] [join $deck \n]

# ------------------------------------------------------------------------------
# run and figures
# ------------------------------------------------------------------------------

if {[catch {spice::run $dir [file join $dir noise.sp] {} [file join $dir cpu.txt]} text]} {
    puts stderr $text
    exit 1
}

# ngspice prints nan for a noise term that has gone wrong, which Tcl reads as a number
proc finite {text} {
    return [expr {[string is double -strict $text] && ![regexp -nocase {nan|inf} $text]}]
}

set values {}
foreach line [split $text \n] {
    if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set values $name $value }
}
foreach name $figures {
    if {![dict exists $values $name] || ![finite [dict get $values $name]]} {
        puts stderr "noise.tcl: no number for $name (see [file join $dir noise.log])"
        exit 1
    }
    puts "$name = [dict get $values $name]"
}

lassign [read [set in [open [file join $dir cpu.txt]]]][close $in] user system
puts [format "cpu_seconds = %.2f" [expr {$user + $system}]]
puts [format "bench_cpu_s = %.1f" [spice::process_cpu]]
