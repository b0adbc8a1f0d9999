# ==============================================================================
# lanedeck.tcl  bench environment and decks of the lane benches
# ==============================================================================
#
# Under signoff a bench reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST and works in
# $SIGNOFF_DIR. By hand it takes ?-corner C? ?-standin all|BLOCKS? ?-dir FOLDER?
# ?-tia FILE? and builds the netlist from spice/, or from bench/standin/ for the
# blocks named, with the TIA from FILE (an extraction) where -tia names one. The lane bench takes its CTLE and trim codes from the logic run on
# the model's table; the codes below serve the front-end sweeps and design
# runs, where -boost and -trim set them.

source [file join [file dirname [info script]] spice.tcl]

set root $spice::root

# one thread a worker, NumPy's too
set env(OMP_NUM_THREADS) 1
set env(OPENBLAS_NUM_THREADS) 1

# ------------------------------------------------------------------------------
# settings
# ------------------------------------------------------------------------------

set ui             400e-12
set lane_bits      188      ;# 36 settling, one PRBS7 period, pipeline latency
set frontend_bits  100
set release        5.13e-9  ;# rst_n rises here, off every clock edge
set boost_code     5        ;# default CTLE code of the logic
set trim_code      256
set ramp           83.3e-12 ;# 0-100% of a 50 ps 20-80% edge
set leaves {rxpad tia ctle la_stage trimdac slicer demux clkdiv rstsync bias}
set digital_standins {demux clkdiv rstsync}
# Direct Newton iteration never finds the lane's operating point, and gmin
# stepping does, so the operating point starts there (noopiter). At ss_cold
# the failed direct attempt also reported a singular matrix.
set lane_options   ".options klu noopiter"

set options [dict create -corner tt -standin {} -dir {} -boost {} -trim {} -stop {} -tia {}]
set bench [file rootname [file tail $::argv0]]
foreach {key value} $argv {
    if {![dict exists $options $key]} {
        puts stderr "usage: tclsh bench/$bench.tcl ?-corner C? ?-standin BLOCKS? ?-dir FOLDER? ?-boost N? ?-trim N? ?-stop frontend? ?-tia FILE?"
        exit 2
    }
    dict set options $key $value
}
set standins [dict get $options -standin]
if {$standins eq "all"} { set standins $leaves }

# ------------------------------------------------------------------------------
# header, netlist and run folder
# ------------------------------------------------------------------------------

if {[info exists env(SIGNOFF_NETLIST)]} {
    if {$standins ne {} || [dict get $options -boost] ne {} || [dict get $options -trim] ne {}
            || [dict get $options -tia] ne {}} {
        puts stderr "$bench.tcl: stand-ins and other codes are for design runs, not for signoff"
        exit 2
    }
    set dir $env(SIGNOFF_DIR)
    set header $env(SIGNOFF_HEADER)
    set netlist $env(SIGNOFF_NETLIST)
    set vdd $env(SIGNOFF_VDD)
} else {
    set corner [dict get $options -corner]
    set dir [dict get $options -dir]
    if {$dir eq ""} { set dir [file join $root build $bench $corner] }
    file mkdir $dir
    set dir [file normalize $dir]
    set header [file join $dir header.spice]
    spice::write $header [spice::header $corner]
    set netlist [file join $dir cells.spice]
    set tia [dict get $options -tia]
    if {$tia ne {}} {
        set tia [file normalize $tia]
        if {![file exists $tia]} {
            puts stderr "$bench.tcl: no extracted TIA at $tia (make extracted)"
            exit 2
        }
    }
    set text "* cells of the lane\n"
    foreach leaf $leaves {
        if {$leaf in $standins} {
            set path [file join $root bench standin $leaf.sp]
        } elseif {$leaf eq "tia" && $tia ne {}} {
            set path $tia
        } else {
            set path [file join $root spice $leaf.sp]
        }
        append text [read [set in [open $path]]][close $in]
    }
    foreach leaf $digital_standins {
        if {$leaf in $standins} {
            append text [read [set in [open [file join $root bench standin digital.inc]]]][close $in]
            break
        }
    }
    spice::write $netlist $text
    set vdd [spice::corner $corner vdd]
}
foreach {option name} {-boost boost_code -trim trim_code} {
    if {[dict get $options $option] ne {}} { set $name [dict get $options $option] }
}
set dir [file normalize $dir]
spice::spiceinit $dir

# Parents and bench parts are read once, now, so that every deck of the run
# sees the same circuit even if a file changes while it runs.
set parts [file join $dir parts.spice]
set text "* parents and bench parts of the lane\n"
foreach part {spice/la.sp spice/afe.sp spice/lane.sp bench/detector.sp bench/bondwire.sp bench/aggressor.sp} {
    append text [read [set in [open [file join $root $part]]]][close $in]\n
}
spice::write $parts $text

# ------------------------------------------------------------------------------
# deck
# ------------------------------------------------------------------------------

proc code_nets {width code} {
    set nets {}
    for {set bit 0} {$bit < $width} {incr bit} {
        lappend nets [expr {($code >> $bit) & 1 ? "logic" : "0"}]
    }
    return $nets
}

# Each clock is a trapezoid written as a behavioural source, because the
# corners of a pulse source are breakpoints and cost the transient about ten
# time points each, 16 of them every 1.6 ns. vclock carries no voltage and
# gives the clock current.
proc clock_sources {phase} {
    global ramp
    set text "* clocks, 625 MHz through 100 Ohm\n"
    for {set k 0} {$k < 4} {incr k} {
        set delay [expr {fmod($phase + $k * 400e-12 - $ramp / 2 + 3.2e-9, 1.6e-9)}]
        set width [expr {800e-12 - $ramp}]
        set cycle [format "(time - %.4e - 1.6e-9 * floor((time - %.4e) / 1.6e-9))" $delay $delay]
        append text [format "bclock%d drive%d 0 v = {vdd} * u(time - %.4e)\n" $k $k $delay]
        append text [format "+ * (min(1, max(0, %s / %.4e))\n" $cycle $ramp]
        append text [format "+ - min(1, max(0, (%s - %.4e) / %.4e)))\n" $cycle [expr {$ramp + $width}] $ramp]
        append text [format "vclock%d clock%d drive%d 0\n" $k $k $k]
        append text [format "rclock%d clock%d clk%d 100\n" $k $k $k]
    }
    return $text
}

# Screened runs between lanes, one capacitor a run on the input that it
# carries. Each is taken as 100 um of 0.2 um Metal3 over Metal2 with grounded
# Metal3 2 um to either side, about 0.15 fF/um by the kit's extraction table
# (13 aF/um of area and 99 aF/um of fringe to Metal2, 38 aF/um of sidewall),
# so 15 fF.
proc runs {nets} {
    set text "* runs between lanes, estimated\n"
    set index 0
    foreach net $nets {
        append text "crun$index $net 0 15f\n"
        incr index
    }
    return "$text\n"
}

# supplies, detectors, bond wires and aggressor lanes of every lane deck
# The lanes are wired as in the array. Each aggressor's cancelling capacitor
# toward the victim ends on the victim's input and the victim's two end on the
# aggressors' inputs, each through a run. The aggressors are edge lanes, so
# their outer ports are tied to their own dummy inputs inside the part.
proc environment {} {
    set text ""
    append text "* supplies, one a lane\n"
    append text "vdd      vdd      0 {vdd}\n"
    append text "vdd_a    vdd_a    0 {vdd}\n"
    append text "vdd_b    vdd_b    0 {vdd}\n"
    append text "vlogic   logic    0 {vdd}\n"
    append text "vcathode cathode  0 {vdd}\n"
    append text "iiref    vdd      iref 50u\n\n"

    append text "* detectors, bond wires and aggressors\n"
    append text "xdetector_v anode_v cathode photo_victim      detector\n"
    append text "xdetector_a anode_a cathode photo_aggressor_a detector\n"
    append text "xdetector_b anode_b cathode photo_aggressor_b detector\n"
    append text "xwires anode_a pad_a anode_v pd_in anode_b pad_b bondwire\n"
    append text "xaggressor_a pad_a pd_in vdd_a 0 aggressor\n"
    append text "xaggressor_b pad_b pd_in vdd_b 0 aggressor\n\n"
    append text [runs {pd_in pad_a pd_in pad_b}]
    return $text
}

# Transient of the lane decks. KLU and a largest step of 10 ps cost 0.6 of
# the sparse solver at 5 ps, and moved the typical eye by 0.3 mV.
proc transient {bits} {
    global ui
    return [format "tran 1e-12 %.4e 0 10e-12" [expr {$bits * $ui}]]
}

# kind is frontend (pads to slicers) or lane (pads to flip-flops); a control
# text replaces the transient and its waveform file
proc deck {kind bits phase {control {}}} {
    global root header netlist parts boost_code trim_code release ramp ui env lane_options dir
    set boost [code_nets 3 $boost_code]
    set trim [code_nets 9 $trim_code]

    set text "rufrx $kind bench\n"
    append text ".include $header\n"
    append text ".include $netlist\n"
    append text ".include $parts\n"
    append text ".include photo.inc\n\n"

    append text [environment]

    append text [clock_sources $phase]\n

    if {$kind eq "frontend"} {
        append text "* front end and slicers, named as in the lane\n"
        append text ".subckt frontend pd_in pd_dummy cancel_a cancel_b clk0 clk1 clk2 clk3 boost0 boost1 boost2\n"
        append text "+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 iref vdd vss\n"
        append text "xbias iref ib_tia ib_ctle ib_la1 ib_la2 ib_la3 ib_trim vdd vss bias\n"
        append text "xafe pd_in pd_dummy cancel_a cancel_b boost0 boost1 boost2 trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8\n"
        append text "+ slicer_inp slicer_inn vdd vss ib_tia ib_ctle ib_la1 ib_la2 ib_la3 ib_trim afe\n"
        for {set k 0} {$k < 4} {incr k} {
            append text "xslicer$k slicer_inp slicer_inn clk$k bit$k bitb$k vdd vss slicer\n"
            append text "cbit$k bit$k vss 8f\n"
        }
        append text ".ends frontend\n"
        append text "xlane pd_in pd_dummy pad_a pad_b clk0 clk1 clk2 clk3 $boost $trim iref vdd 0 frontend\n\n"
        set probes {v(xlane.slicer_inp) v(xlane.slicer_inn) v(clk0) v(xlane.xslicer0.clki)}
    } else {
        set pdk $env(PDK_ROOT)
        append text ".include [file join $pdk ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]\n"
        append text "* reset\n"
        append text [format "vreset reset 0 pwl(0 0 %.4e 0 %.4e {vdd})\n" $release [expr {$release + $ramp}]]
        append text "rreset reset rst_n 100\n\n"
        append text "* lane\n"
        append text "xlane pd_in pd_dummy pad_a pad_b clk0 clk1 clk2 clk3 rst_n $boost $trim iref\n"
        append text "+ data0 data1 data2 data3 data4 data5 data6 data7 clk_div vdd 0 lane\n\n"
        append text "* capture flip-flops and wires\n"
        for {set k 0} {$k < 8} {incr k} {
            append text "xcapture$k capture$k clk_div data$k logic logic 0 sg13g2_dfrbpq_1\n"
            append text "cwire$k data$k 0 10f\n"
        }
        append text "cwireclock clk_div 0 20f\n\n"
        set probes {v(xlane.slicer_inp) v(xlane.slicer_inn) v(clk0) v(xlane.xslicer0.clki) v(clk_div)}
        for {set k 0} {$k < 8} {incr k} { lappend probes v(data$k) v(capture$k) }
        lappend probes i(vdd) v(clk1) v(clk2) v(clk3)
        for {set k 0} {$k < 4} {incr k} { lappend probes i(vclock$k) }
        lappend probes v(xaggressor_a.in) v(xaggressor_b.in)
    }

    # The transient's operating point starts from the characterisation's where
    # that ran in this folder. With the tracking bias, KLU's gmin stepping met a
    # singular matrix at an extracted TIA resistor at ss, and source stepping
    # then found the same point that the node voltages give at once.
    if {$control eq ""} {
        append text "$lane_options\n"
        if {[file exists [file join $dir char_nodeset.inc]]} {
            append text ".include char_nodeset.inc\n"
        }
    }
    append text ".control\n"
    if {$control ne ""} {
        append text $control
    } else {
        append text "set wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
        append text "[transient $bits]\n"
        append text "wrdata $kind.txt [join $probes { }]\n"
    }
    append text ".endc\n.end\n"
    return $text
}

proc stimulus {bits} {
    global dir root
    exec sh -c "cd '$root' && python3 -m rufrx.stimulus '[file join $dir photo.inc]' --bits $bits"
}

proc figures {text} {
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set values $name $value }
    }
    return $values
}

proc analyse {module args} {
    global root
    if {[catch {exec sh -c "cd '$root' && python3 -m rufrx.$module [join $args { }]"} text]} {
        puts stderr $text
        exit 1
    }
    return $text
}


# ------------------------------------------------------------------------------
# offset deck
# ------------------------------------------------------------------------------

# Front end and slicers at the PRBS mean. The trim bits are plain sources, so
# that a search can alter them during a transient. Each slicer output carries
# 8 fF for its demultiplexer's input, as in the LA characterisation. The
# demultiplexers sit behind the slicers' latches and were 47% of the devices,
# and on the same mismatch draws the search took the same path without them.
proc offset_deck {phase control} {
    global header netlist parts boost_code trim_code vdd
    set boost [code_nets 3 $boost_code]

    set text "rufrx offset bench\n"
    append text ".include $header\n"
    append text ".include $netlist\n"
    append text ".include $parts\n"
    append text ".include photo.inc\n\n"

    # The aggressor wires are grounded at both ends and their lanes left out.
    # With constant photocurrents they couple nothing into the victim, and
    # their TIAs and CTLEs would take a third of the run.
    append text "* supplies, victim detector and bond wires\n"
    append text "vdd      vdd      0 {vdd}\n"
    append text "vlogic   logic    0 {vdd}\n"
    append text "vcathode cathode  0 {vdd}\n"
    append text "iiref    vdd      iref 50u\n"
    append text "xdetector_v anode_v cathode photo_victim detector\n"
    append text "xwires 0 0 anode_v pd_in 0 0 bondwire\n"
    append text "xneighbour_a pd_in 0 cap_cmim w=1.75u l=1.75u\n"
    append text "xneighbour_b pd_in 0 cap_cmim w=1.75u l=1.75u\n"
    append text [runs {pd_in pd_in}]\n

    # Direct Newton iteration never converges on the latches here, so the
    # operating point starts with gmin stepping.
    append text ".options noopiter\n\n"

    append text [clock_sources $phase]\n

    append text "* trim code $trim_code, one source a bit\n"
    for {set bit 0} {$bit < 9} {incr bit} {
        append text [format "vtrim%d trim%d 0 dc %s\n" $bit $bit [expr {($trim_code >> $bit) & 1 ? $vdd : 0}]]
    }
    append text "\n"

    append text "* front end and slicers\n"
    append text "xbias iref ib_tia ib_ctle ib_la1 ib_la2 ib_la3 ib_trim vdd 0 bias\n"
    append text "xafe pd_in pd_dummy 0 0 $boost trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8\n"
    append text "+ slicer_inp slicer_inn vdd 0 ib_tia ib_ctle ib_la1 ib_la2 ib_la3 ib_trim afe\n"
    for {set k 0} {$k < 4} {incr k} {
        append text "xslicer$k slicer_inp slicer_inn clk$k bit$k bitb$k vdd 0 slicer\n"
        append text "cbit$k bit$k 0 8f\n"
    }
    append text "\n"

    append text ".control\n$control.endc\n.end\n"
    return $text
}
