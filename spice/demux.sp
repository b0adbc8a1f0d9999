* ==============================================================================
* demux.sp  1:2 demultiplexer behind one slicer
* ==============================================================================

.subckt demux d clk rst_n q0 q1 vdd vss

* ------------------------------------------------------------------------------
* clock and reset buffers
* ------------------------------------------------------------------------------

xsclkn1 clkb clk   vss  vss sg13_lv_nmos w=0.75u l=0.13u ng=1  $ about 3 fF on the clock pin, drives 9 fF
xsclkp1 clkb clk   vdd  vdd sg13_lv_pmos w=1.5u  l=0.13u ng=1  $ 2:1 for equal edges
xsclkn2 clki clkb  vss  vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ 4 divider TG gates, 2 fF
xsclkp2 clki clkb  vdd  vdd sg13_lv_pmos w=1u    l=0.13u ng=1  $ 2:1

xsrstn  rst  rst_n vss  vss sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ reset is slow, smallest useful size
xsrstp  rst  rst_n vdd  vdd sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ 2:1

* ------------------------------------------------------------------------------
* divider (toggles on the rising edge, ck2 low in reset)
* ------------------------------------------------------------------------------

* Reset also gates the toggle input, so the master holds 0 when rst_n rises
* just after a clock edge. With the asynchronous clear alone, a master that
* sampled 1 before that edge races its keeper against the release.
xstogp1 togm ck2   vdd  vdd sg13_lv_pmos w=1.5u  l=0.13u ng=1  $ NOR2 series pair, 3x for one unit of drive
xstogp2 tog  rst   togm vdd sg13_lv_pmos w=1.5u  l=0.13u ng=1  $ as xstogp1
xstogn1 tog  ck2   vss  vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ unit pull-down
xstogn2 tog  rst   vss  vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ unit pull-down

* master, open while clk is low
xsdmin  tog  clkb  dm   vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ passes a latch node in 20 ps
xsdmip  tog  clki  dm   vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1  $ as xsdmin
xsdmbn1 dmb  dm    dmbn vss sg13_lv_nmos w=0.75u l=0.13u ng=1  $ NAND2 series pair, 1.5x
xsdmbn2 dmbn rst_n vss  vss sg13_lv_nmos w=0.75u l=0.13u ng=1  $ clears the master asynchronously
xsdmbp1 dmb  dm    vdd  vdd sg13_lv_pmos w=0.75u l=0.13u ng=1  $ NAND2 pull-up
xsdmbp2 dmb  rst_n vdd  vdd sg13_lv_pmos w=0.75u l=0.13u ng=1  $ NAND2 pull-up
xsdmfn  dmf  dmb   vss  vss sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ keeper, weak
xsdmfp  dmf  dmb   vdd  vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ keeper, weak
xsdmkn  dmf  clki  dm   vss sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ keeper gate, closed while the master is open
xsdmkp  dmf  clkb  dm   vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ as xsdmkn

* slave, open while clk is high
xsdsin  dmb  clki  ds   vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ as xsdmin
xsdsip  dmb  clkb  ds   vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1  $ as xsdmin
xsdsbp1 dsbm ds    vdd  vdd sg13_lv_pmos w=1.5u  l=0.13u ng=1  $ NOR2 series pair, 3x
xsdsbp2 dsb  rst   dsbm vdd sg13_lv_pmos w=1.5u  l=0.13u ng=1  $ as xsdsbp1
xsdsbn1 dsb  ds    vss  vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ unit pull-down
xsdsbn2 dsb  rst   vss  vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ clears the slave asynchronously
xsdsfn  dsf  dsb   vss  vss sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ keeper, weak
xsdsfp  dsf  dsb   vdd  vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ keeper, weak
xsdskn  dsf  clkb  ds   vss sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ keeper gate
xsdskp  dsf  clki  ds   vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ keeper gate

* divider outputs
xsck2bn ck2b dsb   vss  vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ a NAND input and ck2, 4 fF
xsck2bp ck2b dsb   vdd  vdd sg13_lv_pmos w=1u    l=0.13u ng=1  $ 2:1
xsck2n  ck2  ck2b  vss  vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ toggle NOR and a NAND input, 4 fF
xsck2p  ck2  ck2b  vdd  vdd sg13_lv_pmos w=1u    l=0.13u ng=1  $ 2:1

* ------------------------------------------------------------------------------
* gated clocks
* ------------------------------------------------------------------------------

* gx rises on the falling edge of clk with ck2 high, gy with ck2 low. The
* divider moves ck2 and ck2b at least three gates after clkb falls, while clkb
* still holds both NANDs high, so the gated clocks cannot glitch.
xsgxbn1 gxb  clkb  gxn  vss sg13_lv_nmos w=1u    l=0.13u ng=1  $ NAND2 series pair, 2x, 4 fF of TG gates
xsgxbn2 gxn  ck2   vss  vss sg13_lv_nmos w=1u    l=0.13u ng=1  $ as xsgxbn1
xsgxbp1 gxb  clkb  vdd  vdd sg13_lv_pmos w=1u    l=0.13u ng=1  $ NAND2 pull-up
xsgxbp2 gxb  ck2   vdd  vdd sg13_lv_pmos w=1u    l=0.13u ng=1  $ NAND2 pull-up
xsgxn   gx   gxb   vss  vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ 4 TG gates, 2 fF
xsgxp   gx   gxb   vdd  vdd sg13_lv_pmos w=1u    l=0.13u ng=1  $ 2:1

xsgybn1 gyb  clkb  gyn  vss sg13_lv_nmos w=1.5u  l=0.13u ng=1  $ NAND2 series pair, 8 TG gates and gy, 8 fF in 30 ps
xsgybn2 gyn  ck2b  vss  vss sg13_lv_nmos w=1.5u  l=0.13u ng=1  $ as xsgybn1
xsgybp1 gyb  clkb  vdd  vdd sg13_lv_pmos w=1.5u  l=0.13u ng=1  $ NAND2 pull-up
xsgybp2 gyb  ck2b  vdd  vdd sg13_lv_pmos w=1.5u  l=0.13u ng=1  $ NAND2 pull-up
xsgyn   gy   gyb   vss  vss sg13_lv_nmos w=1u    l=0.13u ng=1  $ 8 TG gates, 5 fF
xsgyp   gy   gyb   vdd  vdd sg13_lv_pmos w=2u    l=0.13u ng=1  $ 2:1

* ------------------------------------------------------------------------------
* first bit of the pair, sampled as gx rises
* ------------------------------------------------------------------------------

xsamin  d    gxb   am   vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ master gate, d sees two of these, about 3 fF
xsamip  d    gx    am   vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1  $ as xsamin
xsambn  amb  am    vss  vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ unit inverter
xsambp  amb  am    vdd  vdd sg13_lv_pmos w=1u    l=0.13u ng=1  $ 2:1
xsamfn  amf  amb   vss  vss sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ keeper, weak
xsamfp  amf  amb   vdd  vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ keeper, weak
xsamkn  amf  gx    am   vss sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ keeper gate
xsamkp  amf  gxb   am   vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ keeper gate
xsasin  amb  gx    as   vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ slave gate
xsasip  amb  gxb   as   vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1  $ slave gate
xsasbn  asb  as    vss  vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ unit inverter
xsasbp  asb  as    vdd  vdd sg13_lv_pmos w=1u    l=0.13u ng=1  $ 2:1
xsasfn  asf  asb   vss  vss sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ keeper, weak
xsasfp  asf  asb   vdd  vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ keeper, weak
xsaskn  asf  gxb   as   vss sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ keeper gate
xsaskp  asf  gx    as   vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ keeper gate

* ------------------------------------------------------------------------------
* pair alignment, both sampled as gy rises
* ------------------------------------------------------------------------------

* q0 takes the held first bit and drives the output
xsbmin  asb  gyb   bm   vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ master gate
xsbmip  asb  gy    bm   vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1  $ master gate
xsbmbn  bmb  bm    vss  vss sg13_lv_nmos w=0.75u l=0.13u ng=1  $ drives the wider slave gate, 3 fF
xsbmbp  bmb  bm    vdd  vdd sg13_lv_pmos w=1.5u  l=0.13u ng=1  $ 2:1
xsbmfn  bmf  bmb   vss  vss sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ keeper, weak
xsbmfp  bmf  bmb   vdd  vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ keeper, weak
xsbmkn  bmf  gy    bm   vss sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ keeper gate
xsbmkp  bmf  gyb   bm   vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ keeper gate
xsbsin  bmb  gy    bs   vss sg13_lv_nmos w=0.75u l=0.13u ng=1  $ slave gate, 4 fF of output gate in 30 ps
xsbsip  bmb  gyb   bs   vdd sg13_lv_pmos w=0.75u l=0.13u ng=1  $ as xsbsin
xsbsbn  q0   bs    vss  vss sg13_lv_nmos w=1u    l=0.13u ng=1  $ output, flip-flop D and 10 fF of wire in 30 ps
xsbsbp  q0   bs    vdd  vdd sg13_lv_pmos w=2u    l=0.13u ng=1  $ 2:1
xsbsfn  bsf  q0    vss  vss sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ keeper, weak
xsbsfp  bsf  q0    vdd  vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ keeper, weak
xsbskn  bsf  gyb   bs   vss sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ keeper gate
xsbskp  bsf  gy    bs   vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ keeper gate

* q1 takes the second bit straight from the input
xscmin  d    gyb   cm   vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ master gate
xscmip  d    gy    cm   vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1  $ master gate
xscmbn  cmb  cm    vss  vss sg13_lv_nmos w=0.75u l=0.13u ng=1  $ drives the wider slave gate, 3 fF
xscmbp  cmb  cm    vdd  vdd sg13_lv_pmos w=1.5u  l=0.13u ng=1  $ 2:1
xscmfn  cmf  cmb   vss  vss sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ keeper, weak
xscmfp  cmf  cmb   vdd  vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ keeper, weak
xscmkn  cmf  gy    cm   vss sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ keeper gate
xscmkp  cmf  gyb   cm   vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ keeper gate
xscsin  cmb  gy    cs   vss sg13_lv_nmos w=0.75u l=0.13u ng=1  $ slave gate, 4 fF of output gate in 30 ps
xscsip  cmb  gyb   cs   vdd sg13_lv_pmos w=0.75u l=0.13u ng=1  $ as xscsin
xscsbn  q1   cs    vss  vss sg13_lv_nmos w=1u    l=0.13u ng=1  $ output, flip-flop D and 10 fF of wire in 30 ps
xscsbp  q1   cs    vdd  vdd sg13_lv_pmos w=2u    l=0.13u ng=1  $ 2:1
xscsfn  csf  q1    vss  vss sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ keeper, weak
xscsfp  csf  q1    vdd  vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ keeper, weak
xscskn  csf  gyb   cs   vss sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ keeper gate
xscskp  csf  gy    cs   vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ keeper gate

.ends demux
