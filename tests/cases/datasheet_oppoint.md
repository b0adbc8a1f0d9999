| interface | p (V) | n (V) | headroom (mV) | least margin at |
|---|---|---|---|---|
| tia_in | 0.381 | 0.381 | 83 | xlane.xafe.xtia.xmotadiode |
| ctle_out | 0.925 | 0.925 | 91 | xlane.xafe.xctle.xmotasense |

Least margin 83 mV at xlane.xafe.xtia.xmotadiode.
