#!/usr/bin/env tclsh
# ==============================================================================
# lane.tcl  model, logic and whole-lane PRBS bench at one corner
# ==============================================================================

source [file join [file dirname [info script]] lib lanedeck.tcl]

set stop [dict get $options -stop]
if {$stop ni {{} frontend model}} {
    puts stderr "lane.tcl: -stop takes frontend or model"
    exit 2
}

# ------------------------------------------------------------------------------
# front end alone, for design sweeps of the CTLE code
# ------------------------------------------------------------------------------

if {$stop eq "frontend"} {
    stimulus $frontend_bits
    spice::write [file join $dir frontend.sp] [deck frontend $frontend_bits 0.5e-9]
    if {[catch {spice::run $dir [file join $dir frontend.sp]} message]} {
        puts stderr $message
        exit 1
    }
    puts [analyse lanebench frontend [file join $dir frontend.txt] --bits $frontend_bits --vdd $vdd]
    exit 0
}

# ------------------------------------------------------------------------------
# block characterisation and model
# ------------------------------------------------------------------------------

source [file join $root bench lib characterise.tcl]
if {[catch {characterise $dir} json]} {
    puts stderr "lane.tcl: characterisation failed: $json"
    exit 1
}
set text [analyse model run $json --dir $dir]
if {![regexp {"cpu_s":\s*([0-9.eE+-]+)} [read [set in [open $json]]][close $in] -> characterise_cpu]} {
    puts stderr "lane.tcl: $json holds no cpu_s"
    exit 1
}
set model_cpu [dict get [figures $text] model_cpu_s]
puts "characterise_cpu_s = [format %.1f $characterise_cpu]"

# The lane bench prints its own transistor figures under the plain names, so
# the model's figures are renamed there.
if {$stop eq "model"} {
    puts $text
    puts "cpu_s = [format %.1f [expr {$characterise_cpu + $model_cpu}]]"
    puts [format "bench_cpu_s = %.1f" [spice::process_cpu]]
    exit 0
}
foreach line [split $text \n] {
    if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
        puts "longrun_[string map {model_ {}} $name] = $value"
    }
}
set longrun [figures $text]

# ------------------------------------------------------------------------------
# logic on the model's table
# ------------------------------------------------------------------------------

set table [file join $dir table.tab]
if {[catch {exec tclsh [file join $root bench logic.tcl] -table $table} text]} {
    puts stderr "lane.tcl: the logic run on $table failed: $text"
    exit 1
}
set chosen [figures $text]
foreach name {boost_code trim_code} {
    if {![dict exists $chosen $name]} {
        puts stderr "lane.tcl: the logic run printed no $name"
        exit 1
    }
}
foreach line [split $text \n] {
    if {[regexp {^(\w+) = (\S+)$} $line -> name value] && $name ni {boost_code trim_code}} {
        puts "logic_[string map {logic_ {}} $name] = $value"
    }
}
set boost_code [dict get $chosen boost_code]
set trim_code [dict get $chosen trim_code]

# clocks on the model's eye centre at the codes that the logic chose
set placement [figures [analyse model run $json --dir [file join $dir placement] \
    --boost $boost_code --trim $trim_code --bits 1024]]
set phase [expr {[dict get $placement clock_phase_ns] * 1e-9}]

# The width rows take the long run at the codes that the logic chose, so the
# model's own training is rerun only where the logic differs from it.
foreach name {boost_code trim_code eye_width_ui} {
    if {![dict exists $longrun $name]} {
        puts stderr "lane.tcl: the model's long run printed no $name"
        exit 1
    }
}
if {[dict get $longrun boost_code] != $boost_code || [dict get $longrun trim_code] != $trim_code} {
    set longrun [figures [analyse model run $json --dir [file join $dir longrun_chosen] \
        --boost $boost_code --trim $trim_code]]
}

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
puts "clock_phase_ns = [format %.4f [expr {$phase * 1e9}]]"

# ------------------------------------------------------------------------------
# model against the transistors
# ------------------------------------------------------------------------------

puts [analyse model compare $json [file join $dir lane.txt] \
    --boost $boost_code --trim $trim_code --bits $lane_bits \
    --longrun-width [dict get $longrun eye_width_ui]]
puts [format "bench_cpu_s = %.1f" [spice::process_cpu]]
