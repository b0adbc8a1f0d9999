#!/usr/bin/env tclsh
# ==============================================================================
# offset.tcl  offset trim search on transistors, residual at the slicers
# ==============================================================================

source [file join [file dirname [info script]] lib lanedeck.tcl]

foreach option {-standin -trim -stop} {
    if {[dict get $options $option] ne {}} {
        puts stderr "offset.tcl: $option does not apply to the offset bench"
        exit 2
    }
}

# ------------------------------------------------------------------------------
# settings
# ------------------------------------------------------------------------------

# Clock k rises at 0.4 (k + 1) ns. A step of the search takes 3.2 ns: the trim
# code changes at its start, the front end settles for 1.2 ns, and the next
# four rising edges, one of each slicer, give the decisions. Each is read
# 0.75 ns after its edge, just before its demultiplexer latches it. The LA
# needs about 1 ns to settle from a step of 32 codes, and a settling time of
# 0.4 ns changed the path of the search.
set phase       400e-12
set period      3.2e-9
set first_edge  1.2e-9
set latch_delay 0.75e-9
set edge_space  0.4e-9
set steps       9
set max_step    20e-12

# ------------------------------------------------------------------------------
# search
# ------------------------------------------------------------------------------

# With a constant input every decision of a slicer repeats, so its one
# decision stands for its 8 bits of each of the 127 words that offset_cal
# counts. The search runs in one transient from the operating point at trim
# 256, which pauses at the end of each step while the rule of offset_cal
# reads the decisions and alters the trim sources. The trim code thus moves
# as it does in the lane, with the slicers clocked throughout, and the
# mismatch sample is never drawn again. After the search the operating
# point at the final code gives the residual, and one at code 256 must match
# the start to show that the circuit came back unchanged. rufrx.offset
# replays the rule on the printed decisions, so a step that does not follow
# offset_cal fails the bench.
proc trim_control {indent} {
    global vdd
    set text ""
    for {set bit 0} {$bit < 9} {incr bit} {
        append text [format "%slet trimbit = (floor(trim / %d) - 2 * floor(trim / %d)) * %s\n" \
            $indent [expr {1 << $bit}] [expr {2 << $bit}] $vdd]
        append text "${indent}alter vtrim$bit dc = \$&trimbit\n"
    }
    return $text
}

proc search_control {} {
    global phase period first_edge latch_delay edge_space steps max_step
    set text "let trim = 256\nlet step = 128\nlet running = 1\n"
    for {set n 1} {$n < $steps} {incr n} {
        append text [format "stop when time = %.4e\n" [expr {$n * $period}]]
    }
    append text [format "tran 1e-12 %.4e 0 %s\n" [expr {$steps * $period + 0.05e-9}] $max_step]
    append text "let vdiff = v(slicer_inp) - v(slicer_inn)\n"
    append text "meas tran vdiff_start find vdiff at=0\n"
    append text "echo offset_start trim 256 vdiff \$&vdiff_start\n"
    for {set k 0} {$k < 4} {incr k} {
        append text "let level$k = v(bit$k) - v(bitb$k)\n"
    }

    for {set n 1} {$n <= $steps} {incr n} {
        set start [expr {($n - 1) * $period}]
        append text "\n* step $n\n"
        append text "if running gt 0\n"
        append text "  let vdiff = v(slicer_inp) - v(slicer_inn)\n"
        append text [format "  meas tran vdiff_%d find vdiff at=%.4e\n" $n [expr {$start + $first_edge - 0.05e-9}]]
        set line "  echo offset_step $n trim \$&trim vdiff \$&vdiff_$n"
        set ones {}
        for {set k 0} {$k < 4} {incr k} {
            set edge [expr {$start + $first_edge + $k * $edge_space}]
            set slicer [expr {round(($edge - $phase) / $edge_space) % 4}]
            append text "  let level$slicer = v(bit$slicer) - v(bitb$slicer)\n"
            append text [format "  meas tran level%d_%d find level%d at=%.4e\n" \
                $slicer $n $slicer [expr {$edge + $latch_delay}]]
        }
        for {set k 0} {$k < 4} {incr k} {
            append line " level$k \$&level${k}_$n"
            lappend ones "(level${k}_$n gt 0)"
        }
        append text "$line\n"
        append text "  let deviation = 2 * 127 * 8 * ([join $ones { + }]) - 4096\n"
        append text "  if abs(deviation) le 8\n    let running = 0\n  else\n"
        append text "    if step eq 0\n      let running = 0\n    else\n"
        append text "      if deviation gt 0\n        let trim = trim - step\n"
        append text "      else\n        let trim = trim + step\n      end\n"
        append text "      let step = floor(step / 2)\n"
        append text [trim_control "      "]
        if {$n < $steps} { append text "      resume\n" }
        append text "    end\n  end\nend\n"
    }

    append text "\n* residual at the final code, then code 256 again\n"
    append text "delete all\n"
    append text "op\n"
    append text "let vdiff = v(slicer_inp) - v(slicer_inn)\n"
    append text "echo offset_final trim \$&trim vdiff \$&vdiff\n"
    append text "let trim = 256\n"
    append text [trim_control ""]
    append text "op\n"
    append text "let vdiff = v(slicer_inp) - v(slicer_inn)\n"
    append text "echo offset_check trim 256 vdiff \$&vdiff\n"
    return $text
}

# ------------------------------------------------------------------------------
# run and figures
# ------------------------------------------------------------------------------

analyse offset sources [file join $dir photo.inc]
spice::write [file join $dir offset.sp] [offset_deck $phase [search_control]]
if {[catch {spice::run $dir [file join $dir offset.sp] {} [file join $dir cpu.txt]} message]} {
    puts stderr $message
    exit 1
}

lassign [read [set in [open [file join $dir cpu.txt]]]][close $in] user system
if {![string is double -strict $user] || ![string is double -strict $system]} {
    puts stderr "offset.tcl: no CPU time in [file join $dir cpu.txt]"
    exit 1
}
puts [analyse offset report [file join $dir offset.log] --cpu [expr {$user + $system}]]
puts [format "bench_cpu_s = %.1f" [spice::process_cpu]]
