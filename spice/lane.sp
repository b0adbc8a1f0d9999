* ==============================================================================
* lane.sp  receive lane, pads to 8-bit words
* ==============================================================================

.subckt lane pd_in pd_dummy cancel_a cancel_b clk0 clk1 clk2 clk3 rst_n boost0 boost1 boost2
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 iref
+ data0 data1 data2 data3 data4 data5 data6 data7 clk_div vdd vss

xbias     iref ib_tia ib_ctle ib_la1 ib_la2 ib_la3 ib_trim vdd vss bias

xafe      pd_in pd_dummy cancel_a cancel_b boost0 boost1 boost2
+         trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8
+         slicer_inp slicer_inn vdd vss ib_tia ib_ctle ib_la1 ib_la2 ib_la3 ib_trim afe

* quarter-rate slicers
xslicer0  slicer_inp slicer_inn clk0 bit0 bitb0 vdd vss slicer
xslicer1  slicer_inp slicer_inn clk1 bit1 bitb1 vdd vss slicer
xslicer2  slicer_inp slicer_inn clk2 bit2 bitb2 vdd vss slicer
xslicer3  slicer_inp slicer_inn clk3 bit3 bitb3 vdd vss slicer

* reset release in clock order
xrstsync  rst_n clk0 clk1 clk2 clk3 rst0_n rst1_n rst2_n rst3_n vdd vss rstsync

* 1:2 demultiplexers, data0 earliest
xdemux0   bit0 clk0 rst0_n data0 data4 vdd vss demux
xdemux1   bit1 clk1 rst1_n data1 data5 vdd vss demux
xdemux2   bit2 clk2 rst2_n data2 data6 vdd vss demux
xdemux3   bit3 clk3 rst3_n data3 data7 vdd vss demux

xclkdiv   clk3 rst3_n clk_div vdd vss clkdiv

.ends lane
