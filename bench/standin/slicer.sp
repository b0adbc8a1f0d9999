* ==============================================================================
* slicer.sp  behavioural stand-in of the slicer
* ==============================================================================
*
* Two sample-and-holds in series: the first tracks while clk is low, the
* second while it is high, so q settles just after the rising edge and holds
* for the whole period. A buffer between them keeps the second from sharing
* charge with the first.

.subckt slicer inp inn clk q qb vdd vss
eclki    clki     vss      clk vss 1
bdiff    diff     vss      v = v(inp) - v(inn)
strack   diff     hold1    vdd clki switch
chold1   hold1    vss      10f
bbuffer  buffer   vss      v = v(hold1)
shold    buffer   hold2    clki vss switch
chold2   hold2    vss      10f
bq       driveq   vss      v = 0.5 * v(vdd) * (1 + tanh(v(hold2) / 1m))
bqb      driveqb  vss      v = 0.5 * v(vdd) * (1 - tanh(v(hold2) / 1m))
rq       driveq   q        1k
rqb      driveqb  qb       1k
cq       q        vss      5f
cqb      qb       vss      5f
.model switch sw vt=0.6 vh=0.05 ron=1k roff=1e12
.ends slicer
