* ==============================================================================
* clkdiv.sp  word clock, clk3 divided by two
* ==============================================================================

.subckt clkdiv clk rst_n clk_div vdd vss

* ------------------------------------------------------------------------------
* clock and reset buffers
* ------------------------------------------------------------------------------

xsclkn1 clkb    clk   vss  vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ about 2 fF on the clock pin
xsclkp1 clkb    clk   vdd  vdd sg13_lv_pmos w=1u    l=0.13u ng=1  $ 2:1 for equal edges
xsclkn2 clki    clkb  vss  vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ 4 TG gates, 3 fF
xsclkp2 clki    clkb  vdd  vdd sg13_lv_pmos w=1u    l=0.13u ng=1  $ 2:1

xsrstn  rst     rst_n vss  vss sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ reset is slow, smallest useful size
xsrstp  rst     rst_n vdd  vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ 2:1

* ------------------------------------------------------------------------------
* divider (toggles on the rising edge, low in reset)
* ------------------------------------------------------------------------------

* Reset gates the toggle input as well as clearing both latches, so the first
* rising edge of clk_div is the first clk3 edge after the release.
xstogp1 togm    dsb   vdd  vdd sg13_lv_pmos w=1.5u  l=0.13u ng=1  $ NOR2 series pair, 3x for one unit of drive
xstogp2 tog     rst   togm vdd sg13_lv_pmos w=1.5u  l=0.13u ng=1  $ as xstogp1
xstogn1 tog     dsb   vss  vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ unit pull-down
xstogn2 tog     rst   vss  vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ unit pull-down

* master, open while clk is low
xsdmin  tog     clkb  dm   vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ passes a latch node in 20 ps
xsdmip  tog     clki  dm   vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1  $ as xsdmin
xsdmbn1 dmb     dm    dmbn vss sg13_lv_nmos w=0.75u l=0.13u ng=1  $ NAND2 series pair, 1.5x
xsdmbn2 dmbn    rst_n vss  vss sg13_lv_nmos w=0.75u l=0.13u ng=1  $ clears the master asynchronously
xsdmbp1 dmb     dm    vdd  vdd sg13_lv_pmos w=0.75u l=0.13u ng=1  $ NAND2 pull-up
xsdmbp2 dmb     rst_n vdd  vdd sg13_lv_pmos w=0.75u l=0.13u ng=1  $ NAND2 pull-up
xsdmfn  dmf     dmb   vss  vss sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ keeper, weak
xsdmfp  dmf     dmb   vdd  vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ keeper, weak
xsdmkn  dmf     clki  dm   vss sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ keeper gate, closed while the master is open
xsdmkp  dmf     clkb  dm   vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ as xsdmkn

* slave, open while clk is high
xsdsin  dmb     clki  ds   vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ as xsdmin
xsdsip  dmb     clkb  ds   vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1  $ as xsdmin
xsdsbp1 dsbm    ds    vdd  vdd sg13_lv_pmos w=1.5u  l=0.13u ng=1  $ NOR2 series pair, 3x
xsdsbp2 dsb     rst   dsbm vdd sg13_lv_pmos w=1.5u  l=0.13u ng=1  $ as xsdsbp1
xsdsbn1 dsb     ds    vss  vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ unit pull-down
xsdsbn2 dsb     rst   vss  vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ clears the slave asynchronously
xsdsfn  dsf     dsb   vss  vss sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ keeper, weak
xsdsfp  dsf     dsb   vdd  vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ keeper, weak
xsdskn  dsf     clkb  ds   vss sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ keeper gate
xsdskp  dsf     clki  ds   vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ keeper gate

* ------------------------------------------------------------------------------
* output driver
* ------------------------------------------------------------------------------

* eight flip-flop clock pins (2.5 fF each) and 20 fF of wire, 40 fF in all
xsdrv1n divb    dsb   vss  vss sg13_lv_nmos w=0.75u l=0.13u ng=1  $ 7 fF of driver gate, taper of 4
xsdrv1p divb    dsb   vdd  vdd sg13_lv_pmos w=1.5u  l=0.13u ng=1  $ 2:1
xsdrv2n clk_div divb  vss  vss sg13_lv_nmos w=2u    l=0.13u ng=2  $ 40 fF, under 90 ps 20-80% at ss
xsdrv2p clk_div divb  vdd  vdd sg13_lv_pmos w=4u    l=0.13u ng=2  $ 2:1

.ends clkdiv
