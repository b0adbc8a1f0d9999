#!/usr/bin/env tclsh
# ==============================================================================
# flow.tcl  routed logic's violations and slacks at slow and fast
# ==============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench lib spice.tcl]
cd $root

set work  [file join $root build flow]
set reuse 0
if {[info exists env(SIGNOFF_DIR)]} {
    set work [file join [file normalize $env(SIGNOFF_DIR)] flow]
}
for {set i 0} {$i < [llength $argv]} {incr i} {
    switch -- [lindex $argv $i] {
        -dir    { set work [file normalize [lindex $argv [incr i]]] }
        -reuse  { set reuse 1 }
        default { puts stderr "usage: tclsh bench/flow.tcl ?-dir DIR? ?-reuse?"; exit 2 }
    }
}

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

if {![info exists env(FLOW_HOME)]} {
    fail "FLOW_HOME is not set to the stock flow"
}
set platform [file join $env(FLOW_HOME) platforms ihp-sg13g2]
set results  [file join $work results ihp-sg13g2 rufrx_core base]
set logs     [file join $work logs ihp-sg13g2 rufrx_core base]
set libraries [dict create \
    slow [file join $platform lib sg13g2_stdcell_slow_1p08V_125C.lib] \
    fast [file join $platform lib sg13g2_stdcell_fast_1p32V_m40C.lib]]

# ------------------------------------------------------------------------------
# flow
# ------------------------------------------------------------------------------

set final [file join $results 6_final.odb]
if {!($reuse && [file exists $final])} {
    file delete -force $work
    if {[catch {exec tclsh [file join $root flow flow.tcl] -dir $work >@ stdout 2>@ stderr}]} {
        fail "the stock flow failed"
    }
}
foreach path [list $final [file join $results 6_final.spef] [file join $logs 5_2_route.log]] {
    if {![file exists $path]} {
        fail "$path is missing"
    }
}

# ------------------------------------------------------------------------------
# timing, one corner's Liberty a session
# ------------------------------------------------------------------------------

# The SDC comes before the SPEF, because a load set after it is timed wrongly
# until the parasitics are read again.
dict for {corner library} $libraries {
    set script [file join $work sta_$corner.tcl]
    set out [open $script w]
    puts $out "read_liberty $library"
    puts $out "read_db $final"
    puts $out "read_sdc [file join $root flow core.sdc]"
    puts $out "set_propagated_clock \[all_clocks\]"
    puts $out "read_spef [file join $results 6_final.spef]"
    puts $out "report_units"
    puts $out "report_checks -path_delay max -group_path_count 1 -fields {slew cap} -digits 3"
    puts $out "report_checks -path_delay min -group_path_count 1 -fields {slew cap} -digits 3"
    puts $out "report_worst_slack -max -digits 4"
    puts $out "report_worst_slack -min -digits 4"
    close $out
    if {[catch {exec openroad -no_init -no_splash -exit $script > [file join $work sta_$corner.log] 2>@1}]} {
        fail "OpenSTA failed at $corner, see [file join $work sta_$corner.log]"
    }
}

# ------------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------------

if {[catch {exec python3 -m rufrx.flowreport --route [file join $logs 5_2_route.log] \
        --slow [file join $work sta_slow.log] --fast [file join $work sta_fast.log]} figures]} {
    fail $figures
}
puts $figures
puts [format "bench_cpu_s = %.1f" [spice::process_cpu]]
