* ==============================================================================
* trimdac.sp  behavioural stand-in of the offset trim DAC
* ==============================================================================
*
* Steers (code - 256) x 0.3125 uA between the first stage's loads, which is
* 0.25 mV an LSB at the LA input behind 1 kOhm and a gain of 2.5.

.subckt trimdac trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 outp outn vdd vss ibias
ribias   ibias    vss      10k
bcode    code     vss      v = u(v(trim0) - 0.6) + 2 * u(v(trim1) - 0.6) + 4 * u(v(trim2) - 0.6)
+ + 8 * u(v(trim3) - 0.6) + 16 * u(v(trim4) - 0.6) + 32 * u(v(trim5) - 0.6)
+ + 64 * u(v(trim6) - 0.6) + 128 * u(v(trim7) - 0.6) + 256 * u(v(trim8) - 0.6)
bp       vss      outp     i = (v(code) - 256) * 0.3125u
bn       outn     vss      i = (v(code) - 256) * 0.3125u
.ends trimdac
