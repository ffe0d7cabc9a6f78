.subckt clock_tree inp inn muxp muxn srp srn divp divn vbn vcc vss

* MUX BRANCH STAGE
xrmp vcc mp vss rppd w=2u l=1.674u   $ 250 ohm, 300 mV at 1.2 mA
xrmn vcc mn vss rppd w=2u l=1.674u   $ 250 ohm
xqm1 mn inp mt vss npn13G2 Nx=2   $ 1.2 mA
xqm2 mp inn mt vss npn13G2 Nx=2   $ 1.2 mA
xrme mt ms vss rppd w=2u l=4.92u   $ 670 ohm keeps the lv tail below 1.2 V
xmmt ms vbn vss vss sg13_lv_nmos w=48u l=0.5u ng=12   $ 1.2 mA tail, twelve 4 um fingers

* MUX BRANCH FOLLOWERS
xqfmp vcc mp muxp vss npn13G2 Nx=2   $ 1.5 mA into the mux block's clock buffer
xqfmn vcc mn muxn vss npn13G2 Nx=2   $ 1.5 mA
xrfmp muxp fmp vss rppd w=2u l=3.49u   $ 480 ohm puts the follower sink drain near 0.75 V
xrfmn muxn fmn vss rppd w=2u l=3.49u   $ 480 ohm
xmfmp fmp vbn vss vss sg13_lv_nmos w=60u l=0.5u ng=15   $ 1.5 mA
xmfmn fmn vbn vss vss sg13_lv_nmos w=60u l=0.5u ng=15   $ 1.5 mA

* SHIFT REGISTER BRANCH FIRST STAGE
xrap vcc ap vss rppd w=2u l=1.674u   $ 250 ohm
xran vcc an vss rppd w=2u l=1.674u   $ 250 ohm
xqa1 an inp at vss npn13G2 Nx=2   $ 1.2 mA
xqa2 ap inn at vss npn13G2 Nx=2   $ 1.2 mA
xrae at as vss rppd w=2u l=4.92u   $ 670 ohm
xmat as vbn vss vss sg13_lv_nmos w=48u l=0.5u ng=12   $ 1.2 mA tail, twelve 4 um fingers

* SHIFT REGISTER BRANCH TRIM
* This load sets how far the SR clock lags the mux block's latch clock at the latches. The lag
* sits in the middle third of the window in which E0 and O0 reach the mux block's latches at
* every corner (doc/skew_sweep.md). Each fF moves it by 0.14 ps at fast and 0.19 ps at slow.
xtap ap vcc cap_cmim w=3u l=3u   $ 14 fF
xtan an vcc cap_cmim w=3u l=3u   $ 14 fF

* SHIFT REGISTER BRANCH SECOND STAGE
xrbp vcc bp vss rppd w=2u l=1.674u   $ 250 ohm
xrbn vcc bn vss rppd w=2u l=1.674u   $ 250 ohm
xqb1 bn ap bt vss npn13G2 Nx=2   $ 1.2 mA
xqb2 bp an bt vss npn13G2 Nx=2   $ 1.2 mA
xrbe bt bs vss rppd w=2u l=4.92u   $ 670 ohm
xmbt bs vbn vss vss sg13_lv_nmos w=48u l=0.5u ng=12   $ 1.2 mA tail, twelve 4 um fingers

* SHIFT REGISTER BRANCH THIRD STAGE
* Its collectors are the branch's output. Each register has its own follower pair at the centre
* of its row.
xrcp vcc srp vss rppd w=2u l=1.674u   $ 250 ohm
xrcn vcc srn vss rppd w=2u l=1.674u   $ 250 ohm
xqc1 srn bp ct vss npn13G2 Nx=2   $ 1.2 mA
xqc2 srp bn ct vss npn13G2 Nx=2   $ 1.2 mA
xrce ct cs vss rppd w=2u l=4.92u   $ 670 ohm
xmct cs vbn vss vss sg13_lv_nmos w=48u l=0.5u ng=12   $ 1.2 mA tail, twelve 4 um fingers

* DIVIDER FOLLOWERS
xqfdp vcc srp divp vss npn13G2 Nx=1   $ 0.8 mA into the divider and reset flops
xqfdn vcc srn divn vss npn13G2 Nx=1   $ 0.8 mA
xrfdp divp fdp vss rppd w=1u l=3.18u   $ 890 ohm puts the follower sink drain near 0.75 V
xrfdn divn fdn vss rppd w=1u l=3.18u   $ 890 ohm
xmfdp fdp vbn vss vss sg13_lv_nmos w=32u l=0.5u ng=8   $ 0.8 mA
xmfdn fdn vbn vss vss sg13_lv_nmos w=32u l=0.5u ng=8   $ 0.8 mA

* CLOCK LINES
cwmp mp vss 10f   $ wire estimate
cwmn mn vss 10f   $ wire estimate
cwap ap vss 5f   $ wire estimate
cwan an vss 5f   $ wire estimate
cwbp bp vss 5f   $ wire estimate
cwbn bn vss 5f   $ wire estimate
cwcp srp vss 10f   $ wire estimate
cwcn srn vss 10f   $ wire estimate

.ends clock_tree
