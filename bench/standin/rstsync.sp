* ==============================================================================
* rstsync.sp  behavioural stand-in of the reset synchroniser
* ==============================================================================

.subckt rstsync rst_n clk0 clk1 clk2 clk3 rst0_n rst1_n rst2_n rst3_n vdd vss
ain     [rst_n clk0 clk1 clk2 clk3] [drst dclk0 dclk1 dclk2 dclk3] sadc
areset  drst                    dreset           sinv
aone    dreset                  one              sinv
async   one dclk0 NULL dreset   meta metab       sdff
a0      meta dclk0 NULL dreset  r0 r0b           sdff
a1      r0 dclk1 NULL dreset    r1 r1b           sdff
a2      r1 dclk2 NULL dreset    r2 r2b           sdff
a3      r2 dclk3 NULL dreset    r3 r3b           sdff
aout    [r0 r1 r2 r3]           [rst0_n rst1_n rst2_n rst3_n] sdac
.ends rstsync
