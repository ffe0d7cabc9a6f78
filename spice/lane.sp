.subckt lane ckinp ckinn rst_n w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16 w17 w18 w19 w20 w21 w22 w23 w24 w25 w26 w27 w28 w29 w30 w31 w32 w33 w34 w35 w36 w37 w38 w39 w40 w41 w42 w43 w44 w45 w46 w47 w48 w49
+ c0 c1 c2 c3 c4 c5 c6 c7 pre0 pre1 pre2 pre3 post0 post1 post2 post3 post4 post5 tx_en
+ strobe swap decision padp padn clk320 clk160 rst_lane_n iref vbn vcc vdd vss

* BIAS
xbias iref vbn vcc vss bias

* 8 GHZ CLOCK PATH
xckin ckinp ckinn cka_p cka_n vbn vcc vss clock_input
xdcc cka_p cka_n ckb_p ckb_n c0 c1 c2 c3 c4 c5 c6 c7 vbn vcc vdd vss dcc_buffer
xtree ckb_p ckb_n ckmux_p ckmux_n cksr_p cksr_n ckdiv_p ckdiv_n vbn vcc vss clock_tree

* DIVIDERS AND RESET CHAIN
xreset rst_n ckdiv_p ckdiv_n rst8_p rst8_n ck16 rst16_n clk320 rst_lane_n vbn vcc vdd vss reset_sync
xdiv5h ckdiv_p ckdiv_n rst8_p rst8_n ld_p ld_n c16_p c16_n vbn vcc vss div5_hbt
xtoclk c16_p c16_n ck16 ck16b vbn vcc vdd vss cml_to_cmos
xdiv5c ck16 rst16_n clk320 ld320 vdd vss div5_cmos
xdiv2 clk320 rst_lane_n clk160 vdd vss div2_cmos

* TSPC 5:1 REGISTERS AND STREAM CONVERTERS
xtspc0 w0 w10 w20 w30 w40 ld320 ck16 s0 sb0 vdd vss tspc_sr5
xtspc1 w1 w11 w21 w31 w41 ld320 ck16 s1 sb1 vdd vss tspc_sr5
xtspc2 w2 w12 w22 w32 w42 ld320 ck16 s2 sb2 vdd vss tspc_sr5
xtspc3 w3 w13 w23 w33 w43 ld320 ck16 s3 sb3 vdd vss tspc_sr5
xtspc4 w4 w14 w24 w34 w44 ld320 ck16 s4 sb4 vdd vss tspc_sr5
xtspc5 w5 w15 w25 w35 w45 ld320 ck16 s5 sb5 vdd vss tspc_sr5
xtspc6 w6 w16 w26 w36 w46 ld320 ck16 s6 sb6 vdd vss tspc_sr5
xtspc7 w7 w17 w27 w37 w47 ld320 ck16 s7 sb7 vdd vss tspc_sr5
xtspc8 w8 w18 w28 w38 w48 ld320 ck16 s8 sb8 vdd vss tspc_sr5
xtspc9 w9 w19 w29 w39 w49 ld320 ck16 s9 sb9 vdd vss tspc_sr5
xconv0 s0 sb0 cs0_p cs0_n vbn vcc vdd vss cmos_to_cml
xconv1 s1 sb1 cs1_p cs1_n vbn vcc vdd vss cmos_to_cml
xconv2 s2 sb2 cs2_p cs2_n vbn vcc vdd vss cmos_to_cml
xconv3 s3 sb3 cs3_p cs3_n vbn vcc vdd vss cmos_to_cml
xconv4 s4 sb4 cs4_p cs4_n vbn vcc vdd vss cmos_to_cml
xconv5 s5 sb5 cs5_p cs5_n vbn vcc vdd vss cmos_to_cml
xconv6 s6 sb6 cs6_p cs6_n vbn vcc vdd vss cmos_to_cml
xconv7 s7 sb7 cs7_p cs7_n vbn vcc vdd vss cmos_to_cml
xconv8 s8 sb8 cs8_p cs8_n vbn vcc vdd vss cmos_to_cml
xconv9 s9 sb9 cs9_p cs9_n vbn vcc vdd vss cmos_to_cml

* HALF-RATE SHIFT REGISTERS
xsreven cs0_p cs0_n cs2_p cs2_n cs4_p cs4_n cs6_p cs6_n cs8_p cs8_n
+ lde_p lde_n cksre_p cksre_n e0_p e0_n en_p en_n vbn vcc vss cml_sr5
xsrodd cs1_p cs1_n cs3_p cs3_n cs5_p cs5_n cs7_p cs7_n cs9_p cs9_n
+ ldo_p ldo_n cksro_p cksro_n o0_p o0_n on_p on_n vbn vcc vss cml_sr5

* MUX BLOCK, PREDRIVERS, DRIVER, PADS
xmux e0_p e0_n o0_p o0_n en_p en_n ckmux_p ckmux_n main_p main_n pre_p pre_n post_p post_n tap_p tap_n vbn vcc vss mux_block
xpdmain main_p main_n dmain_p dmain_n vbn vcc vss predriver
xpdpre pre_p pre_n dpre_p dpre_n vbn vcc vss predriver
xpdpost post_p post_n dpost_p dpost_n vbn vcc vss predriver
xdriver dmain_p dmain_n dpre_p dpre_n dpost_p dpost_n pre0 pre1 pre2 pre3
+ post0 post1 post2 post3 post4 post5 tx_en padp padn vbn vcc vdd vss driver
xpadp padp vcc vss pad
xpadn padn vcc vss pad

* DUTY-CYCLE DETECTOR
xdetector tap_p tap_n strobe swap decision vbn vcc vdd vss detector

* SR CLOCK AND LOAD FEEDS
* The clock tree's SR branch and the HBT divider sit between the two register rows. Each
* register's clock and ld feeds are 40 um of metal4, 0.3 um wide, to the centre of its row:
* 11.7 ohm with 5.4 fF to ground, one pi section.
rw_cksre_p cksr_p cksre_p 11.7
rw_cksre_n cksr_n cksre_n 11.7
rw_cksro_p cksr_p cksro_p 11.7
rw_cksro_n cksr_n cksro_n 11.7
cw_cksr_p cksr_p vss 5.4f
cw_cksr_n cksr_n vss 5.4f
cw_cksre_p cksre_p vss 2.7f
cw_cksre_n cksre_n vss 2.7f
cw_cksro_p cksro_p vss 2.7f
cw_cksro_n cksro_n vss 2.7f
rw_lde_p ld_p lde_p 11.7
rw_lde_n ld_n lde_n 11.7
rw_ldo_p ld_p ldo_p 11.7
rw_ldo_n ld_n ldo_n 11.7
cw_ld_p ld_p vss 5.4f
cw_ld_n ld_n vss 5.4f
cw_lde_p lde_p vss 2.7f
cw_lde_n lde_n vss 2.7f
cw_ldo_p ldo_p vss 2.7f
cw_ldo_n ldo_n vss 2.7f

* WIRE ESTIMATES
cw_cka_p cka_p vss 10f
cw_cka_n cka_n vss 10f
cw_ckb_p ckb_p vss 10f
cw_ckb_n ckb_n vss 10f
cw_ckmux_p ckmux_p vss 15f
cw_ckmux_n ckmux_n vss 15f
cw_ckdiv_p ckdiv_p vss 15f
cw_ckdiv_n ckdiv_n vss 15f
cw_c16_p c16_p vss 10f
cw_c16_n c16_n vss 10f
cw_rst8_p rst8_p vss 10f
cw_rst8_n rst8_n vss 10f
cw_e0_p e0_p vss 15f
cw_e0_n e0_n vss 15f
cw_o0_p o0_p vss 15f
cw_o0_n o0_n vss 15f
cw_en_p en_p vss 15f
cw_en_n en_n vss 15f
cw_on_p on_p vss 15f
cw_on_n on_n vss 15f
cw_main_p main_p vss 15f
cw_main_n main_n vss 15f
cw_pre_p pre_p vss 15f
cw_pre_n pre_n vss 15f
cw_post_p post_p vss 15f
cw_post_n post_n vss 15f
cw_dmain_p dmain_p vss 20f
cw_dmain_n dmain_n vss 20f
cw_dpre_p dpre_p vss 20f
cw_dpre_n dpre_n vss 20f
cw_dpost_p dpost_p vss 20f
cw_dpost_n dpost_n vss 20f
cw_ck16 ck16 vss 40f
cw_ld320 ld320 vss 40f
cw_clk320 clk320 vss 10f
cw_clk160 clk160 vss 10f
cw_rst16_n rst16_n vss 5f
cw_rst_lane_n rst_lane_n vss 5f
cw_s0 s0 vss 10f
cw_sb0 sb0 vss 10f
cw_s1 s1 vss 10f
cw_sb1 sb1 vss 10f
cw_s2 s2 vss 10f
cw_sb2 sb2 vss 10f
cw_s3 s3 vss 10f
cw_sb3 sb3 vss 10f
cw_s4 s4 vss 10f
cw_sb4 sb4 vss 10f
cw_s5 s5 vss 10f
cw_sb5 sb5 vss 10f
cw_s6 s6 vss 10f
cw_sb6 sb6 vss 10f
cw_s7 s7 vss 10f
cw_sb7 sb7 vss 10f
cw_s8 s8 vss 10f
cw_sb8 sb8 vss 10f
cw_s9 s9 vss 10f
cw_sb9 sb9 vss 10f
cw_cs0_p cs0_p vss 20f
cw_cs0_n cs0_n vss 20f
cw_cs1_p cs1_p vss 20f
cw_cs1_n cs1_n vss 20f
cw_cs2_p cs2_p vss 20f
cw_cs2_n cs2_n vss 20f
cw_cs3_p cs3_p vss 20f
cw_cs3_n cs3_n vss 20f
cw_cs4_p cs4_p vss 20f
cw_cs4_n cs4_n vss 20f
cw_cs5_p cs5_p vss 20f
cw_cs5_n cs5_n vss 20f
cw_cs6_p cs6_p vss 20f
cw_cs6_n cs6_n vss 20f
cw_cs7_p cs7_p vss 20f
cw_cs7_n cs7_n vss 20f
cw_cs8_p cs8_p vss 20f
cw_cs8_n cs8_n vss 20f
cw_cs9_p cs9_p vss 20f
cw_cs9_n cs9_n vss 20f
.ends lane
