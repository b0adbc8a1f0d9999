# ==============================================================================
# core.sdc  timing constraints of the receive logic
# ==============================================================================

set clk_div_period  3.2
set clk_word_period [expr {4 * $clk_div_period}]

# ------------------------------------------------------------------------------
# clocks
# ------------------------------------------------------------------------------

create_clock -name clk_div -period $clk_div_period [get_ports clk_div]

# A generated clock on the divider's own output stops the clock tree builder, so
# clk_word is created on the buffer that the flow places after the divider
# (word_clock_buffer). The flow reads this file again once that buffer exists.
set word_clock_pin [get_pins -quiet word_clock_buffer/X]

# ------------------------------------------------------------------------------
# drivers, loads and derate
# ------------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# lane data
# ------------------------------------------------------------------------------

# data[7:0] leaves the lane's demux flip-flops on clk_div. The lane bench of the
# CI run of commit 86a3b71 (extracted TIA, tt, ss and ff) measured at the lane's
# clk_div pin a least hold margin of 0.959 ns and a least setup margin of
# 0.661 ns after the 0.10 ns hold and 0.20 ns setup of its flip-flops, so the
# data changes between 0.959 + 0.10 and 3.2 - (0.661 + 0.20) ns after the edge.
set_input_delay -clock clk_div -min 1.059 [get_ports {data[*]}]
set_input_delay -clock clk_div -max 2.339 [get_ports {data[*]}]

# Reset is asserted asynchronously and released through a two-stage
# synchroniser in each clock domain, which takes the metastability.
set_false_path -from [get_ports rst_n]

# ------------------------------------------------------------------------------
# word clock domain
# ------------------------------------------------------------------------------

if {[llength $word_clock_pin]} {
    create_generated_clock -name clk_word -source [get_ports clk_div] -divide_by 4 $word_clock_pin

    # The gearbox loads its word two clk_div cycles before clk_word rises and
    # holds it for two cycles after, so the crossing gets two clk_div periods
    # for setup and two for hold. Checked at one edge, the hold would draw
    # delay cells that the slow corner's latency, mixed into the flow's fast
    # corner, makes look needed.
    set_multicycle_path 2 -setup -start -from [get_clocks clk_div] -to [get_clocks clk_word]
    set_multicycle_path 3 -hold  -start -from [get_clocks clk_div] -to [get_clocks clk_word]

    # The bus master and the receivers of the lane codes and words run on the
    # forwarded clk_word. Each side is given 20% of its period for its own
    # clock-to-output, setup and wiring.
    set bus_delay [expr {0.2 * $clk_word_period}]
    set bus_inputs  [get_ports {addr[*] wdata[*] we}]
    set word_outputs [get_ports {rdata[*] boost[*] trim[*] word[*] ready}]
    set_input_delay  -clock clk_word -max $bus_delay $bus_inputs
    set_input_delay  -clock clk_word -min 0.0        $bus_inputs
    set_output_delay -clock clk_word -max $bus_delay $word_outputs
    set_output_delay -clock clk_word -min 0.0        $word_outputs
}
