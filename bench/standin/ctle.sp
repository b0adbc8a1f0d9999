* ==============================================================================
* ctle.sp  behavioural stand-in of the CTLE
* ==============================================================================
*
* A zero at 300 MHz and poles at 300 MHz / boost and 4 GHz, with a boost of
* 1.5 + code dB steps fixed at about 9.5 dB whatever the code.

.subckt ctle inp inn outp outn boost0 boost1 boost2 vdd vss ibias
ribias   ibias    vss      10k
bin      x        vss      v = v(inp) - v(inn)
rlow     x        low      1k
clow     low      vss      530.5f
bpeak    peak     vss      v = v(low) + 3.0 * (v(x) - v(low))
rpole    peak     pole     1k
cpole    pole     vss      39.8f
bp       drivep   vss      v = 0.9 + 0.5 * v(pole)
bn       driven   vss      v = 0.9 - 0.5 * v(pole)
rp       drivep   outp     200
rn       driven   outn     200
.ends ctle
