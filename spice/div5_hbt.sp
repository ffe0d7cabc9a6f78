.subckt div5_hbt ckp ckn rstp rstn ldp ldn c16p c16n vbn vcc vss

* COUNTER
* Three flops count 000, 100, 110, 011, 001 with D1 = NOR(Q2, Q3, rst). A held rst
* clears the ring within three 8 GHz cycles and keeps it at 000 while the clock runs.
* Unused states fall into the count. The gate takes rstp single-ended, so rstn is left open.
* Flop 4 registers Q1 AND Q2, so ld is high in the 8 GHz cycle that follows
* state 110. c16 is Q1 OR M2, and M2 is Q1 half a cycle late, so c16 is high for
* 2.5 cycles.

* LOAD PHASE
* Call the rising ckp edge that starts c16 edge 0. ld rises after edge 2 and falls
* after edge 3, so the shift registers load on edge 3, half a cycle after c16 falls.
* The streams that ck16 launches in one c16 cycle reach the load inputs 0.44 ns (fast)
* to 0.81 ns (slow MOS, hot) after that cycle's edge 0, and they are loaded on edge 3 of
* the next cycle, 1.0 ns after it. Decoding state 100 loaded them on edge 2, while the
* slow_cold streams were still changing. Edge 3 leaves at least 151 ps of setup, at slow,
* and 50 ps of hold, at fast, because that spread takes 0.39 ns of the 0.625 ns bit.

* LEVELS
* The flops swing 225 mV, not the 300 mV of C level, and a keep resistor joins each latch's
* track and hold emitters. With 300 mV and an idle emitter node left to float a leakage Vbe
* below its base, the gates and pairs fell to 0.28 V of Vce at slow. The c16 gate keeps 300 mV
* for the converter that follows it, and ld leaves its followers with 225 mV.

* GATE REFERENCE
* The gates compare single-ended inputs with vcc - 0.11 V, the middle of the flops' swing.
xrvt vcc vref vss rppd w=1u l=6.88u   $ 1.84 kohm, 61 uA divider
xrvb vref vss vss rppd w=1u l=151u   $ 39 kohm puts vref 0.11 V under vcc
xcvref vref vss cap_cmim w=5u l=5u   $ 38 fF holds vref against the gate currents

* FLOP 1
xrm1p vcc m1p vss rppd w=1u l=1.187u   $ 375 ohm, 225 mV at 0.6 mA
xrm1n vcc m1n vss rppd w=1u l=1.187u   $ 375 ohm
xqm1g0 m1p q2p m1u vss npn13G2 Nx=1   $ 0.6 mA, any input high clears the latch
xqm1g1 m1p q3p m1u vss npn13G2 Nx=1   $ 0.6 mA, any input high clears the latch
xqm1g2 m1p rstp m1u vss npn13G2 Nx=1   $ 0.6 mA, any input high clears the latch
xqm1r m1n vref m1u vss npn13G2 Nx=1   $ reference side of the gate
xqm1h1 m1n m1p m1h vss npn13G2 Nx=1   $ 0.6 mA hold pair
xqm1h2 m1p m1n m1h vss npn13G2 Nx=1   $ 0.6 mA
xqm1c1 m1u ckn m1t vss npn13G2 Nx=1   $ 0.6 mA clock pair
xqm1c2 m1h ckp m1t vss npn13G2 Nx=1   $ 0.6 mA
xmm1t m1t vbn vss vss sg13_lv_nmos w=24u l=0.5u ng=4   $ 0.6 mA tail
xrkm1 m1u m1h vss rppd w=1u l=4.35u   $ 1.2 kohm, holds the idle pair's emitters within 0.1 V
xrs1p vcc q1p vss rppd w=1u l=1.187u   $ 375 ohm, 225 mV at 0.6 mA
xrs1n vcc q1n vss rppd w=1u l=1.187u   $ 375 ohm
xqs1d1 q1n m1p s1u vss npn13G2 Nx=1   $ 0.6 mA track pair
xqs1d2 q1p m1n s1u vss npn13G2 Nx=1   $ 0.6 mA
xqs1h1 q1n q1p s1h vss npn13G2 Nx=1   $ 0.6 mA hold pair
xqs1h2 q1p q1n s1h vss npn13G2 Nx=1   $ 0.6 mA
xqs1c1 s1u ckp s1t vss npn13G2 Nx=1   $ 0.6 mA clock pair
xqs1c2 s1h ckn s1t vss npn13G2 Nx=1   $ 0.6 mA
xms1t s1t vbn vss vss sg13_lv_nmos w=24u l=0.5u ng=4   $ 0.6 mA tail
xrks1 s1u s1h vss rppd w=1u l=4.35u   $ 1.2 kohm, holds the idle pair's emitters within 0.1 V

* FLOP 2
xrm2p vcc m2p vss rppd w=1u l=1.187u   $ 375 ohm, 225 mV at 0.6 mA
xrm2n vcc m2n vss rppd w=1u l=1.187u   $ 375 ohm
xqm2d1 m2n q1p m2u vss npn13G2 Nx=1   $ 0.6 mA track pair
xqm2d2 m2p q1n m2u vss npn13G2 Nx=1   $ 0.6 mA
xqm2h1 m2n m2p m2h vss npn13G2 Nx=1   $ 0.6 mA hold pair
xqm2h2 m2p m2n m2h vss npn13G2 Nx=1   $ 0.6 mA
xqm2c1 m2u ckn m2t vss npn13G2 Nx=1   $ 0.6 mA clock pair
xqm2c2 m2h ckp m2t vss npn13G2 Nx=1   $ 0.6 mA
xmm2t m2t vbn vss vss sg13_lv_nmos w=24u l=0.5u ng=4   $ 0.6 mA tail
xrkm2 m2u m2h vss rppd w=1u l=4.35u   $ 1.2 kohm, holds the idle pair's emitters within 0.1 V
xrs2p vcc q2p vss rppd w=1u l=1.187u   $ 375 ohm, 225 mV at 0.6 mA
xrs2n vcc q2n vss rppd w=1u l=1.187u   $ 375 ohm
xqs2d1 q2n m2p s2u vss npn13G2 Nx=1   $ 0.6 mA track pair
xqs2d2 q2p m2n s2u vss npn13G2 Nx=1   $ 0.6 mA
xqs2h1 q2n q2p s2h vss npn13G2 Nx=1   $ 0.6 mA hold pair
xqs2h2 q2p q2n s2h vss npn13G2 Nx=1   $ 0.6 mA
xqs2c1 s2u ckp s2t vss npn13G2 Nx=1   $ 0.6 mA clock pair
xqs2c2 s2h ckn s2t vss npn13G2 Nx=1   $ 0.6 mA
xms2t s2t vbn vss vss sg13_lv_nmos w=24u l=0.5u ng=4   $ 0.6 mA tail
xrks2 s2u s2h vss rppd w=1u l=4.35u   $ 1.2 kohm, holds the idle pair's emitters within 0.1 V

* FLOP 3
xrm3p vcc m3p vss rppd w=1u l=1.187u   $ 375 ohm, 225 mV at 0.6 mA
xrm3n vcc m3n vss rppd w=1u l=1.187u   $ 375 ohm
xqm3d1 m3n q2p m3u vss npn13G2 Nx=1   $ 0.6 mA track pair
xqm3d2 m3p q2n m3u vss npn13G2 Nx=1   $ 0.6 mA
xqm3h1 m3n m3p m3h vss npn13G2 Nx=1   $ 0.6 mA hold pair
xqm3h2 m3p m3n m3h vss npn13G2 Nx=1   $ 0.6 mA
xqm3c1 m3u ckn m3t vss npn13G2 Nx=1   $ 0.6 mA clock pair
xqm3c2 m3h ckp m3t vss npn13G2 Nx=1   $ 0.6 mA
xmm3t m3t vbn vss vss sg13_lv_nmos w=24u l=0.5u ng=4   $ 0.6 mA tail
xrkm3 m3u m3h vss rppd w=1u l=4.35u   $ 1.2 kohm, holds the idle pair's emitters within 0.1 V
xrs3p vcc q3p vss rppd w=1u l=1.187u   $ 375 ohm, 225 mV at 0.6 mA
xrs3n vcc q3n vss rppd w=1u l=1.187u   $ 375 ohm
xqs3d1 q3n m3p s3u vss npn13G2 Nx=1   $ 0.6 mA track pair
xqs3d2 q3p m3n s3u vss npn13G2 Nx=1   $ 0.6 mA
xqs3h1 q3n q3p s3h vss npn13G2 Nx=1   $ 0.6 mA hold pair
xqs3h2 q3p q3n s3h vss npn13G2 Nx=1   $ 0.6 mA
xqs3c1 s3u ckp s3t vss npn13G2 Nx=1   $ 0.6 mA clock pair
xqs3c2 s3h ckn s3t vss npn13G2 Nx=1   $ 0.6 mA
xms3t s3t vbn vss vss sg13_lv_nmos w=24u l=0.5u ng=4   $ 0.6 mA tail
xrks3 s3u s3h vss rppd w=1u l=4.35u   $ 1.2 kohm, holds the idle pair's emitters within 0.1 V

* LOAD FLOP
xrm4p vcc m4p vss rppd w=1u l=1.187u   $ 375 ohm, 225 mV at 0.6 mA
xrm4n vcc m4n vss rppd w=1u l=1.187u   $ 375 ohm
xqm4g0 m4p q1n m4u vss npn13G2 Nx=1   $ 0.6 mA, any input high clears the latch
xqm4g1 m4p q2n m4u vss npn13G2 Nx=1   $ 0.6 mA, any input high clears the latch
xqm4r m4n vref m4u vss npn13G2 Nx=1   $ reference side of the gate
xqm4h1 m4n m4p m4h vss npn13G2 Nx=1   $ 0.6 mA hold pair
xqm4h2 m4p m4n m4h vss npn13G2 Nx=1   $ 0.6 mA
xqm4c1 m4u ckn m4t vss npn13G2 Nx=1   $ 0.6 mA clock pair
xqm4c2 m4h ckp m4t vss npn13G2 Nx=1   $ 0.6 mA
xmm4t m4t vbn vss vss sg13_lv_nmos w=24u l=0.5u ng=4   $ 0.6 mA tail
xrkm4 m4u m4h vss rppd w=1u l=4.35u   $ 1.2 kohm, holds the idle pair's emitters within 0.1 V
xrs4p vcc q4p vss rppd w=1u l=1.187u   $ 375 ohm, 225 mV at 0.6 mA
xrs4n vcc q4n vss rppd w=1u l=1.187u   $ 375 ohm
xqs4d1 q4n m4p s4u vss npn13G2 Nx=1   $ 0.6 mA track pair
xqs4d2 q4p m4n s4u vss npn13G2 Nx=1   $ 0.6 mA
xqs4h1 q4n q4p s4h vss npn13G2 Nx=1   $ 0.6 mA hold pair
xqs4h2 q4p q4n s4h vss npn13G2 Nx=1   $ 0.6 mA
xqs4c1 s4u ckp s4t vss npn13G2 Nx=1   $ 0.6 mA clock pair
xqs4c2 s4h ckn s4t vss npn13G2 Nx=1   $ 0.6 mA
xms4t s4t vbn vss vss sg13_lv_nmos w=24u l=0.5u ng=4   $ 0.6 mA tail
xrks4 s4u s4h vss rppd w=1u l=4.35u   $ 1.2 kohm, holds the idle pair's emitters within 0.1 V

* LOAD FOLLOWERS
* Each side of ld carries ten select bases and two feeds and register lines, 103 fF to ground
* and 12 fF to the other side. A falling side slews at the sink current, so 2 mA gives the far
* selects the 24 ps edge that 0.8 mA gave into the lumped 50 fF.
xqfp vcc q4p ldp vss npn13G2 Nx=2   $ 2 mA into ten load-mux select bases
xqfn vcc q4n ldn vss npn13G2 Nx=2   $ 2 mA
xrfp ldp fp vss rppd w=2u l=1.91u   $ 280 ohm puts the sink's drain near 0.8 V while ld is low
xrfn ldn fn vss rppd w=2u l=1.91u   $ 280 ohm
xmfp fp vbn vss vss sg13_lv_nmos w=80u l=0.5u ng=20   $ 2 mA
xmfn fn vbn vss vss sg13_lv_nmos w=80u l=0.5u ng=20   $ 2 mA

* C16 GATE
xrcp vcc c16p vss rppd w=1u l=1.674u   $ 500 ohm, 300 mV at 0.6 mA
xrcn vcc c16n vss rppd w=1u l=1.674u   $ 500 ohm
xqcg0 c16n q1p cu vss npn13G2 Nx=1   $ 0.6 mA
xqcg1 c16n m2p cu vss npn13G2 Nx=1   $ 0.6 mA
xqcr c16p vref cu vss npn13G2 Nx=1   $ reference side
xrce cu cs vss rppd w=1u l=4.92u   $ 1.33 kohm keeps the lv tail below 1.2 V
xmct cs vbn vss vss sg13_lv_nmos w=24u l=0.5u ng=4   $ 0.6 mA tail

* STATE LINES
cwq1p q1p vss 5f   $ wire estimate
cwq1n q1n vss 5f   $ wire estimate
cwq2p q2p vss 5f   $ wire estimate
cwq2n q2n vss 5f   $ wire estimate
cwq3p q3p vss 5f   $ wire estimate
cwm2p m2p vss 5f   $ wire estimate

.ends div5_hbt
