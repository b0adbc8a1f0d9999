==============================================
CTLE noise share, second cut, attempt 4
==============================================

The budget is that of attempt 1 (architecture, section 11): at most 130 nArms at ss
and code 4, at most 1.2 pJ/bit at tt, and 11 dB at code 7 at every corner and
crossing.

Change: the split between bleed and load current moved toward the bleed, with the
loads 1.4 times larger, so the CTLE's low-frequency gain rose by 3 dB. Referred to
the input, the loads' noise falls as the gain rises, while the bleed, which carries
the current the loads give up, gains less noise than the loads lose. The circuit was
that of the third row of attempt 3's table (resistor tails of 2.9 um, Rdeg of 20 um),
with the loads at 5.6 um and the bleed at 13 units.

Runs as in attempt 3, at ss.

.. table:: Higher low-frequency gain (ss)

   ========== ====== ====== ====== ======= ======= ======= ======= =========
   loads (um) code 0 code 7 DC     share   bleed   loads   lane    TIA
              (dB)   (dB)   gain   (nArms) (nArms) (nArms) (nArms) bandwidth
                            (dB)                                   (GHz)
   ========== ====== ====== ====== ======= ======= ======= ======= =========
   4.0        -0.18  11.26  0.41   137.0   75.1    66.1    400.3   1.133
   5.6        -0.62  10.47  3.01   133.8   82.3    55.4    377.8   1.114
   ========== ====== ====== ====== ======= ======= ======= ======= =========

The share fell by 3 nArms only, while the larger loads brought the output pole down,
code 7 lost 0.8 dB and the TIA lost a further 1.7% of bandwidth. The lane figure
falls because code 4 lost boost, which is not a gain in noise. Not kept.
