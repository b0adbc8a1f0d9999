| interface | p (V) | n (V) | headroom (mV) | least margin at |
|---|---|---|---|---|
| tia_in | 0.381 | 0.381 | 91.3 | xlane.xafe.xtia.xmotadiode |
| ctle_out | 0.943 | 0.943 | 137.0 | xlane.xafe.xctle.xmotasense |

Least margin at xlane.xafe.xtia.xmotadiode.
