==============================================
CTLE noise share, second cut, attempt 5
==============================================

The budget is that of attempt 1 (architecture, section 11): at most 130 nArms at ss
and code 4, with noise coming first at no more than the first cut's 1.662 pJ/bit when
both budgets can't be met.

Change: more current. The circuit of attempt 2's first row (MOSFET tails, one trim
device under split Rdeg) was scaled to 2.4 and 2.8 mA at ss, the second near the
first cut's energy, and each size was tuned back to unity gain, code 4 at 5.7 dB and
code 7 at 12 dB. Runs as in attempt 1, at ss.

.. table:: Current scaled (ss)

   ===== ===== ===== ==== ====== ======= ======= =======
   CTLE  tails bleed Rdeg code 7 share   lane    bleed
   (mA)  units units (um) (dB)   (nArms) (nArms) (nArms)
   ===== ===== ===== ==== ====== ======= ======= =======
   2.014 18    10    2.37 11.98  163.4   432.2   77.1
   2.403 21    13    2.10 12.05  159.3   430.0   79.0
   2.794 24    16    1.89 12.08  155.4   429.4   79.9
   ===== ===== ===== ==== ====== ======= ======= =======

The pair's width is held by the TIA's bandwidth, so its gm grows slower than its
current, and the loads, fixed by unity gain, take no more of it. The added current
goes to the bleed, whose noise grows with it. 39% more current bought 8 nArms. Not
kept.
