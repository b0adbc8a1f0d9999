* ==============================================================================
* clkdiv.sp  behavioural stand-in of the clock divider
* ==============================================================================
*
* Reset sets the divider high, so its first rise comes two clk3 edges after
* the release and clk_div rises ahead of the demux pairs, not among them.

.subckt clkdiv clk rst_n clk_div vdd vss
ain     [clk rst_n]             [dclk drst]      sadc
areset  drst                    dset             sinv
adiv    divb dclk dset NULL     div divb         sdff
aout    [div]                   [clk_div]        sdac
.ends clkdiv
