#!/usr/bin/env tclsh
# ==============================================================================
# crossed.tcl  block benches and lane at the crossed corners
# ==============================================================================
#
# tclsh bench/crossed.tcl ?-corners NAMES? ?-lane NAMES? ?-benches NAMES?
#                         ?-jobs N? ?-dir FOLDER? ?-run yes|no? ?-tia FILE?
#
# With -run no the table is read back from the run folders already there.
# -benches limits the runs and the table to the benches named. -tia puts an
# extracted TIA into the benches that build the lane's netlist (oppoint,
# fe_startup, noise, lane); the block benches stay on the schematic.

source [file join [file dirname [info script]] lib spice.tcl]

namespace eval crossed {
    variable root $spice::root
    variable tia {}

    # bench, command with %c for the corner, %d for the run folder and %t for
    # the -tia option
    variable benches {
        tia_tb        {tclsh bench/sim.tcl bench/tia_tb.sp %c %d}
        ctle_ac       {tclsh bench/sim.tcl bench/ctle_ac.sp %c %d}
        la_tb         {tclsh bench/sim.tcl bench/la_tb.sp %c %d}
        la_stage_ac   {tclsh bench/sim.tcl bench/la_stage_ac.sp %c %d}
        slicer_tb     {tclsh bench/sim.tcl bench/slicer_tb.sp %c %d}
        slicer_offset {tclsh bench/sim.tcl bench/slicer_offset.sp %c %d}
        startup_tb    {tclsh bench/sim.tcl bench/startup_tb.sp %c %d}
        bias_tb       {tclsh bench/sim.tcl bench/bias_tb.sp %c %d}
        bias_startup  {tclsh bench/sim.tcl bench/bias_startup_tb.sp %c %d}
        oppoint       {tclsh bench/oppoint.tcl -corner %c -dir %d%t}
        fe_startup    {tclsh bench/frontend_startup.tcl -corner %c -dir %d%t}
        noise         {tclsh bench/noise.tcl -corner %c -dir %d%t}
        lane          {tclsh bench/lane.tcl -corner %c -dir %d%t}
    }

    # bench, figure, kind, limit, source. Kind info prints the figure only.
    variable checks {
        tia_tb        zt_kohm                    info {}    {budget 2.5 kOhm}
        tia_tb        bw_ghz                     min  1.0   {budget}
        tia_tb        outp_v                     min  0.75  {budget}
        tia_tb        outp_v                     max  0.9   {budget}
        tia_tb        boost_load_v               min  0.2   {budget}
        tia_tb        cg_margin_v                min  0.05  {budget, as least_headroom}
        tia_tb        icg_222_ua                 min  50    {budget}
        tia_tb        icg_min_ua                 min  50    {budget}
        tia_tb        loop_khz                   max  100   {budget}
        tia_tb        excursion_mv               max  50    {budget, as aggressor_a_input}
        ctle_ac       boost_min_db               max  1     {row boost_low}
        ctle_ac       boost_max_db               min  6     {row boost_high}
        ctle_ac       boost_db_code0             max  0.5   {budget}
        ctle_ac       boost_db_code7             min  11    {budget}
        ctle_ac       boost_reversals            max  0     {budget}
        ctle_ac       dc_gain_db_code0           info {}    {}
        ctle_ac       peaking_db_code7           info {}    {}
        ctle_ac       input_g_ms_code7           info {}    {}
        ctle_ac       input_c_ff_code7           info {}    {}
        ctle_ac       output_cm_v                info {}    {}
        la_tb         la_gain_db                 info {}    {}
        la_tb         la_bw_ghz                  info {}    {}
        la_tb         stage1_ma                  info {}    {budget 0.63 mA}
        la_tb         swing_limited_mvppd        info {}    {budget 1100 mVppd}
        la_tb         trim_step_mv               info {}    {budget 0.25 mV}
        la_tb         trim_range_pos_mv          min  64    {budget}
        la_tb         trim_range_neg_mv          max  -64   {budget}
        la_tb         pair1_vsat                 min  0.05  {budget, as least_headroom}
        la_tb         pair3_vsat                 min  0.05  {budget, as least_headroom}
        la_stage_ac   known_answer_misses        max  0     {bench check}
        la_stage_ac   stage2_peak_db             max  1     {budget}
        la_stage_ac   stage3_bw_ghz              info {}    {}
        la_stage_ac   stage3_input_1g_ms         info {}    {}
        la_stage_ac   stage3_input_least_ms      info {}    {}
        slicer_tb     wrong_decisions            max  0     {budget}
        slicer_tb     delay_5mv_ps               max  600   {budget}
        slicer_offset offset_sigma_mv            max  3     {budget}
        startup_tb    misordered_releases        max  0     {row reset_order}
        startup_tb    setup_window_ns            info {}    {}
        startup_tb    hold_window_ns             info {}    {}
        bias_tb       ib_tia_ua                  info {}    {budget 50 uA}
        bias_tb       ib_ctle_ua                 info {}    {50 uA x (vdd / 1.14) x R_ss / R}
        bias_tb       law_error_ctle_pct         info {}    {}
        bias_tb       worst_error_pct            info {}    {}
        bias_tb       least_margin_v             min  0.05  {budget, as least_headroom}
        bias_tb       phase_margin_deg           min  60    {budget}
        bias_startup  startup_failures           max  0     {row bias_startup}
        oppoint       least_headroom_mv          min  50    {row least_headroom}
        oppoint       iref_pin_v                 info {}    {pin level; the reference has vdd less it}
        fe_startup    startup_failures           max  0     {budget, every loop leaves zero}
        fe_startup    startup_worst_mv           info {}    {}
        noise         input_noise_na             max  450   {row input_noise}
        noise         transimpedance_kohm        info {}    {}
        lane          boost_code                 info {}    {}
        lane          trim_code                  info {}    {}
        lane          bit_errors                 max  0     {row prbs_errors}
        lane          bits_checked               min  127   {row prbs_bits}
        lane          eye_height_mv              min  150   {row eye_height}
        lane          eye_width_ui               min  0.6   {row eye_width}
        lane          setup_margin_ns            min  0.5   {row retime_setup}
        lane          hold_margin_ns             min  0.5   {row retime_hold}
        lane          aggressor_a_excursion_mv   max  50    {row aggressor_a_input}
        lane          aggressor_b_excursion_mv   max  50    {row aggressor_b_input}
        lane          model_error_pct            max  20    {row model_agreement}
        lane          phase_difference_ui        max  0.05  {row model_phase}
        lane          longrun_eye_height_mv      min  150   {row model_eye_height, model}
    }
}

# ------------------------------------------------------------------------------
# figures and verdicts
# ------------------------------------------------------------------------------

# Figures are the lines 'name = value' of a run's output, as the benches print
# them with echo, print and meas. A later line of the same name wins.
proc crossed::figures {text} {
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set values $name $value
        }
    }
    return $values
}

# Returns {value verdict}. A figure that is missing or not a number fails, as
# does every figure of a run that failed.
proc crossed::judge {values status figure kind limit} {
    if {$status ne "ok"} { return [list - failed] }
    if {![dict exists $values $figure]} { return [list - missing] }
    set value [dict get $values $figure]
    if {![string is double -strict $value]} { return [list $value garbled] }
    switch -- $kind {
        info    { return [list $value {}] }
        min     { return [list $value [expr {$value >= $limit ? "pass" : "miss"}]] }
        max     { return [list $value [expr {$value <= $limit ? "pass" : "miss"}]] }
        default { error "unknown kind of check '$kind'" }
    }
}

proc crossed::value_text {value} {
    if {[string is double -strict $value]} {
        set magnitude [expr {abs($value)}]
        if {$magnitude != 0 && ($magnitude >= 1e5 || $magnitude < 1e-3)} {
            return [format %.3g $value]
        }
        return [format %.4g $value]
    }
    return $value
}

# ------------------------------------------------------------------------------
# runs
# ------------------------------------------------------------------------------

proc crossed::command {bench corner folder} {
    variable benches
    variable tia
    set option [expr {$tia eq {} ? {} : " -tia $tia"}]
    return [string map [list %c $corner %d $folder %t $option] [dict get $benches $bench]]
}

proc crossed::revision {} {
    variable root
    if {[catch {exec git -C $root describe --always --dirty --abbrev=12} text]} {
        return unknown
    }
    return $text
}

proc crossed::start {job} {
    variable root
    variable running
    lassign $job corner bench folder
    file delete -force $folder
    file mkdir $folder
    set command [command $bench $corner $folder]
    set out [open [file join $folder run.txt] w]
    puts $out "command = $command"
    puts $out "revision = [revision]"
    puts $out "started = [clock format [clock seconds] -gmt 1 -format {%Y-%m-%d %H:%M:%S UTC}]"
    close $out
    # The run's output comes through the pipe, so that its end marks the end of
    # the run and a finished run never waits behind a longer one.
    set script "cd '$root' && exec $command 2> '$folder/stderr.txt'"
    set channel [open |[list sh -c $script] r]
    set output [open [file join $folder stdout.txt] w]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list crossed::finish $job $channel $output]
    incr running
    puts "started $corner $bench"
}

proc crossed::finish {job channel output} {
    variable running
    puts -nonewline $output [read $channel]
    if {![eof $channel]} { return }
    close $output
    fconfigure $channel -blocking 1
    lassign $job corner bench folder
    set status ok
    if {[catch {close $channel}]} { set status failed }
    set out [open [file join $folder run.txt] a]
    puts $out "finished = [clock format [clock seconds] -gmt 1 -format {%Y-%m-%d %H:%M:%S UTC}]"
    puts $out "status = $status"
    close $out
    puts "finished $corner $bench: $status"
    incr running -1
    launch
}

proc crossed::launch {} {
    variable running
    variable queue
    variable jobs
    variable done
    while {$running < $jobs && [llength $queue] > 0} {
        set queue [lassign $queue job]
        start $job
    }
    if {$running == 0 && [llength $queue] == 0} { set done 1 }
}

# Runs every job, at most jobs at once, lanes first because they are longest.
proc crossed::run_all {job_list count} {
    variable running 0
    variable queue $job_list
    variable jobs $count
    variable done 0
    launch
    if {!$done} { vwait crossed::done }
}

# ------------------------------------------------------------------------------
# table
# ------------------------------------------------------------------------------

# A run counts only if its run.txt records a finished run with status ok.
proc crossed::read_run {folder} {
    set record [file join $folder run.txt]
    if {![file exists $record]} { return [list absent {}] }
    set info [figures [read [set in [open $record]]][close $in]]
    if {![dict exists $info status]} { return [list failed {}] }
    if {[dict get $info status] ne "ok"} { return [list failed {}] }
    set path [file join $folder stdout.txt]
    if {![file exists $path]} { return [list failed {}] }
    return [list ok [figures [read [set in [open $path]]][close $in]]]
}

# Returns the table text and the count of checks that did not pass.
proc crossed::table {corners benches_run dir} {
    variable checks
    set lines {}
    set bad 0
    lappend lines [format "%-11s %-13s %-26s %12s %-5s %8s  %-8s %s" \
        corner bench figure value kind limit verdict source]
    foreach corner $corners {
        foreach {bench figure kind limit source} $checks {
            if {$bench ni [dict get $benches_run $corner]} { continue }
            lassign [read_run [file join $dir $corner $bench]] status values
            lassign [judge $values $status $figure $kind $limit] value verdict
            if {$verdict ni {pass {}}} { incr bad }
            lappend lines [format "%-11s %-13s %-26s %12s %-5s %8s  %-8s %s" \
                $corner $bench $figure [value_text $value] $kind $limit $verdict $source]
        }
    }
    return [list [join $lines \n] $bad]
}

# ------------------------------------------------------------------------------
# main
# ------------------------------------------------------------------------------

proc crossed::main {argv} {
    variable root
    variable benches
    set options [dict create -corners {ss_cold ff_hot_low ss_bcs ff_wcs} -lane {ss_bcs} \
        -benches [dict keys $benches] -jobs 3 -dir [file join $root build crossed] -run yes -tia {}]
    foreach {key value} $argv {
        if {![dict exists $options $key]} {
            puts stderr "usage: tclsh bench/crossed.tcl ?-corners NAMES? ?-lane NAMES? ?-benches NAMES? ?-jobs N? ?-dir FOLDER? ?-run yes|no? ?-tia FILE?"
            exit 2
        }
        dict set options $key $value
    }
    set corners [dict get $options -corners]
    set lanes [dict get $options -lane]
    set selected [dict get $options -benches]
    foreach bench $selected {
        if {![dict exists $benches $bench]} {
            puts stderr "crossed.tcl: unknown bench '$bench' (known: [dict keys $benches])"
            exit 2
        }
    }
    set dir [file normalize [dict get $options -dir]]
    variable tia [dict get $options -tia]
    if {$tia ne {}} {
        set tia [file normalize $tia]
        if {![file exists $tia]} {
            puts stderr "crossed.tcl: no extracted TIA at $tia (make extracted)"
            exit 2
        }
    }
    foreach corner [concat $corners $lanes] {
        if {[catch {spice::corner $corner vdd} message]} {
            puts stderr "crossed.tcl: $message"
            exit 2
        }
    }
    foreach corner $lanes {
        if {$corner ni $corners} {
            puts stderr "crossed.tcl: lane corner $corner is not among -corners"
            exit 2
        }
    }

    # lanes first, then the block benches in table order
    set job_list {}
    set benches_run {}
    if {"lane" in $selected} {
        foreach corner $lanes {
            lappend job_list [list $corner lane [file join $dir $corner lane]]
        }
    }
    foreach corner $corners {
        set names {}
        foreach bench [dict keys $benches] {
            if {$bench ni $selected} { continue }
            if {$bench eq "lane" && $corner ni $lanes} { continue }
            lappend names $bench
            if {$bench ne "lane"} {
                lappend job_list [list $corner $bench [file join $dir $corner $bench]]
            }
        }
        dict set benches_run $corner $names
    }

    if {[dict get $options -run] eq "yes"} {
        run_all $job_list [dict get $options -jobs]
    }

    lassign [table $corners $benches_run $dir] text bad
    file mkdir $dir
    set out [open [file join $dir table.txt] w]
    puts $out "# generated by 'tclsh bench/crossed.tcl [join $argv { }]' from the run folders"
    set source [expr {$tia eq {} ? "schematic" : "block benches on the schematic, oppoint, noise and lane with the TIA from $tia"}]
    puts $out "# below $dir, $source; see each folder's run.txt for its command and revision"
    puts $out $text
    close $out
    puts $text
    puts "checks that did not pass: $bad"
    exit [expr {$bad > 0 ? 1 : 0}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    crossed::main $argv
}
