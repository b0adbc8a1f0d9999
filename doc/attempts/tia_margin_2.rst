========================
TIA margin, attempt 2
========================

The aim is the same as in attempt 1, a least headroom of at least 60 mV at ss at the
follower current sources.

Change: both followers (``xmfollowmain`` and ``xmfollowdummy``) 24 or 28 um wide in
place of 20 um, which lowers their source-gate voltage and with it the output, alone or
with the follower level divider raised to hold the output about 11 mV under that of
a1defe8. Schematic of a1defe8 with the change.

Runs: the commands of attempt 1. The table below gives the figures at ss.

.. table:: Follower widths at ss, schematic

   ======================= ========== ============= =============== ============== ===============
   follower, level divider output (V) margin (mV)   bandwidth (GHz) Zt (kOhm)      noise (nArms)
   ======================= ========== ============= =============== ============== ===============
   20u, 28.8u and 23.2u    0.857      53.1          1.1537          2.507          474.04
   24u, unchanged          0.838      72.8          1.1481          2.533          468.50
   28u, unchanged          0.822      88.5          1.1380          2.547          462.26
   24u, 27.8u and 24.2u    0.846      64.7          1.1476          2.526          469.74
   28u, 25.9u and 26.1u    0.845      64.9          1.1368          2.531          466.30
   ======================= ========== ============= =============== ============== ===============

Not kept. The wider gate adds overlap capacitance at the follower gate, one of the two
nodes that set the bandwidth, and costs 6 MHz at 24 um and 17 MHz at 28 um at ss,
which the extracted layout's 7 MHz over the bandwidth row cannot pay. The noise falls
by about 5 nArms for each 10 MHz lost, the rate of every other change to the band. At
28 um with the level unchanged the output drops 35 mV, and the CTLE's sense amplifier
(``xmotasense``) then sets the least headroom at 59.3 mV. The output at ff_hot_low
also falls with it, where 0.772 V stood against the CTLE's 0.75 V input window.
