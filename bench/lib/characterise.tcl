# ==============================================================================
# characterise.tcl  block parameters of the lane model
# ==============================================================================

# ------------------------------------------------------------------------------
# settings
# ------------------------------------------------------------------------------

namespace eval characterise {
    variable step        9.765625e6  ;# 1 / (256 UI)
    variable noise_codes {0 1 2 3 4 5 6 7}
    variable ctle_out    {v(xlane.xafe.ctle_outp) v(xlane.xafe.ctle_outn)}
    variable la_phase    0.5e-9
    variable slicer_phase 1.0e-9
    variable summary     {}
}

proc characterise::python {args} {
    global root
    # one thread, as every run of the bench
    set threads "OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1"
    if {[catch {exec sh -c "cd '$root' && $threads python3 -m rufrx.characterise [join $args { }]"} text]} {
        error $text
    }
    return $text
}

proc characterise::level {bit code} {
    global vdd
    return [expr {($code >> $bit) & 1 ? $vdd : 0}]
}

# Runs one deck and adds its CPU seconds to the total.
proc characterise::run {folder name cpu_total} {
    upvar $cpu_total cpu
    set timing [file join $folder $name.cpu]
    spice::run $folder [file join $folder $name.sp] {} $timing
    lassign [read [set in [open $timing]]][close $in] user system
    set cpu [expr {$cpu + $user + $system}]
}

# ------------------------------------------------------------------------------
# front end
# ------------------------------------------------------------------------------

# The lane's front-end deck with the boost pins on sources of their own and the
# PRBS photocurrents replaced by their means. The clocks rest low in the
# operating point, so every slicer is in reset and loads the LA as in reset.
proc characterise::frontend_deck {include control} {
    global boost_code trim_code
    set saved [list $boost_code $trim_code]
    set boost_code 0
    set trim_code 256
    set text [deck frontend 1 0 $control]
    lassign $saved boost_code trim_code

    set pins "clk3 [join [code_nets 3 0]] "
    if {[string first $pins $text] < 0 || [string first ".include photo.inc" $text] < 0} {
        error "the front-end deck no longer has the lines that characterisation replaces"
    }
    return [string map [list $pins "clk3 boost0 boost1 boost2 " ".include photo.inc" $include] $text]
}

proc characterise::boost_lines {code} {
    set text ""
    for {set bit 0} {$bit < 3} {incr bit} {
        append text "alter vboost$bit dc = [level $bit $code]\n"
    }
    return $text
}

# Each AC run starts with its own operating point, so one logarithmic sweep a
# source, 80 points a decade, and rufrx.characterise fills in the bins.
proc characterise::ac_sweep {} {
    variable step
    return [format "ac dec 80 %.9e 2.6e10" $step]
}

# keepopinfo keeps each sweep's operating point as plot op1, and that of the
# first sweep of a code gives the code's offset.
proc characterise::frontend {} {
    variable ctle_out
    set difference "([lindex $ctle_out 0] - [lindex $ctle_out 1])"
    set first "(op1.[lindex $ctle_out 0] - op1.[lindex $ctle_out 1])"

    set control "set wr_singlescale\nset wr_vecnames\noption numdgt=7\noption keepopinfo\n"
    append control "save [join $ctle_out { }]\n"
    for {set code 0} {$code < 8} {incr code} {
        append control "\n* code $code\n"
        append control [boost_lines $code]
        foreach source {victim aggressor_a aggressor_b} {
            # The detector reads volts as milliamps, so 1 V of AC is 1 mA.
            append control "alter v$source acmag = 1\n"
            append control "[ac_sweep]\n"
            if {$source eq "victim"} {
                append control "let offset = $first\n"
                append control "echo \"offset_code$code = \$&offset\"\n"
                if {$code == 0} {
                    append control "let common = (op1.[join $ctle_out { + op1.}]) / 2\n"
                    append control "echo \"output_cm = \$&common\"\n"
                }
            }
            append control "let response = 1000 * $difference\n"
            append control "wrdata char_response_${source}_$code.txt response\n"
            append control "alter v$source acmag = 0\n"
            append control "destroy all\n"
        }
    }
    return [frontend_deck ".include char_frontend.inc\n.include char_nodeset.inc" $control]
}

# Direct Newton iteration fails on this deck and gmin stepping costs about
# 560 iterations, so one operating point is solved here and its node
# voltages start every analysis of the AC and noise decks. The op skips the
# direct iterations (noopiter), which only fail.
proc characterise::operating_point {} {
    set control "option noopiter\nop\nset filetype=ascii\nwrite char_op.raw all\n"
    return [frontend_deck ".include char_noise.inc" $control]
}

proc characterise::noise {} {
    variable noise_codes
    variable ctle_out
    set output "v([string range [lindex $ctle_out 0] 2 end-1], [string range [lindex $ctle_out 1] 2 end-1])"

    set control ""
    foreach code $noise_codes {
        append control "\n* code $code\n"
        append control [boost_lines $code]
        append control "noise $output vvictim dec 20 1e6 1.75e9\n"
        append control "let total = onoise_total\n"
        append control "echo \"noise_code$code = \$&total\"\n"
        append control "destroy all\n"
    }
    return [frontend_deck ".include char_noise.inc\n.include char_nodeset.inc" $control]
}

proc characterise::photo_include {folder name options} {
    set path [file join $folder $name]
    python photo $path
    set text [read [set in [open $path]]][close $in]
    append text "* boost code\n"
    for {set bit 0} {$bit < 3} {incr bit} { append text "vboost$bit boost$bit 0 0\n" }
    append text $options
    spice::write $path $text
}

# ------------------------------------------------------------------------------
# limiting amplifier
# ------------------------------------------------------------------------------

proc characterise::common_deck {title include} {
    global header netlist parts
    set text "$title\n"
    append text ".include $header\n.include $netlist\n.include $parts\n.include $include\n\n"
    append text "vdd vdd 0 {vdd}\n\n"
    return $text
}

proc characterise::slicers {inp inn} {
    set text "* slicers and demux input load, as in the lane\n"
    for {set k 0} {$k < 4} {incr k} {
        append text "xslicer$k $inp $inn clk$k q$k qb$k vdd 0 slicer\n"
        append text "cbit$k q$k 0 8f\n"
    }
    return $text
}

proc characterise::la {stop} {
    variable la_phase
    set text [common_deck "rufrx limiting amplifier characterisation" char_la.inc]

    append text "* lane bias, with the TIA and CTLE pins on diodes of their own\n"
    append text "iiref vdd iref 50u\n"
    append text "xbias iref ib_tia ib_ctle ib_la1 ib_la2 ib_la3 ib_trim vdd 0 bias\n"
    append text "xmloadtia  ib_tia  ib_tia  0 0 sg13_lv_nmos w=20u l=1u ng=4    \$ as the TIA bias diode\n"
    append text "xmloadctle ib_ctle ib_ctle 0 0 sg13_lv_nmos w=10u l=0.5u ng=2  \$ as the CTLE bias diode\n\n"

    append text "* trim code 256\n"
    for {set bit 0} {$bit < 9} {incr bit} {
        append text "vtrim$bit trim$bit 0 [level $bit 256]\n"
    }
    append text "\n"

    append text "* driver with the CTLE's output resistance and route\n"
    append text "xrsourcep drivep inp 0 rppd w=2.4u l=4.2u b=0  \$ 480 Ohm, the CTLE load\n"
    append text "xrsourcen driven inn 0 rppd w=2.4u l=4.2u b=0  \$ as xrsourcep\n"
    append text "cwirep inp 0 10f\n"
    append text "cwiren inn 0 10f\n\n"

    append text "xla inp inn outp outn trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8\n"
    append text "+ vdd 0 ib_la1 ib_la2 ib_la3 ib_trim la\n\n"

    append text [clock_sources $la_phase]\n
    append text [slicers outp outn]\n

    # Direct Newton iteration fails on this deck, so every op goes straight
    # to gmin stepping (noopiter). The AC run keeps its op as plot op1.
    append text ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
    append text "option noopiter\noption keepopinfo\n"
    append text "\n* offset, first stage and gain at code 256\n"
    append text "ac lin 1 1e6 1e6\n"
    append text "let output = op1.v(outp) - op1.v(outn)\n"
    append text "let first = op1.v(xla.out1p) - op1.v(xla.out1n)\n"
    append text "echo \"la_output = \$&output\"\n"
    append text "echo \"stage1_code256 = \$&first\"\n"
    append text "let gain = real((v(outp) - v(outn)) / (v(inp) - v(inn)))\n"
    append text "let first = real((v(xla.out1p) - v(xla.out1n)) / (v(inp) - v(inn)))\n"
    append text "echo \"la_gain = \$&gain\"\n"
    append text "echo \"stage1_gain = \$&first\"\n"

    append text "\n* each trim bit flipped from code 256\n"
    for {set bit 0} {$bit < 9} {incr bit} {
        set code [expr {256 ^ (1 << $bit)}]
        append text "alter vtrim$bit dc = [level $bit $code]\n"
        append text "op\n"
        append text "let first = v(xla.out1p) - v(xla.out1n)\n"
        append text "echo \"stage1_code$code = \$&first\"\n"
        append text "alter vtrim$bit dc = [level $bit 256]\n"
    }
    append text "destroy all\n"

    append text "\n* pattern of rising amplitude\n"
    append text [format "tran 1e-12 %.4e 0 10e-12\n" $stop]
    append text "wrdata char_la.txt v(inp) v(inn) v(outp) v(outn)\n"
    append text ".endc\n.end\n"
    return $text
}

# ------------------------------------------------------------------------------
# slicers
# ------------------------------------------------------------------------------

# The four slicers are the same subcircuit with the same drive and load, and
# their offsets differed by under 2 uV when all four ran, so slicer 0 alone
# is run and stands for each of them. Clocks 1 to 3 are left unloaded.
proc characterise::first_edge {} {
    variable slicer_phase
    return [expr {fmod($slicer_phase + 3.2e-9, 1.6e-9)}]
}

proc characterise::slicer {stop} {
    variable slicer_phase
    set text [common_deck "rufrx slicer characterisation" char_slicer.inc]

    append text "* LA output resistance, as its last stage's loads\n"
    append text "xrsourcep0 sourcep0 inp0 0 rppd w=1u l=3.1u b=0 m=3  \$ 290 Ohm, three unit loads\n"
    append text "xrsourcen0 sourcen0 inn0 0 rppd w=1u l=3.1u b=0 m=3  \$ as xrsourcep0\n\n"
    append text [clock_sources $slicer_phase]\n
    append text "* slicer and demux input load, as in the lane\n"
    append text "xslicer0 inp0 inn0 clk0 q0 qb0 vdd 0 slicer\n"
    append text "cbit0 q0 0 8f\n\n"

    set probes {v(clk0) v(xslicer0.clki) v(xslicer0.latp) v(xslicer0.latn) v(q0) v(qb0)}
    append text ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
    append text [format "echo \"first_edge0 = %.6e\"\n" [first_edge]]
    append text [format "tran 1e-12 %.4e 0 5e-12\n" $stop]
    append text "wrdata char_slicer.txt [join $probes { }]\n"
    append text ".endc\n.end\n"
    return $text
}

# ------------------------------------------------------------------------------
# all runs
# ------------------------------------------------------------------------------

# Returns the path of characterisation.json in folder. Any failed run or an
# unreadable result is an error.
proc characterise {folder} {
    global vdd
    set folder [file normalize $folder]
    file mkdir $folder
    spice::spiceinit $folder
    set cpu 0.0

    # front-end operating point, then its responses on KLU and its noise on
    # the sparse solver, which .noise needs. KLU holds a .nodeset only where
    # the matrix has a diagonal element, which a node that only a voltage
    # source drives lacks, so the nodes that sources hold get none.
    characterise::photo_include $folder char_frontend.inc ".options klu\n"
    characterise::photo_include $folder char_noise.inc ".options sparse\n"
    spice::write [file join $folder char_op.sp] [characterise::operating_point]
    characterise::run $folder char_op cpu
    characterise::python nodeset [file join $folder char_op.raw] [file join $folder char_nodeset.inc] \
        --deck [file join $folder char_op.sp]
    spice::write [file join $folder char_frontend.sp] [characterise::frontend]
    spice::write [file join $folder char_noise.sp] [characterise::noise]

    # LA at the CTLE's output common mode, 10/13 of vdd
    set common [expr {$vdd * 10.0 / 13.0}]
    set stop [lindex [characterise::python limiter [file join $folder char_la.inc] --common $common] end]
    spice::write [file join $folder char_la.sp] [characterise::la $stop]

    # slicers at the LA's output common mode, 0.76 vdd
    set common [expr {$vdd * 0.76}]
    set stop [lindex [characterise::python slicer [file join $folder char_slicer.inc] \
        --common $common --edges [characterise::first_edge]] end]
    spice::write [file join $folder char_slicer.sp] [characterise::slicer $stop]

    foreach name {char_frontend char_noise char_la char_slicer} {
        characterise::run $folder $name cpu
    }

    if {[info exists ::env(SIGNOFF_CORNER)]} {
        set corner $::env(SIGNOFF_CORNER)
        set temp $::env(SIGNOFF_TEMP)
    } else {
        set corner $::corner
        set temp [spice::corner $corner temp]
    }
    set characterise::summary [characterise::python report $folder --corner $corner \
        --vdd $vdd --temp $temp --cpu $cpu]
    return [file join $folder characterisation.json]
}
