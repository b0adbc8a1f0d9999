| interface | p (V) | n (V) | headroom (mV) | least margin at |
|---|---|---|---|---|
| tia_in | 0.377 | 0.377 | 110.1 | xlane.xafe.xtia.xmotadiode |
| ctle_out | 0.990 | 0.990 | 122.0 | xlane.xafe.xctle.xmotasense |

Least margin at xlane.xafe.xtia.xmotadiode.
