#!/usr/bin/env tclsh
# ==============================================================================
# xtalk.tcl  eye closure at the CTLE output from both aggressors
# ==============================================================================

source [file join [file dirname [info script]] lib lanedeck.tcl]

# ------------------------------------------------------------------------------
# settings
# ------------------------------------------------------------------------------

set xtalk_bits   169      ;# 36 settling, one PRBS7 period compared, 6 UI of eye span
set xtalk_codes  {4 7}
set xtalk_step   10e-12   ;# largest time step
set parallel     2

foreach option {-boost -stop} {
    if {[dict get $options $option] ne {}} {
        puts stderr "xtalk.tcl: $option does not apply, the bench runs CTLE codes $xtalk_codes"
        exit 2
    }
}

# ------------------------------------------------------------------------------
# deck
# ------------------------------------------------------------------------------

# aggressors is running (PRBS photocurrent) or held (DC at the PRBS mean)
proc xtalk_deck {code aggressors} {
    global header netlist parts trim_code xtalk_bits xtalk_step ui
    set boost [code_nets 3 $code]
    set trim [code_nets 9 $trim_code]

    set text "rufrx crosstalk bench, CTLE code $code, aggressors $aggressors\n"
    append text ".include $header\n"
    append text ".include $netlist\n"
    append text ".include $parts\n"
    append text ".include photo_$aggressors.inc\n\n"

    append text [environment]

    # The eye is read at the CTLE output, which the LA loads as in the lane.
    # The slicers and their clocks are left off the LA output to save time,
    # because they are three stages past the node measured.
    append text "* victim bias and front end\n"
    append text "xbias iref ib_tia ib_ctle ib_la1 ib_la2 ib_la3 ib_trim vdd 0 bias\n"
    append text "xafe pd_in pd_dummy pad_a pad_b $boost $trim\n"
    append text "+ la_outp la_outn vdd 0 ib_tia ib_ctle ib_la1 ib_la2 ib_la3 ib_trim afe\n\n"

    # KLU gives the sparse solver's waveforms to the last digit here. An
    # abstol of 10 nA (default 1 pA) cuts the Newton iterations a time point
    # from 2.8 to 2.1 and moved no eye height by more than 0.01 mV. The 10 ps
    # step lowers the held eye at code 7 by 0.07 mV against 5 ps, the
    # trapezoidal error that grows with the square of the step.
    append text "* solver and tolerance\n"
    append text ".options klu abstol=1e-8\n\n"

    set probes {v(xafe.ctle_outp) v(xafe.ctle_outn) v(xaggressor_a.in) v(xaggressor_b.in)}
    append text ".control\n"
    append text "set wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
    append text [format "tran 1e-12 %.4e 0 %.4e\n" [expr {$xtalk_bits * $ui}] $xtalk_step]
    append text "wrdata xtalk_${code}_$aggressors.txt [join $probes { }]\n"
    append text "rusage all\n"
    append text ".endc\n.end\n"
    return $text
}

# ------------------------------------------------------------------------------
# photocurrents
# ------------------------------------------------------------------------------

exec sh -c "cd '$root' && python3 -m rufrx.stimulus '[file join $dir photo_running.inc]' --bits $xtalk_bits"
analyse xtalk held [file join $dir photo_held.inc] --bits $xtalk_bits

# ------------------------------------------------------------------------------
# runs, two at a time
# ------------------------------------------------------------------------------

# Each run is a child tclsh calling spice::run, so that its error scan and CPU
# timer apply unchanged while two runs share the time.
proc start_run {name} {
    global dir running
    set script "source [list [file join $spice::root bench lib spice.tcl]]\n"
    append script "if {\[catch {spice::run [list $dir] [list [file join $dir $name.sp]] {} [list $name.cpu]} message\]} {\n"
    append script "    puts \$message\n    exit 1\n}\n"
    set channel [open |[list [info nameofexecutable] << $script 2>@1] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list finish_run $channel $name]
    dict set running $channel $name
}

proc finish_run {channel name} {
    global running failures done
    append ::output($name) [read $channel]
    if {![eof $channel]} { return }
    fconfigure $channel -blocking 1
    if {[catch {close $channel}]} {
        lappend failures "$name: [string trim $::output($name)]"
    }
    dict unset running $channel
    set done $name
}

set queue {}
foreach code $xtalk_codes {
    foreach aggressors {running held} {
        set name xtalk_${code}_$aggressors
        spice::write [file join $dir $name.sp] [xtalk_deck $code $aggressors]
        lappend queue $name
    }
}

set running {}
set failures {}
foreach name $queue {
    set output($name) ""
    while {[dict size $running] >= $parallel} { vwait done }
    if {$failures ne {}} { break }
    start_run $name
}
while {[dict size $running] > 0} { vwait done }
if {$failures ne {}} {
    puts stderr [join $failures \n]
    exit 1
}

# ------------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------------

set cpu 0.0
foreach name $queue {
    lassign [read [set in [open [file join $dir $name.cpu]]]][close $in] user system
    set cpu [expr {$cpu + $user + $system}]
}

set tables {}
foreach code $xtalk_codes {
    lappend tables --code $code \
        [file join $dir xtalk_${code}_running.txt] [file join $dir xtalk_${code}_held.txt]
}
puts [analyse xtalk closure --bits $xtalk_bits --cpu $cpu {*}$tables]
puts "trim_code = $trim_code"
puts [format "bench_cpu_s = %.1f" [spice::process_cpu]]
