| interface | p (V) | n (V) | headroom (mV) | least margin at |
|---|---|---|---|---|
| tia_in | 0.376 | 0.376 | 55.5 | xlane.xafe.xtia.xmotadiode |
| ctle_out | 0.895 | 0.895 | 62.0 | xlane.xafe.xctle.xmotasense |

Least margin at xlane.xafe.xtia.xmotadiode.
