* ==============================================================================
* aggressor.sp  neighbouring lane front end, bench part
* ==============================================================================
*
* An aggressor lane has its own pads and TIA on its own supply, loaded by a
* CTLE at code 4. Its bias currents come from ideal sources, because its bias
* block is not part of the victim lane. It is an edge lane of the array, so
* its cancelling capacitor toward the victim leaves through cancel and the
* other is tied to its own dummy input.

.subckt aggressor pad cancel vdd vss
xpad      pad        in        vdd vss rxpad
xpaddummy pad_dummy  in_dummy  vdd vss rxpad
xtia      in in_dummy cancel in_dummy tia_outp tia_outn vdd vss ib_tia tia
xctle     tia_outp tia_outn ctle_outp ctle_outn vss vss vdd vdd vss ib_ctle ctle
cload     ctle_outp  ctle_outn 30f
itia      vdd        ib_tia    50u
ictle     vdd        ib_ctle   50u
.ends aggressor
