# ==============================================================================
# spice.tcl  corner headers and ngspice runs for the benches
# ==============================================================================

namespace eval spice {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]

    # Corner table. tt, ss and ff are those of signoff/rufrx.limits.toml. The
    # crossings below them are for design runs outside CI (make crossed), and
    # their hbt and dio sections follow the devices.
    variable corners {
        tt {process tt vdd 1.20 temp 27  res typ cap typ hbt typ dio tt}
        ss {process ss vdd 1.14 temp 85  res wcs cap wcs hbt wcs dio ss}
        ff {process ff vdd 1.26 temp -20 res bcs cap bcs hbt bcs dio ff}

        ss_cold    {process ss vdd 1.14 temp -20 res wcs cap wcs hbt wcs dio ss}
        ff_hot_low {process ff vdd 1.14 temp 85  res bcs cap bcs hbt bcs dio ff}
        ss_bcs     {process ss vdd 1.14 temp 85  res bcs cap bcs hbt wcs dio ss}
        ff_wcs     {process ff vdd 1.26 temp -20 res wcs cap wcs hbt bcs dio ff}
    }
}

# ------------------------------------------------------------------------------
# corner header
# ------------------------------------------------------------------------------

proc spice::corner {name key} {
    variable corners
    if {![dict exists $corners $name]} {
        error "unknown corner '$name' (known: [dict keys $corners])"
    }
    return [dict get $corners $name $key]
}

proc spice::header {name} {
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set text "* corner $name\n"
    foreach {lib section} [list \
            cornerMOSlv.lib mos_[corner $name process] \
            cornerMOShv.lib mos_[corner $name process] \
            cornerRES.lib   res_[corner $name res] \
            cornerCAP.lib   cap_[corner $name cap] \
            cornerHBT.lib   hbt_[corner $name hbt] \
            cornerDIO.lib   dio_[corner $name dio]] {
        append text ".lib [file join $models $lib] $section\n"
    }
    append text ".temp [corner $name temp]\n"
    append text ".param vdd=[corner $name vdd]\n"
    return $text
}

# ------------------------------------------------------------------------------
# run folder
# ------------------------------------------------------------------------------

# The kit's OSDI devices must be loaded before the netlist is read, and signoff
# writes no .spiceinit for a command bench, so every run folder gets its own.
proc spice::spiceinit {dir} {
    variable root
    set osdi [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set out [open [file join $dir .spiceinit] w]
    puts $out "set num_threads=1"
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        puts $out "osdi '[file join $osdi $model.osdi]'"
    }
    puts $out "setcs sourcepath = ( \$sourcepath $root $root/spice $root/bench )"
    close $out
}

proc spice::write {path text} {
    set out [open $path w]
    puts -nonewline $out $text
    close $out
}

# CPU seconds of this process and of every child that it has waited for.
# The kernel counts them in ticks of 1/100 s (USER_HZ), after the command
# name, which may hold spaces and parentheses.
proc spice::process_cpu {{path /proc/self/stat}} {
    set text [read [set in [open $path]]][close $in]
    set fields [regexp -all -inline {\S+} [string range $text [expr {[string last ")" $text] + 1}] end]]
    set ticks [lrange $fields 11 14]
    if {[llength $ticks] != 4} {
        error "$path holds no CPU times"
    }
    foreach value $ticks {
        if {![string is integer -strict $value]} {
            error "$path holds no CPU times"
        }
    }
    return [expr {[tcl::mathop::+ {*}$ticks] / 100.0}]
}

# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

# Runs one deck in batch mode in its folder. Any ngspice error, a failed
# measure that is not listed as allowed, or a non-zero exit is an error. With
# a cpu file, the run's user and system CPU seconds are written there.
proc spice::run {dir deck {allowed {}} {cpu {}}} {
    set log [file join $dir [file rootname [file tail $deck]].log]
    set timer ""
    if {$cpu ne ""} { set timer "/usr/bin/time -f '%U %S' -o '$cpu'" }
    set status [catch {
        exec sh -c "cd '$dir' && exec $timer ngspice -b '[file tail $deck]'" > $log 2>@1
    } message]
    set text [read [set in [open $log]]][close $in]
    if {$status} {
        error "ngspice failed on $deck: $message (see $log)"
    }
    check_log $text $deck $log $allowed
    return $text
}

# Fails on an error, a failed measure that is not allowed, a missing vector
# or node, a time step too small, or a singular matrix. A singular matrix met
# while the operating point is sought is no failure when a later gmin or
# source stepping completes, because ngspice abandons that attempt and finds
# the point by the next method; one after the last completed stepping fails.
proc spice::check_log {text deck log {allowed {}}} {
    set lines [split $text \n]
    set last -1
    for {set index 0} {$index < [llength $lines]} {incr index} {
        if {[regexp -nocase {stepping completed} [lindex $lines $index]]} { set last $index }
    }
    for {set index 0} {$index < [llength $lines]} {incr index} {
        set line [lindex $lines $index]
        if {[regexp -nocase {^\s*error:\s*measure\s+(\S+)} $line -> name]
                || [regexp -nocase {^\s*\.?meas\w*\s+\S+\s+(\S+)\s.*failed!?\s*$} $line -> name]} {
            if {[string tolower $name] ni [string tolower $allowed]} {
                error "measure $name failed on $deck (see $log)"
            }
            continue
        }
        if {[regexp {singular matrix} $line] && $index < $last} { continue }
        if {[regexp -nocase {^\s*(error|fatal)\M} $line]
                || [regexp {could not find|singular matrix|timestep too small|no such vector} $line]} {
            error "ngspice reported '$line' on $deck (see $log)"
        }
    }
}
