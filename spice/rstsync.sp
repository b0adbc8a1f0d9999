* ==============================================================================
* rstsync.sp  reset release in clock phase order
* ==============================================================================

.subckt rstsync rst_n clk0 clk1 clk2 clk3 rst0_n rst1_n rst2_n rst3_n vdd vss

* ------------------------------------------------------------------------------
* clock buffers
* ------------------------------------------------------------------------------

xsckb0n ckb0   clk0   vss vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ about 2 fF on the clock pin
xsckb0p ckb0   clk0   vdd vdd sg13_lv_pmos w=1u    l=0.13u ng=1  $ 2:1 for equal edges
xscki0n cki0   ckb0   vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1  $ two flip-flops, 6 fF of TG gates
xscki0p cki0   ckb0   vdd vdd sg13_lv_pmos w=1.5u  l=0.13u ng=1  $ 2:1
xsckb1n ckb1   clk1   vss vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ as xsckb0n
xsckb1p ckb1   clk1   vdd vdd sg13_lv_pmos w=1u    l=0.13u ng=1  $ 2:1
xscki1n cki1   ckb1   vss vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ one flip-flop, 3 fF
xscki1p cki1   ckb1   vdd vdd sg13_lv_pmos w=1u    l=0.13u ng=1  $ 2:1
xsckb2n ckb2   clk2   vss vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ as xsckb0n
xsckb2p ckb2   clk2   vdd vdd sg13_lv_pmos w=1u    l=0.13u ng=1  $ 2:1
xscki2n cki2   ckb2   vss vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ one flip-flop, 3 fF
xscki2p cki2   ckb2   vdd vdd sg13_lv_pmos w=1u    l=0.13u ng=1  $ 2:1
xsckb3n ckb3   clk3   vss vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ as xsckb0n
xsckb3p ckb3   clk3   vdd vdd sg13_lv_pmos w=1u    l=0.13u ng=1  $ 2:1
xscki3n cki3   ckb3   vss vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ one flip-flop, 3 fF
xscki3p cki3   ckb3   vdd vdd sg13_lv_pmos w=1u    l=0.13u ng=1  $ 2:1

* ------------------------------------------------------------------------------
* flip-flops, cleared while rst_n is low
* ------------------------------------------------------------------------------

* Each output must be settled in the next stage's master within the 0.4 ns
* between phases, with 0.14 ns to spare at ss. The output is therefore one
* strong inverter behind the slave gate, and the clear acts through the two
* NANDs, which are off the data path.

* first synchroniser stage on clk0, may go metastable
xsm1in  vdd    ckb0   m1  vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ master gate, open while the clock is low
xsm1ip  vdd    cki0   m1  vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1  $ master gate, 30 ps into 4 fF
xsm1bn1 mb1    m1     mn1 vss sg13_lv_nmos w=1.5u  l=0.13u ng=1  $ NAND2 series pair, 2x, 4 fF of slave gate
xsm1bn2 mn1    rst_n  vss vss sg13_lv_nmos w=1.5u  l=0.13u ng=1  $ as xsm1bn1
xsm1bp1 mb1    m1     vdd vdd sg13_lv_pmos w=1.5u  l=0.13u ng=1  $ NAND2 pull-up
xsm1bp2 mb1    rst_n  vdd vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1  $ holds mb high in reset, not timed
xsm1fn  mf1    mb1    vss vss sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ keeper, weak
xsm1fp  mf1    mb1    vdd vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ keeper, weak
xsm1kn  mf1    cki0   m1  vss sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ keeper gate
xsm1kp  mf1    ckb0   m1  vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ keeper gate
xss1in  mb1    cki0   s1  vss sg13_lv_nmos w=1u    l=0.13u ng=1  $ slave gate, open while the clock is high, 30 ps into 7 fF
xss1ip  mb1    ckb0   s1  vdd sg13_lv_pmos w=1u    l=0.13u ng=1  $ as xss1in
xss1qn  sync   s1     vss vss sg13_lv_nmos w=1.5u  l=0.13u ng=1  $ output, 15 fF of reset route and loads in 30 ps
xss1qp  sync   s1     vdd vdd sg13_lv_pmos w=3u    l=0.13u ng=1  $ 2:1
xss1fn1 sf1    sync   sn1 vss sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ keeper NAND, weak
xss1fn2 sn1    rst_n  vss vss sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ keeper NAND, weak
xss1fp1 sf1    sync   vdd vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ keeper NAND, weak
xss1fp2 sf1    rst_n  vdd vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ sets s high in reset while the clock is low
xss1kn  sf1    ckb0   s1  vss sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ keeper gate
xss1kp  sf1    cki0   s1  vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ keeper gate

* second stage on clk0, 1.6 ns to resolve
xsm2in  sync   ckb0   m2  vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ as xsm1in
xsm2ip  sync   cki0   m2  vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1  $ as xsm1in
xsm2bn1 mb2    m2     mn2 vss sg13_lv_nmos w=1.5u  l=0.13u ng=1  $ as xsm1bn1
xsm2bn2 mn2    rst_n  vss vss sg13_lv_nmos w=1.5u  l=0.13u ng=1  $ as xsm1bn1
xsm2bp1 mb2    m2     vdd vdd sg13_lv_pmos w=1.5u  l=0.13u ng=1  $ as xsm1bp1
xsm2bp2 mb2    rst_n  vdd vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1  $ as xsm1bp2
xsm2fn  mf2    mb2    vss vss sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ keeper, weak
xsm2fp  mf2    mb2    vdd vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ keeper, weak
xsm2kn  mf2    cki0   m2  vss sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ keeper gate
xsm2kp  mf2    ckb0   m2  vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ keeper gate
xss2in  mb2    cki0   s2  vss sg13_lv_nmos w=1u    l=0.13u ng=1  $ as xss1in
xss2ip  mb2    ckb0   s2  vdd sg13_lv_pmos w=1u    l=0.13u ng=1  $ as xss1in
xss2qn  rst0_n s2     vss vss sg13_lv_nmos w=1.5u  l=0.13u ng=1  $ as xss1qn
xss2qp  rst0_n s2     vdd vdd sg13_lv_pmos w=3u    l=0.13u ng=1  $ 2:1
xss2fn1 sf2    rst0_n sn2 vss sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ keeper NAND, weak
xss2fn2 sn2    rst_n  vss vss sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ keeper NAND, weak
xss2fp1 sf2    rst0_n vdd vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ keeper NAND, weak
xss2fp2 sf2    rst_n  vdd vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ as xss1fp2
xss2kn  sf2    ckb0   s2  vss sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ keeper gate
xss2kp  sf2    cki0   s2  vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ keeper gate

* clk1 stage
xsm3in  rst0_n ckb1   m3  vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ as xsm1in
xsm3ip  rst0_n cki1   m3  vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1  $ as xsm1in
xsm3bn1 mb3    m3     mn3 vss sg13_lv_nmos w=1.5u  l=0.13u ng=1  $ as xsm1bn1
xsm3bn2 mn3    rst_n  vss vss sg13_lv_nmos w=1.5u  l=0.13u ng=1  $ as xsm1bn1
xsm3bp1 mb3    m3     vdd vdd sg13_lv_pmos w=1.5u  l=0.13u ng=1  $ as xsm1bp1
xsm3bp2 mb3    rst_n  vdd vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1  $ as xsm1bp2
xsm3fn  mf3    mb3    vss vss sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ keeper, weak
xsm3fp  mf3    mb3    vdd vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ keeper, weak
xsm3kn  mf3    cki1   m3  vss sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ keeper gate
xsm3kp  mf3    ckb1   m3  vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ keeper gate
xss3in  mb3    cki1   s3  vss sg13_lv_nmos w=1u    l=0.13u ng=1  $ as xss1in
xss3ip  mb3    ckb1   s3  vdd sg13_lv_pmos w=1u    l=0.13u ng=1  $ as xss1in
xss3qn  rst1_n s3     vss vss sg13_lv_nmos w=1.5u  l=0.13u ng=1  $ as xss1qn
xss3qp  rst1_n s3     vdd vdd sg13_lv_pmos w=3u    l=0.13u ng=1  $ 2:1
xss3fn1 sf3    rst1_n sn3 vss sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ keeper NAND, weak
xss3fn2 sn3    rst_n  vss vss sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ keeper NAND, weak
xss3fp1 sf3    rst1_n vdd vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ keeper NAND, weak
xss3fp2 sf3    rst_n  vdd vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ as xss1fp2
xss3kn  sf3    ckb1   s3  vss sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ keeper gate
xss3kp  sf3    cki1   s3  vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ keeper gate

* clk2 stage
xsm4in  rst1_n ckb2   m4  vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ as xsm1in
xsm4ip  rst1_n cki2   m4  vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1  $ as xsm1in
xsm4bn1 mb4    m4     mn4 vss sg13_lv_nmos w=1.5u  l=0.13u ng=1  $ as xsm1bn1
xsm4bn2 mn4    rst_n  vss vss sg13_lv_nmos w=1.5u  l=0.13u ng=1  $ as xsm1bn1
xsm4bp1 mb4    m4     vdd vdd sg13_lv_pmos w=1.5u  l=0.13u ng=1  $ as xsm1bp1
xsm4bp2 mb4    rst_n  vdd vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1  $ as xsm1bp2
xsm4fn  mf4    mb4    vss vss sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ keeper, weak
xsm4fp  mf4    mb4    vdd vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ keeper, weak
xsm4kn  mf4    cki2   m4  vss sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ keeper gate
xsm4kp  mf4    ckb2   m4  vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ keeper gate
xss4in  mb4    cki2   s4  vss sg13_lv_nmos w=1u    l=0.13u ng=1  $ as xss1in
xss4ip  mb4    ckb2   s4  vdd sg13_lv_pmos w=1u    l=0.13u ng=1  $ as xss1in
xss4qn  rst2_n s4     vss vss sg13_lv_nmos w=1.5u  l=0.13u ng=1  $ as xss1qn
xss4qp  rst2_n s4     vdd vdd sg13_lv_pmos w=3u    l=0.13u ng=1  $ 2:1
xss4fn1 sf4    rst2_n sn4 vss sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ keeper NAND, weak
xss4fn2 sn4    rst_n  vss vss sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ keeper NAND, weak
xss4fp1 sf4    rst2_n vdd vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ keeper NAND, weak
xss4fp2 sf4    rst_n  vdd vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ as xss1fp2
xss4kn  sf4    ckb2   s4  vss sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ keeper gate
xss4kp  sf4    cki2   s4  vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ keeper gate

* clk3 stage
xsm5in  rst2_n ckb3   m5  vss sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ as xsm1in
xsm5ip  rst2_n cki3   m5  vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1  $ as xsm1in
xsm5bn1 mb5    m5     mn5 vss sg13_lv_nmos w=1.5u  l=0.13u ng=1  $ as xsm1bn1
xsm5bn2 mn5    rst_n  vss vss sg13_lv_nmos w=1.5u  l=0.13u ng=1  $ as xsm1bn1
xsm5bp1 mb5    m5     vdd vdd sg13_lv_pmos w=1.5u  l=0.13u ng=1  $ as xsm1bp1
xsm5bp2 mb5    rst_n  vdd vdd sg13_lv_pmos w=0.5u  l=0.13u ng=1  $ as xsm1bp2
xsm5fn  mf5    mb5    vss vss sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ keeper, weak
xsm5fp  mf5    mb5    vdd vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ keeper, weak
xsm5kn  mf5    cki3   m5  vss sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ keeper gate
xsm5kp  mf5    ckb3   m5  vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ keeper gate
xss5in  mb5    cki3   s5  vss sg13_lv_nmos w=1u    l=0.13u ng=1  $ as xss1in
xss5ip  mb5    ckb3   s5  vdd sg13_lv_pmos w=1u    l=0.13u ng=1  $ as xss1in
xss5qn  rst3_n s5     vss vss sg13_lv_nmos w=1.5u  l=0.13u ng=1  $ as xss1qn
xss5qp  rst3_n s5     vdd vdd sg13_lv_pmos w=3u    l=0.13u ng=1  $ 2:1
xss5fn1 sf5    rst3_n sn5 vss sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ keeper NAND, weak
xss5fn2 sn5    rst_n  vss vss sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ keeper NAND, weak
xss5fp1 sf5    rst3_n vdd vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ keeper NAND, weak
xss5fp2 sf5    rst_n  vdd vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ as xss1fp2
xss5kn  sf5    ckb3   s5  vss sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ keeper gate
xss5kp  sf5    cki3   s5  vdd sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ keeper gate

.ends rstsync
