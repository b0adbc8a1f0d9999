#!/usr/bin/env tclsh
# ==============================================================================
# overload.tcl  trained lane at 1.6 mApp victim photocurrent
# ==============================================================================

source [file join [file dirname [info script]] lib lanedeck.tcl]

# ------------------------------------------------------------------------------
# settings
# ------------------------------------------------------------------------------

# 36 settling bits and 127 compared, plus the pipeline latency and the last
# word's capture, so that the whole PRBS7 period reaches the flip-flops
set overload_bits  188

if {[dict get $options -stop] ne {} || [dict get $options -standin] ne {}} {
    puts stderr "overload.tcl: -stop and -standin do not apply"
    exit 2
}

# ------------------------------------------------------------------------------
# codes from training at the normal photocurrent
# ------------------------------------------------------------------------------

# A design run that gives both -boost and -trim skips the training and
# places the clocks at the centre of the model's eye for those codes.
set given [expr {[dict get $options -boost] ne {} && [dict get $options -trim] ne {}}]

source [file join $root bench lib characterise.tcl]
if {[catch {characterise $dir} json]} {
    puts stderr "overload.tcl: characterisation failed: $json"
    exit 1
}
set text [analyse model run $json --dir $dir]
if {![regexp {"cpu_s":\s*([0-9.eE+-]+)} [read [set in [open $json]]][close $in] -> characterise_cpu]} {
    puts stderr "overload.tcl: $json holds no cpu_s"
    exit 1
}
set training_cpu [expr {$characterise_cpu + [dict get [figures $text] model_cpu_s]}]

if {!$given} {
    set table [file join $dir table.tab]
    if {[catch {exec tclsh [file join $root bench logic.tcl] -table $table} text]} {
        puts stderr "overload.tcl: the logic run on $table failed: $text"
        exit 1
    }
    set chosen [figures $text]
    foreach name {boost_code trim_code} {
        if {![dict exists $chosen $name]} {
            puts stderr "overload.tcl: the logic run printed no $name"
            exit 1
        }
        set $name [dict get $chosen $name]
    }
}

set placement [figures [analyse model run $json --dir [file join $dir placement] \
    --boost $boost_code --trim $trim_code --bits 1024]]
set phase [expr {[dict get $placement clock_phase_ns] * 1e-9}]
if {[dict exists $placement model_cpu_s]} {
    set training_cpu [expr {$training_cpu + [dict get $placement model_cpu_s]}]
}

# ------------------------------------------------------------------------------
# lane at 1.6 mApp
# ------------------------------------------------------------------------------

analyse overload stimulus [file join $dir photo.inc] --bits $overload_bits

set probes {v(clk_div) v(xlane.slicer_inp) v(xlane.slicer_inn)}
for {set k 0} {$k < 8} {incr k} { lappend probes v(capture$k) }
lappend probes v(pd_in) v(xlane.xafe.tia_in) v(xlane.xafe.tia_outp) v(xlane.xafe.tia_outn)
foreach net {drainmain regmain sinkgate sinkmain} { lappend probes v(xlane.xafe.xtia.$net) }

# Bench copies of the TIA's load, sink and degeneration resistors, each across
# 1 V, give their conductance at the corner, so that the analysis can turn the
# node voltages into currents. The sink is an rppd and an rhigh in parallel.
set replicas "$lane_options\n\n* resistor replicas at 1 V, bench only\n"
foreach {name pieces} {
    load         {{rppd 1u 11.2u}}
    sink         {{rppd 1u 24u} {rhigh 1u 2.4u}}
    degeneration {{rppd 4u 7.6u}}
} {
    append replicas "vreplica_$name replica_$name 0 1\n"
    set index 0
    foreach piece $pieces {
        lassign $piece model width length
        append replicas "xreplica_${name}$index replica_$name 0 0 $model w=$width l=$length b=0\n"
        incr index
    }
    lappend probes i(vreplica_$name)
}

set control "set wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
append control "[transient $overload_bits]\n"
append control "wrdata overload.txt [join $probes { }]\n"

set text [deck lane $overload_bits $phase $control]
set end [string first "\n.control\n" $text]
if {$end < 0} {
    puts stderr "overload.tcl: the lane deck holds no control section"
    exit 1
}
spice::write [file join $dir overload.sp] "[string range $text 0 $end]\n$replicas[string range $text [expr {$end + 1}] end]"
if {[catch {spice::run $dir [file join $dir overload.sp] {} cpu.txt} message]} {
    puts stderr $message
    exit 1
}
lassign [read [set in [open [file join $dir cpu.txt]]]][close $in] user system
set lane_cpu [expr {$user + $system}]

# ------------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------------

puts [analyse overload figures [file join $dir overload.txt] --bits $overload_bits \
    --vdd $vdd --release $release --cpu $lane_cpu]
puts "boost_code = $boost_code"
puts "trim_code = $trim_code"
puts "clock_phase_ns = [format %.4f [expr {$phase * 1e9}]]"
puts "training_cpu_s = [format %.1f $training_cpu]"
puts "cpu_s = [format %.1f [expr {$training_cpu + $lane_cpu}]]"
puts [format "bench_cpu_s = %.1f" [spice::process_cpu]]
