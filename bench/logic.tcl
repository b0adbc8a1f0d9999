#!/usr/bin/env tclsh
# ==============================================================================
# logic.tcl  logic bench driver on flip tables
# ==============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

# ------------------------------------------------------------------------------
# cases
# ------------------------------------------------------------------------------

# name, table, register settings, and the checks beyond the training rule
set cases {
    {typical          logic_typical        {}                   {}}
    {typical_phase    logic_typical        {}                   {phase 1000}}
    {offset_half      logic_offset_half    {}                   {centre 2}}
    {cal_timeout      logic_offset_half    {cal_timeout 300}    {}}
    {search_timeout   logic_offset_far     {search_timeout 5000} {}}
    {closed_default   logic_closed_default {}                   {}}
    {margin_one       logic_margin_one     {}                   {}}
    {margin_zero      logic_margin_one     {margin 0}           {}}
    {margin_equal     logic_margin_equal   {}                   {}}
    {margin_over      logic_margin_over    {}                   {}}
    {margin_reverse   logic_margin_reverse {}                   {}}
    {dac_high         logic_dac_high       {}                   {}}
    {dac_low          logic_dac_low        {}                   {}}
}

# flip tables of the model, default registers
set model_cases {
    {model_tt         model_tt             {}                   {}}
    {model_ss         model_ss             {}                   {}}
    {model_ff         model_ff             {}                   {}}
}

# ------------------------------------------------------------------------------
# helpers
# ------------------------------------------------------------------------------

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

proc figures {path} {
    set values [dict create]
    set in [open $path]
    foreach line [split [read $in] \n] {
        if {[regexp {^(\w+) = (-?\d+)$} $line -> name value]} {
            dict set values $name $value
        }
    }
    close $in
    return $values
}

# Runs a command under /usr/bin/time, with its output in log, and returns
# its CPU seconds. A non-zero exit is an error.
proc timed {log args} {
    set cpu $log.cpu
    if {[catch {exec /usr/bin/time -f "%U %S" -o $cpu {*}$args > $log 2>@1} message]} {
        error "[lindex $args 0] failed, see $log"
    }
    set in [open $cpu]
    lassign [read $in] user system
    close $in
    return [expr {$user + $system}]
}

proc expectation {dir name table registers} {
    set options {}
    dict for {key value} $registers {
        lappend options --[string map {_ -} $key] $value
    }
    set log [file join $dir $name.expect]
    set cpu [timed $log python3 -m rufrx.training expect $table {*}$options]
    return [list [figures $log] $cpu]
}

proc simulate {dir name vvp table expected registers extra} {
    set plusargs [list +table=$table]
    dict for {key value} $expected {
        lappend plusargs +$key=$value
    }
    dict for {key value} $registers {
        lappend plusargs +set_$key=$value
    }
    if {[dict exists $extra phase]} {
        lappend plusargs +phase=[dict get $extra phase]
    }
    if {[dict exists $extra centre]} {
        lappend plusargs +centre=[dict get $expected eye_centre] \
            +centre_tolerance=[dict get $extra centre]
    }
    lappend plusargs +max_words=[expr {2 * [dict get $expected words] + 20000}]
    set log [file join $dir $name.log]
    set cpu [timed $log vvp -n $vvp {*}$plusargs]
    set result [figures $log]
    if {![dict exists $result finished] || ![dict exists $result failures]} {
        error "$name did not finish, see $log"
    }
    return [list $result $cpu $log]
}

proc mismatches {log} {
    set in [open $log]
    set lines [lsearch -all -inline [split [read $in] \n] mismatch*]
    close $in
    return $lines
}

# ------------------------------------------------------------------------------
# tools and build
# ------------------------------------------------------------------------------

set table ""
foreach {option value} $argv {
    switch -- $option {
        -table  { set table [file normalize $value] }
        default { fail "unknown option $option (known: -table PATH)" }
    }
}

foreach tool {iverilog vvp python3 /usr/bin/time} {
    if {[auto_execok $tool] eq ""} { fail "missing tool: $tool" }
}

if {[info exists env(SIGNOFF_DIR)]} {
    set dir [file normalize $env(SIGNOFF_DIR)]
} else {
    set dir [file join $root build logic]
}
file mkdir $dir

set vvp [file join $dir logic_tb.vvp]
set sources [concat [lsort [glob rtl/*.sv]] [lsort [glob bench/logic/*.sv]]]
if {[catch {timed [file join $dir compile.log] iverilog -g2012 -s logic_tb -o $vvp {*}$sources} cpu_total]} {
    fail $cpu_total
}

# ------------------------------------------------------------------------------
# one table with default registers
# ------------------------------------------------------------------------------

if {$table ne ""} {
    if {![file exists $table]} { fail "no table $table" }
    if {[catch {
        lassign [expectation $dir table $table {}] expected cpu
        set cpu_total [expr {$cpu_total + $cpu}]
        lassign [simulate $dir table $vvp $table $expected {} {}] result cpu log
        set cpu_total [expr {$cpu_total + $cpu}]
    } message]} {
        fail $message
    }
    foreach name {boost_code trim_code calibrated_trim calibration_failed lock_failed search_failed data_error} {
        puts "$name = [dict get $result $name]"
    }
    puts [format "logic_cpu_s = %.2f" $cpu_total]
    if {[dict get $result failures] > 0} {
        puts stderr [join [mismatches $log] \n]
        fail "the logic and the training rule disagree on $table"
    }
    exit 0
}

# ------------------------------------------------------------------------------
# every case, then the reset test
# ------------------------------------------------------------------------------

set failures 0
set broken 0
foreach case [concat $cases $model_cases] {
    lassign $case name table registers extra
    set path [file join tests cases $table.tab]
    if {[catch {
        lassign [expectation $dir $name $path $registers] expected cpu
        set cpu_total [expr {$cpu_total + $cpu}]
        lassign [simulate $dir $name $vvp $path $expected $registers $extra] result cpu log
        set cpu_total [expr {$cpu_total + $cpu}]
    } message]} {
        puts "$name  broken: $message"
        incr broken
        continue
    }
    set count [dict get $result failures]
    incr failures $count
    if {$count == 0} {
        puts [format "%-16s pass  boost %d  trim %3d  in %d words" $name \
            [dict get $result boost_code] [dict get $result trim_code] [dict get $result training_words]]
    } else {
        puts [format "%-16s %d mismatches" $name $count]
        foreach line [mismatches $log] { puts "    $line" }
    }
}

if {[catch {
    set log [file join $dir reset.log]
    set cpu [timed $log vvp -n $vvp +mode=reset +table=tests/cases/logic_typical.tab]
    set cpu_total [expr {$cpu_total + $cpu}]
    set result [figures $log]
    if {![dict exists $result finished] || ![dict exists $result reset_unknown_outputs]} {
        error "the reset test did not finish, see $log"
    }
    set unknown [dict get $result reset_unknown_outputs]
    set count [dict get $result failures]
    incr failures $count
    puts [format "%-16s %d mismatches" reset $count]
    foreach line [mismatches $log] { puts "    $line" }
} message]} {
    puts "reset  broken: $message"
    incr broken
}

puts "failures = $failures"
if {[info exists unknown]} { puts "reset_unknown_outputs = $unknown" }
puts [format "cpu_s = %.2f" $cpu_total]
if {$broken > 0} { fail "$broken runs did not finish" }
