* ==============================================================================
* detector.sp  spatially modulated light detector, bench model
* ==============================================================================
*
* v(photo) in volts is the photocurrent in milliamps. Half of it is drift
* current behind a 5 GHz pole, half is diffusion current through a ten-section
* RC line whose total time constant (0.608 ns) puts the sum 5.0 dB below DC at
* 1.25 GHz. The photocurrent leaves through the anode. Model resistors are
* noiseless, because they stand for carrier transport, not for resistors.

.subckt detector anode cathode photo

* junction
cjunction anode cathode 150f

* drift half, 5 GHz pole
gdrift    0        drift    photo 0  0.5m
rdrift    drift    0        1k       noisy=0
cdrift    drift    0        31.83f
gdriftout cathode  anode    drift 0  1m

* diffusion half, 10 x (1 kOhm, 6.08 fF)
gdiffuse  0        tail0    photo 0  0.5m
ctail0    tail0    0        6.08f
rtail0    tail0    tail1    1k       noisy=0
ctail1    tail1    0        6.08f
rtail1    tail1    tail2    1k       noisy=0
ctail2    tail2    0        6.08f
rtail2    tail2    tail3    1k       noisy=0
ctail3    tail3    0        6.08f
rtail3    tail3    tail4    1k       noisy=0
ctail4    tail4    0        6.08f
rtail4    tail4    tail5    1k       noisy=0
ctail5    tail5    0        6.08f
rtail5    tail5    tail6    1k       noisy=0
ctail6    tail6    0        6.08f
rtail6    tail6    tail7    1k       noisy=0
ctail7    tail7    0        6.08f
rtail7    tail7    tail8    1k       noisy=0
ctail8    tail8    0        6.08f
rtail8    tail8    tail9    1k       noisy=0
ctail9    tail9    0        6.08f
rtail9    tail9    tailend  1k       noisy=0
vtail     tailend  0        0
fdiffuse  cathode  anode    vtail    1

.ends detector
