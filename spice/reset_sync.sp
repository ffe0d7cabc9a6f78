.subckt reset_sync rst_n ckp ckn rstp rstn ck16 rst16_n ck320 rst320_n vbn vcc vdd vss

* RELEASE ORDER
* The divider chain releases one stage after the other. rst leaves the HBT divider on
* an 8 GHz edge, and c16 and ck16 stay still until then. The ck16 and ck320 flops are
* cleared by rst_n at once and set on the first edges of clocks that only start after
* the stage above them has left reset, so every release has the same phase to ckin.

* CLEAR
xclrn clr rst_n vss vss sg13_lv_nmos w=1u l=0.13u   $ drives eight clear gates
xclrp clr rst_n vdd vdd sg13_lv_pmos w=2u l=0.13u   $ twice the nmos

* CMOS TO CML
* Same cascoded switch pair as the data converters. arst is high while rst_n is low.
xrap vcc arstp vss rppd w=1u l=4.49u   $ 1 kohm, 300 mV at 0.3 mA
xran vcc arstn vss rppd w=1u l=4.49u   $ 1 kohm
xqap arstp cbase dp vss npn13G2 Nx=1   $ cascode, keeps the lv switches below 1.2 V
xqan arstn cbase dn vss npn13G2 Nx=1   $ cascode
xrbt vcc cbase vss rhigh w=1u l=10.4u   $ 15.6 kohm
xrbb cbase vss vss rhigh w=1u l=31.2u   $ 46.9 kohm puts the cascode base at 0.75 vcc
xcbt vcc cbase cap_cmim w=8u l=8u   $ 96 fF, with the cascode collectors three times the lower side
xcbb cbase vss cap_cmim w=4.3u l=4.3u   $ 28 fF
xrlp dp vss vss rhigh w=1u l=33u   $ 50 kohm bleed holds the off emitter below 1.6 V of Vce
xrln dn vss vss rhigh w=1u l=33u   $ 50 kohm bleed
xswp dp rst_n st vss sg13_lv_nmos w=2u l=0.13u   $ full switching from a 1.14 V gate
xswn dn clr st vss sg13_lv_nmos w=2u l=0.13u   $ same as the other switch
xmst st vbn vss vss sg13_lv_nmos w=14u l=0.5u ng=3   $ 0.3 mA at the 0.31 V that the switches leave

* 8 GHZ SYNCHRONISER
* The flops and the reset OR swing 225 mV, and a keep resistor joins each latch's track and
* hold emitters, so that the hold pairs keep 0.4 V of Vce at slow (0.32 V with 300 mV and none).
xrm1p vcc m1p vss rppd w=1u l=1.187u   $ 375 ohm, 225 mV at 0.6 mA
xrm1n vcc m1n vss rppd w=1u l=1.187u   $ 375 ohm
xqm1d1 m1n arstp m1u vss npn13G2 Nx=1   $ 0.6 mA track pair
xqm1d2 m1p arstn m1u vss npn13G2 Nx=1   $ 0.6 mA
xqm1h1 m1n m1p m1h vss npn13G2 Nx=1   $ 0.6 mA hold pair
xqm1h2 m1p m1n m1h vss npn13G2 Nx=1   $ 0.6 mA
xqm1c1 m1u ckn m1t vss npn13G2 Nx=1   $ 0.6 mA clock pair
xqm1c2 m1h ckp m1t vss npn13G2 Nx=1   $ 0.6 mA
xmm1t m1t vbn vss vss sg13_lv_nmos w=24u l=0.5u ng=6   $ 0.6 mA tail
xrkm1 m1u m1h vss rppd w=1u l=4.35u   $ 1.2 kohm, holds the idle pair's emitters within 0.1 V
xrs1p vcc q1p vss rppd w=1u l=1.187u   $ 375 ohm, 225 mV at 0.6 mA
xrs1n vcc q1n vss rppd w=1u l=1.187u   $ 375 ohm
xqs1d1 q1n m1p s1u vss npn13G2 Nx=1   $ 0.6 mA track pair
xqs1d2 q1p m1n s1u vss npn13G2 Nx=1   $ 0.6 mA
xqs1h1 q1n q1p s1h vss npn13G2 Nx=1   $ 0.6 mA hold pair
xqs1h2 q1p q1n s1h vss npn13G2 Nx=1   $ 0.6 mA
xqs1c1 s1u ckp s1t vss npn13G2 Nx=1   $ 0.6 mA clock pair
xqs1c2 s1h ckn s1t vss npn13G2 Nx=1   $ 0.6 mA
xms1t s1t vbn vss vss sg13_lv_nmos w=24u l=0.5u ng=6   $ 0.6 mA tail
xrks1 s1u s1h vss rppd w=1u l=4.35u   $ 1.2 kohm, holds the idle pair's emitters within 0.1 V
xrm2p vcc m2p vss rppd w=1u l=1.187u   $ 375 ohm, 225 mV at 0.6 mA
xrm2n vcc m2n vss rppd w=1u l=1.187u   $ 375 ohm
xqm2d1 m2n q1p m2u vss npn13G2 Nx=1   $ 0.6 mA track pair
xqm2d2 m2p q1n m2u vss npn13G2 Nx=1   $ 0.6 mA
xqm2h1 m2n m2p m2h vss npn13G2 Nx=1   $ 0.6 mA hold pair
xqm2h2 m2p m2n m2h vss npn13G2 Nx=1   $ 0.6 mA
xqm2c1 m2u ckn m2t vss npn13G2 Nx=1   $ 0.6 mA clock pair
xqm2c2 m2h ckp m2t vss npn13G2 Nx=1   $ 0.6 mA
xmm2t m2t vbn vss vss sg13_lv_nmos w=24u l=0.5u ng=6   $ 0.6 mA tail
xrkm2 m2u m2h vss rppd w=1u l=4.35u   $ 1.2 kohm, holds the idle pair's emitters within 0.1 V
xrs2p vcc q2p vss rppd w=1u l=1.187u   $ 375 ohm, 225 mV at 0.6 mA
xrs2n vcc q2n vss rppd w=1u l=1.187u   $ 375 ohm
xqs2d1 q2n m2p s2u vss npn13G2 Nx=1   $ 0.6 mA track pair
xqs2d2 q2p m2n s2u vss npn13G2 Nx=1   $ 0.6 mA
xqs2h1 q2n q2p s2h vss npn13G2 Nx=1   $ 0.6 mA hold pair
xqs2h2 q2p q2n s2h vss npn13G2 Nx=1   $ 0.6 mA
xqs2c1 s2u ckp s2t vss npn13G2 Nx=1   $ 0.6 mA clock pair
xqs2c2 s2h ckn s2t vss npn13G2 Nx=1   $ 0.6 mA
xms2t s2t vbn vss vss sg13_lv_nmos w=24u l=0.5u ng=6   $ 0.6 mA tail
xrks2 s2u s2h vss rppd w=1u l=4.35u   $ 1.2 kohm, holds the idle pair's emitters within 0.1 V

* RESET OR
* rst is arst OR q2, so it rises with rst_n at once and falls one 8 GHz edge after q2.
xrvt vcc vref vss rppd w=1u l=6.88u   $ 1.84 kohm, 61 uA divider
xrvb vref vss vss rppd w=1u l=151u   $ 39 kohm puts vref 0.11 V under vcc
xcvref vref vss cap_cmim w=5u l=5u   $ 38 fF
xrop vcc rstp vss rppd w=1u l=1.187u   $ 375 ohm, 225 mV at 0.6 mA
xron vcc rstn vss rppd w=1u l=1.187u   $ 375 ohm
xqoa rstn arstp ou vss npn13G2 Nx=1   $ 0.6 mA
xqob rstn q2p ou vss npn13G2 Nx=1   $ 0.6 mA
xqor rstp vref ou vss npn13G2 Nx=1   $ reference side
xroe ou os vss rppd w=1u l=4.92u   $ 1.33 kohm keeps the lv tail below 1.2 V
xmot os vbn vss vss sg13_lv_nmos w=24u l=0.5u ng=6   $ 0.6 mA tail
cwrp rstp vss 10f   $ wire estimate
cwrn rstn vss 10f   $ wire estimate

* 1.6 GHZ RELEASE
xfackn facb ck16 vss vss sg13_lv_nmos w=0.5u l=0.13u   $ local clock inverter
xfackp facb ck16 vdd vdd sg13_lv_pmos w=1u l=0.13u   $ twice the nmos
xfat1n vdd facb faa vss sg13_lv_nmos w=0.5u l=0.13u   $ master input, open while ck is low
xfat1p vdd ck16 faa vdd sg13_lv_pmos w=1u l=0.13u   $ twice the nmos
xfao1n fab faa vss vss sg13_lv_nmos w=0.5u l=0.13u   $ NOR with clr
xfao2n fab clr vss vss sg13_lv_nmos w=0.5u l=0.13u   $ clear
xfao1p fab faa fas1 vdd sg13_lv_pmos w=2u l=0.13u   $ series pmos twice as wide
xfao2p fas1 clr vdd vdd sg13_lv_pmos w=2u l=0.13u   $ clear
xfaf1n faaf fab vss vss sg13_lv_nmos w=0.3u l=0.13u   $ weak keeper
xfaf1p faaf fab vdd vdd sg13_lv_pmos w=0.3u l=0.13u   $ weak keeper
xfat2n faaf ck16 faa vss sg13_lv_nmos w=0.3u l=0.13u   $ keeper gate, closed while ck is low
xfat2p faaf facb faa vdd sg13_lv_pmos w=0.3u l=0.13u   $ keeper gate
xfat3n fab ck16 fac vss sg13_lv_nmos w=0.5u l=0.13u   $ slave input, open while ck is high
xfat3p fab facb fac vdd sg13_lv_pmos w=1u l=0.13u   $ twice the nmos
xfao3n r16a fac vss vss sg13_lv_nmos w=0.5u l=0.13u   $ NOR with clr drives q
xfao4n r16a clr vss vss sg13_lv_nmos w=0.5u l=0.13u   $ clear
xfao3p r16a fac fas2 vdd sg13_lv_pmos w=2u l=0.13u   $ series pmos twice as wide
xfao4p fas2 clr vdd vdd sg13_lv_pmos w=2u l=0.13u   $ clear
xfaf2n facf r16a vss vss sg13_lv_nmos w=0.3u l=0.13u   $ weak keeper
xfaf2p facf r16a vdd vdd sg13_lv_pmos w=0.3u l=0.13u   $ weak keeper
xfat4n facf facb fac vss sg13_lv_nmos w=0.3u l=0.13u   $ keeper gate, closed while ck is high
xfat4p facf ck16 fac vdd sg13_lv_pmos w=0.3u l=0.13u   $ keeper gate

xfbckn fbcb ck16 vss vss sg13_lv_nmos w=0.5u l=0.13u   $ local clock inverter
xfbckp fbcb ck16 vdd vdd sg13_lv_pmos w=1u l=0.13u   $ twice the nmos
xfbt1n r16a fbcb fba vss sg13_lv_nmos w=0.5u l=0.13u   $ master input, open while ck is low
xfbt1p r16a ck16 fba vdd sg13_lv_pmos w=1u l=0.13u   $ twice the nmos
xfbo1n fbb fba vss vss sg13_lv_nmos w=0.5u l=0.13u   $ NOR with clr
xfbo2n fbb clr vss vss sg13_lv_nmos w=0.5u l=0.13u   $ clear
xfbo1p fbb fba fbs1 vdd sg13_lv_pmos w=2u l=0.13u   $ series pmos twice as wide
xfbo2p fbs1 clr vdd vdd sg13_lv_pmos w=2u l=0.13u   $ clear
xfbf1n fbaf fbb vss vss sg13_lv_nmos w=0.3u l=0.13u   $ weak keeper
xfbf1p fbaf fbb vdd vdd sg13_lv_pmos w=0.3u l=0.13u   $ weak keeper
xfbt2n fbaf ck16 fba vss sg13_lv_nmos w=0.3u l=0.13u   $ keeper gate, closed while ck is low
xfbt2p fbaf fbcb fba vdd sg13_lv_pmos w=0.3u l=0.13u   $ keeper gate
xfbt3n fbb ck16 fbc vss sg13_lv_nmos w=0.5u l=0.13u   $ slave input, open while ck is high
xfbt3p fbb fbcb fbc vdd sg13_lv_pmos w=1u l=0.13u   $ twice the nmos
xfbo3n rst16_n fbc vss vss sg13_lv_nmos w=0.5u l=0.13u   $ NOR with clr drives q
xfbo4n rst16_n clr vss vss sg13_lv_nmos w=0.5u l=0.13u   $ clear
xfbo3p rst16_n fbc fbs2 vdd sg13_lv_pmos w=2u l=0.13u   $ series pmos twice as wide
xfbo4p fbs2 clr vdd vdd sg13_lv_pmos w=2u l=0.13u   $ clear
xfbf2n fbcf rst16_n vss vss sg13_lv_nmos w=0.3u l=0.13u   $ weak keeper
xfbf2p fbcf rst16_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u   $ weak keeper
xfbt4n fbcf fbcb fbc vss sg13_lv_nmos w=0.3u l=0.13u   $ keeper gate, closed while ck is high
xfbt4p fbcf ck16 fbc vdd sg13_lv_pmos w=0.3u l=0.13u   $ keeper gate

* 320 MHZ RELEASE
xfcckn fccb ck320 vss vss sg13_lv_nmos w=0.5u l=0.13u   $ local clock inverter
xfcckp fccb ck320 vdd vdd sg13_lv_pmos w=1u l=0.13u   $ twice the nmos
xfct1n rst16_n fccb fca vss sg13_lv_nmos w=0.5u l=0.13u   $ master input, open while ck is low
xfct1p rst16_n ck320 fca vdd sg13_lv_pmos w=1u l=0.13u   $ twice the nmos
xfco1n fcb fca vss vss sg13_lv_nmos w=0.5u l=0.13u   $ NOR with clr
xfco2n fcb clr vss vss sg13_lv_nmos w=0.5u l=0.13u   $ clear
xfco1p fcb fca fcs1 vdd sg13_lv_pmos w=2u l=0.13u   $ series pmos twice as wide
xfco2p fcs1 clr vdd vdd sg13_lv_pmos w=2u l=0.13u   $ clear
xfcf1n fcaf fcb vss vss sg13_lv_nmos w=0.3u l=0.13u   $ weak keeper
xfcf1p fcaf fcb vdd vdd sg13_lv_pmos w=0.3u l=0.13u   $ weak keeper
xfct2n fcaf ck320 fca vss sg13_lv_nmos w=0.3u l=0.13u   $ keeper gate, closed while ck is low
xfct2p fcaf fccb fca vdd sg13_lv_pmos w=0.3u l=0.13u   $ keeper gate
xfct3n fcb ck320 fcc vss sg13_lv_nmos w=0.5u l=0.13u   $ slave input, open while ck is high
xfct3p fcb fccb fcc vdd sg13_lv_pmos w=1u l=0.13u   $ twice the nmos
xfco3n rst320_n fcc vss vss sg13_lv_nmos w=0.5u l=0.13u   $ NOR with clr drives q
xfco4n rst320_n clr vss vss sg13_lv_nmos w=0.5u l=0.13u   $ clear
xfco3p rst320_n fcc fcs2 vdd sg13_lv_pmos w=2u l=0.13u   $ series pmos twice as wide
xfco4p fcs2 clr vdd vdd sg13_lv_pmos w=2u l=0.13u   $ clear
xfcf2n fccf rst320_n vss vss sg13_lv_nmos w=0.3u l=0.13u   $ weak keeper
xfcf2p fccf rst320_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u   $ weak keeper
xfct4n fccf fccb fcc vss sg13_lv_nmos w=0.3u l=0.13u   $ keeper gate, closed while ck is high
xfct4p fccf ck320 fcc vdd sg13_lv_pmos w=0.3u l=0.13u   $ keeper gate

.ends reset_sync
