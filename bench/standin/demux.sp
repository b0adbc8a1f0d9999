* ==============================================================================
* demux.sp  behavioural stand-in of the 1:2 demultiplexer
* ==============================================================================
*
* On falling clock edges: the divider toggles, the first bit is held, and on
* every second edge both bits move to q0 and q1 together.

.subckt demux d clk rst_n q0 q1 vdd vss
ain     [d clk rst_n]           [dd dclk drst]   sadc
aclkb   dclk                    dclkb            sinv
areset  drst                    dreset           sinv
adiv    divb dclkb NULL dreset  div divb         sdff
afirst  dd dclkb NULL dreset    first firstb     sdff

* hold q0 and q1 unless the divider is high
adivn   div                     divn             sinv
a0keep  [divn q0d]              keep0            sand
a0take  [div first]             take0            sand
a0mux   [keep0 take0]           next0            sor
a1keep  [divn q1d]              keep1            sand
a1take  [div dd]                take1            sand
a1mux   [keep1 take1]           next1            sor
aq0     next0 dclkb NULL dreset q0d q0b          sdff
aq1     next1 dclkb NULL dreset q1d q1b          sdff
aout    [q0d q1d]               [q0 q1]          sdac
.ends demux
