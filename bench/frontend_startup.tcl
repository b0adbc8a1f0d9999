#!/usr/bin/env tclsh
# ==============================================================================
# frontend_startup.tcl  front end from a supply ramp to its operating point
# ==============================================================================
#
# tclsh bench/frontend_startup.tcl ?-corner C? ?-dir FOLDER? ?-tia FILE?

source [file join [file dirname [info script]] lib lanedeck.tcl]

set ramp_time   1e-6
set settle_time 300e-6   ;# the sink loop crosses over at 10 to 70 kHz
set limit_mv    10

# Every supply, the logic level and iref rise together from zero, with the
# photocurrents at their PRBS means and the clocks held low. The slow loops
# must then reach the point that the operating point gives: the bias block's
# references, the TIA's sink loop and foot servo, and the CTLE and LA
# common-mode loops.
set probes {
    v(xlane.xbias.pbias) v(xlane.xbias.ptrack) v(xlane.xbias.vtrack)
    v(xlane.xafe.tia_in) v(xlane.xafe.tia_dummy)
    v(xlane.xafe.xtia.regmain) v(xlane.xafe.xtia.regdummy)
    v(xlane.xafe.xtia.drainmain) v(xlane.xafe.xtia.draindummy)
    v(xlane.xafe.xtia.sinkgate) v(xlane.xafe.xtia.footgate)
    v(xlane.xafe.xtia.footmain) v(xlane.xafe.xtia.footdummy)
    v(xlane.xafe.xtia.level) v(xlane.xafe.xtia.casc) v(xlane.xafe.xtia.psource)
    v(xlane.xafe.tia_outp) v(xlane.xafe.tia_outn)
    v(xlane.xafe.xctle.ctrl) v(xlane.xafe.xctle.cmd)
    v(xlane.xafe.ctle_outp) v(xlane.xafe.ctle_outn)
    v(xlane.xafe.xla.xstage1.ctrl) v(xlane.xafe.xla.xstage2.ctrl) v(xlane.xafe.xla.xstage3.ctrl)
    v(xlane.xafe.xla.out1p) v(xlane.xafe.xla.out1n)
    v(xlane.slicer_inp) v(xlane.slicer_inn)
    v(xaggressor_a.in) v(xaggressor_b.in)
}

analyse characterise photo [file join $dir photo.inc]

set control "set wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
append control "op\nwrdata startup_op.txt [join $probes { }]\ndestroy all\n"
# Gear integration, because the trapezoidal rule rang from step to step at the
# slicer inputs (25 mV at ss_cold) once the steps grew to 200 ns.
append control "option method=gear\n"
append control [format "tran 10n %.4e 0 200n\n" [expr {$ramp_time + $settle_time}]]
append control "wrdata startup.txt [join $probes { }]\nrusage all\n"
set text [deck frontend 1 0 $control]

# supplies as ramps, the reference following its supply, clocks held low
set supplies ""
foreach {name net} {vdd vdd vdd_a vdd_a vdd_b vdd_b vlogic logic vcathode cathode} {
    set line [format "%-8s %-8s 0 {vdd}\n" $name $net]
    if {[string first $line $text] < 0} {
        puts stderr "frontend_startup.tcl: the deck no longer has '[string trim $line]'"
        exit 1
    }
    set text [string map [list $line [format "%-8s %-8s 0 dc {vdd} pwl(0 0 %.4e {vdd})\n" $name $net $ramp_time]] $text]
}
set reference "iiref    vdd      iref 50u\n"
set clocks [clock_sources 0]
foreach part [list $reference $clocks] {
    if {[string first $part $text] < 0} {
        puts stderr "frontend_startup.tcl: the deck no longer has the lines that the ramp replaces"
        exit 1
    }
}
set still "* clocks held low through 100 Ohm\n"
for {set k 0} {$k < 4} {incr k} {
    append still "vclock$k clock$k 0 0\nrclock$k clock$k clk$k 100\n"
}
set text [string map [list $reference \
    "biref    vdd      iref i = 50u * min(v(vdd) / {vdd}, 1) * (1 - exp(-max(v(vdd, iref), 0) / 30m))\n" \
    $clocks $still] $text]

spice::write [file join $dir startup.sp] $text
if {[catch {spice::run $dir [file join $dir startup.sp]} message]} {
    puts stderr $message
    exit 1
}
puts [analyse startup [file join $dir startup_op.txt] [file join $dir startup.txt] --limit-mv $limit_mv]
puts [format "bench_cpu_s = %.1f" [spice::process_cpu]]
