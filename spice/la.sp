* ==============================================================================
* la.sp  three-stage limiting amplifier with offset trim
* ==============================================================================

.subckt la inp inn outp outn
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8
+ vdd vss ib_la1 ib_la2 ib_la3 ib_trim

xstage1   inp       inn       out1p     out1n     vdd vss ib_la1  la_stage

* Two units drive stage 3, whose three units and neutralisation load a single
* unit enough that its delay follows the data. With one unit the lane's eye at
* ss lost 0.06 UI here, which the model's single tanh and pole cannot follow.
xstage2   out1p     out1n     out2p     out2n     vdd vss ib_la2  la_stage
+         scale=2

* Three units drive the four slicers, which take about 250 fF a side while two
* of them evaluate. 16 fF of neutralisation a unit, 2.3 times the overlap of
* the pair, holds the load on stage 2 to 49 to 66 fF at 1 GHz. Its excess puts
* -0.12 to -0.24 mS on stage 2 there, which gives stage 2 at most 1 dB of
* peaking (ss_cold), and the last stage's roll-off absorbs it.
xstage3   out2p     out2n     outp      outn      vdd vss ib_la3  la_stage
+         scale=3 neutral=1.6

xtrim     trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8
+         out1p     out1n     vdd vss ib_trim trimdac

.ends la
