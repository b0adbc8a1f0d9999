* ==============================================================================
* tia.sp  behavioural stand-in of the TIA
* ==============================================================================
*
* The input is held at 0.4 V behind 100 Ohm. The output is 2.5 kOhm times the
* input current behind a 1 GHz pole, less its mean over 1 ms, which stands in
* for the sink loop.

.subckt tia in in_dummy cancel_a cancel_b outp outn vdd vss ibias

* input
rin      in       sense    100
vin      sense    vss      0.4
rdummy   in_dummy dsense   100
vdummy   dsense   vss      0.4
cdummy   in_dummy vss      150f
ribias   ibias    vss      10k

* cancelling ports, loaded only
ccancela cancel_a vss      10f
ccancelb cancel_b vss      10f

* mean and signal
bmean    vss      mean     i = i(vin)
rmean    mean     vss      1k
cmean    mean     vss      1u
bsignal  vss      signal   i = i(vin)
rsignal  signal   vss      1k
csignal  signal   vss      159f

* outputs
bp       drivep   vss      v = 0.8 + 2.5 * (v(signal) - v(mean))
rp       drivep   outp     100
bn       driven   vss      v = 0.8
rn       driven   outn     100
.ends tia
