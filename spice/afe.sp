* ==============================================================================
* afe.sp  analog front end, pads to slicer inputs
* ==============================================================================

.subckt afe pd_in pd_dummy cancel_a cancel_b boost0 boost1 boost2
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8
+ outp outn vdd vss ib_tia ib_ctle ib_la1 ib_la2 ib_la3 ib_trim

xpad      pd_in      tia_in    vdd vss rxpad
xpaddummy pd_dummy   tia_dummy vdd vss rxpad

xtia      tia_in tia_dummy cancel_a cancel_b tia_outp tia_outn vdd vss ib_tia tia
xctle     tia_outp tia_outn ctle_outp ctle_outn boost0 boost1 boost2 vdd vss ib_ctle ctle
xla       ctle_outp ctle_outn outp outn
+         trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8
+         vdd vss ib_la1 ib_la2 ib_la3 ib_trim la

.ends afe
