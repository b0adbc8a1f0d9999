# ==============================================================================
# flow.tcl  stock OpenROAD flow of the receive logic
# ==============================================================================

# The stock flow sources this file back as three hooks. As MAKE_TRACKS it is
# called once, on a floorplan without tracks, and as FASTROUTE_TCL right after
# it. As LAYER_PARASITICS_FILE it is called at every load, where it puts the
# word clock buffer in after synthesis, reads the SDC again because the flow's
# own copy of it loses the derate, and sets the platform's wire RC.
if {[info commands ord::get_db_block] ne ""} {
    set block [ord::get_db_block]

    # tracks on the cells' grid, which the platform's miss
    if {[llength [$block getRows]] > 0 && [llength [$block getTrackGrids]] == 0} {
        foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
            make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
        }
        make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
        make_tracks TopMetal2 -x_offset 2.0  -x_pitch 4.0  -y_offset 2.0  -y_pitch 4.0
        set ::flow_tracks_made 1
        return
    }

    # Global routing keeps most of Metal2 and Metal3 free for the pins' vias and
    # their short links, and sends the long runs up to Metal4 and Metal5. The
    # detailed router then leaves less than half the violations after its
    # first pass.
    if {[info exists ::flow_tracks_made]} {
        unset ::flow_tracks_made
        set_global_routing_layer_adjustment Metal2 0.9
        set_global_routing_layer_adjustment Metal3 0.7
        set_global_routing_layer_adjustment Metal4 0.3
        set_global_routing_layer_adjustment Metal5 0.3
        set_routing_layers -signal Metal2-Metal5
        return
    }

    # word clock buffer after the divider, for the generated clock
    if {[$block findInst word_clock_buffer] eq "NULL"} {
        set divider_net [get_nets clk_word]
        set clock_pins {}
        foreach pin [get_pins -of_objects $divider_net] {
            if {[get_property $pin direction] eq "input" && [get_property $pin lib_pin_name] eq "CLK"} {
                lappend clock_pins $pin
            }
        }
        if {[llength $clock_pins] == 0} {
            error "flow: no register clocked by clk_word"
        }

        # insert_buffer numbers its name, which the SDC must know exactly
        set buffer [insert_buffer -buffer_cell sg13g2_buf_8 -net $divider_net \
            -load_pins $clock_pins -buffer_name word_clock_buffer -net_name word_clock]
        # The clock tree builder skips a net that a buffer of the resizer's
        # drives, so the buffer is marked as the netlist's own.
        set instance [$block findInst [get_full_name $buffer]]
        $instance rename word_clock_buffer
        $instance setSourceType NETLIST
        set_dont_touch [get_cells word_clock_buffer]
    }

    # own SDC, propagated clocks kept once the tree is built
    set propagated [get_property [get_clocks clk_div] is_propagated]
    read_sdc $::env(CORE_SDC)
    if {$propagated} {
        set_propagated_clock [all_clocks]
    }
    source $::env(PLATFORM_DIR)/setRC.tcl
    return
}

# ------------------------------------------------------------------------------
# run the flow
# ------------------------------------------------------------------------------

set project [file dirname [file dirname [file normalize [info script]]]]
set work    [file join $project build flow]
foreach {option value} $argv {
    switch -- $option {
        -dir    { set work [file normalize $value] }
        default { puts stderr "usage: tclsh flow/flow.tcl ?-dir DIR?"; exit 2 }
    }
}
if {![info exists env(FLOW_HOME)] || ![file isdirectory $env(FLOW_HOME)]} {
    puts stderr "flow: FLOW_HOME is not set to the stock flow"
    exit 1
}

file mkdir $work
set log [file join $work flow.log]
puts "flow: running the stock flow in $work, log in $log"
if {[catch {
    exec make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $project flow config.mk] \
        WORK_HOME=$work finish > $log 2>@1
} message]} {
    puts stderr [exec tail -n 30 $log]
    puts stderr "flow: the stock flow failed"
    exit 1
}
puts "flow: done, results in [file join $work results ihp-sg13g2 rufrx_core base]"
