* ==============================================================================
* la_stage.sp  behavioural stand-in of one limiting stage
* ==============================================================================
*
* Gain 2.5 limited at +-250 mV, differential, behind 1 kOhm per side.

.subckt la_stage inp inn outp outn vdd vss ibias
ribias   ibias    vss      10k
bp       drivep   vss      v = 0.9 + 0.125 * tanh(10 * (v(inp) - v(inn)))
bn       driven   vss      v = 0.9 - 0.125 * tanh(10 * (v(inp) - v(inn)))
rp       drivep   outp     1k
rn       driven   outn     1k
cp       outp     vss      40f
cn       outn     vss      40f
.ends la_stage
