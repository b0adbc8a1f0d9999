* ==============================================================================
* bias.sp  behavioural stand-in of the bias block
* ==============================================================================

.subckt bias iref ib_tia ib_ctle ib_la1 ib_la2 ib_la3 ib_trim vdd vss
riref    iref     vss      10k
itia     vdd      ib_tia   50u
ictle    vdd      ib_ctle  50u
ila1     vdd      ib_la1   50u
ila2     vdd      ib_la2   50u
ila3     vdd      ib_la3   50u
itrim    vdd      ib_trim  50u
.ends bias
