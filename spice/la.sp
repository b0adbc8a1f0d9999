* ==============================================================================
* la.sp  three-stage limiting amplifier with offset trim
* ==============================================================================

.subckt la inp inn outp outn
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8
+ vdd vss ib_la1 ib_la2 ib_la3 ib_trim

xstage1   inp       inn       out1p     out1n     vdd vss ib_la1  la_stage
xstage2   out1p     out1n     out2p     out2n     vdd vss ib_la2  la_stage
xstage3   out2p     out2n     outp      outn      vdd vss ib_la3  la_stage

xtrim     trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8
+         out1p     out1n     vdd vss ib_trim trimdac

.ends la
