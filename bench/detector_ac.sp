detector response
* ==============================================================================
* detector_ac.sp  detector loss at 1.25 GHz
* ==============================================================================

.include bench/detector.sp

vphoto photo 0 dc 0 ac 1
xdetector anode 0 photo detector
vshort anode 0 0

.control
ac dec 50 10meg 10g
let response = -i(vshort) / 1m
let drift = 2 * v(xdetector.drift)
let tail = 2 * v(xdetector.tail9)
meas ac response_125 find vdb(response) at=1.25g
meas ac response_dc find vdb(response) at=10meg
let loss = response_dc - response_125
echo "detector_loss_db = $&loss"
set wr_singlescale
set wr_vecnames
wrdata detector_ac.txt mag(response) mag(drift) mag(tail)

* CPU time, read by the bench's post script
rusage all
.endc
.end
