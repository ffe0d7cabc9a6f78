* CASEL SR load window bench
* bench/srload.py writes the wrapper (corner header, cells, load_shift) beside each run and
* reads srload.txt back.
.option warn=1

* TIMING
* The TSPC side (divider A, ck16, registers, converters) keeps its clock. The load side
* (SR clock, mux clock and divider B, whose ld drives the registers' load selects) runs
* load_shift later, so the load edge moves against the streams with ld and the SR clock
* together. The load side's source takes the shift modulo one period, and its reset is
* released load_shift later, so divider B counts the same cycles as divider A.
.param period=125p
.param settle=5n
.param ramp=100p
* A 10 ps largest step stopped the hot bcs crossings at a tap mux select device, whose
* self-heating temperature turned NaN in a step across a clock edge or the ramp.
.param tmax=2p
.param first_edge={settle + 100p}
.param shift_phase={load_shift - period*floor(load_shift/period)}
.param load_edge={first_edge + shift_phase}
.param mux_lead=25p
.param mux_edge={load_edge - mux_lead}
.param release_a={first_edge + 6.5*period}
.param release_b={release_a + load_shift}
.param tstop={load_shift > 0 ? settle + 7.2n + load_shift : settle + 7.2n}

* SUPPLIES AND BIAS
* No operating point of this deck converges at fast or slow_cold (nan in an npn13G2
* self-heating node, with Sparse 1.3 or KLU), so the run starts from zero and ramps both
* supplies over ramp. The bias block starts by itself, and the clocks wait for settle.
vvcc vcc 0 pwl(0 0 {ramp} {vcc})
vvdd vdd 0 pwl(0 0 {ramp} {vdd})
iref vcc iref 100u
xbias iref vbn vcc 0 bias

* CLOCK SOURCES
* Each 8 GHz source swings 300 mV under vcc (C level) with 15 ps edges through 50 ohm into
* a follower copy, which gives E level at every corner. The sources hang from vcc so that
* no base is driven above a collector while the supplies ramp. The mux follower is that of
* bench/cmlcore.sp, the divider followers those of the clock tree. The SR clock stays at C
* level through 250 ohm, as the clock tree's third stage, into the registers' own followers
* through the feeds of the lane.
.subckt follower_sr source out vbn vcc vss
rsource source base 50
xfollow vcc base out vss npn13G2 Nx=2
xdrop out sink vss rppd w=4u l=3u
xsink sink vbn vss vss sg13_lv_nmos w=120u l=0.5u ng=12
.ends follower_sr
.subckt follower_div source out vbn vcc vss
rsource source base 50
xfollow vcc base out vss npn13G2 Nx=1
xdrop out sink vss rppd w=1u l=2.16u
xsink sink vbn vss vss sg13_lv_nmos w=32u l=0.5u ng=4
.ends follower_div

vckap ckasp vcc pulse(-0.3 0 {first_edge - 7.5p} 15p 15p {period/2 - 15p} {period})
vckan ckasn vcc pulse(0 -0.3 {first_edge - 7.5p} 15p 15p {period/2 - 15p} {period})
xfollowap ckasp ckdivap vbn vcc 0 follower_div
xfollowan ckasn ckdivan vbn vcc 0 follower_div

vckbp ckbsp vcc pulse(-0.3 0 {load_edge - 7.5p} 15p 15p {period/2 - 15p} {period})
vckbn ckbsn vcc pulse(0 -0.3 {load_edge - 7.5p} 15p 15p {period/2 - 15p} {period})
rsrp ckbsp cksrp 250
rsrn ckbsn cksrn 250
xfollowbp ckbsp ckdivbp vbn vcc 0 follower_div
xfollowbn ckbsn ckdivbn vbn vcc 0 follower_div

vmuxp muxsp vcc pulse(-0.3 0 {mux_edge - 7.5p} 15p 15p {period/2 - 15p} {period})
vmuxn muxsn vcc pulse(0 -0.3 {mux_edge - 7.5p} 15p 15p {period/2 - 15p} {period})
xfollowmuxp muxsp ckmuxp vbn vcc 0 follower_sr
xfollowmuxn muxsn ckmuxn vbn vcc 0 follower_sr

cwdivap ckdivap 0 15f   $ wire estimate
cwdivan ckdivan 0 15f   $ wire estimate
cwdivbp ckdivbp 0 15f   $ wire estimate
cwdivbn ckdivbn 0 15f   $ wire estimate
cwsrp cksrp 0 15.4f   $ tree output node and the two feeds' near halves
cwsrn cksrn 0 15.4f
rwsrep cksrp cksrep 11.7   $ feed to the even register, 40 um of metal4
rwsren cksrn cksren 11.7
rwsrop cksrp cksrop 11.7   $ feed to the odd register
rwsron cksrn cksron 11.7
cwsrep cksrep 0 2.7f
cwsren cksren 0 2.7f
cwsrop cksrop 0 2.7f
cwsron cksron 0 2.7f
cwmuxp ckmuxp 0 15f   $ wire estimate
cwmuxn ckmuxn 0 15f   $ wire estimate

* RESETS
* The C-level releases stand for the reset chain's 500 ohm outputs, each half a period
* after an edge of its own divider's clock. The CMOS dividers leave reset while ck16 is
* still, so their first count is the first ck16 edge.
vrstap rstasp vcc pwl(0 0 {release_a} 0 {release_a + 20p} -0.3)
vrstan rstasn vcc pwl(0 -0.3 {release_a} -0.3 {release_a + 20p} 0)
rrstap rstasp rstap 500
rrstan rstasn rstan 500
vrstbp rstbsp vcc pwl(0 0 {release_b} 0 {release_b + 20p} -0.3)
vrstbn rstbsn vcc pwl(0 -0.3 {release_b} -0.3 {release_b + 20p} 0)
rrstbp rstbsp rstbp 500
rrstbn rstbsn rstbn 500
vrstcmos rstcmoss 0 pwl(0 0 {settle + 0.3n} 0 {settle + 0.33n} {vdd})
rrstcmos rstcmoss rst_n 300
crst rst_n 0 10f   $ wire estimate

* HBT DIVIDERS
* Divider A gives c16 for the TSPC clock, divider B gives ld for the shift registers.
xdiva ckdivap ckdivan rstap rstan lda_p lda_n c16a_p c16a_n vbn vcc 0 div5_hbt
xdivb ckdivbp ckdivbn rstbp rstbn ldb_p ldb_n c16b_p c16b_n vbn vcc 0 div5_hbt
cwlda_p lda_p 0 30f   $ wire estimate
cwlda_n lda_n 0 30f   $ wire estimate
cwldb_p ldb_p 0 5.4f   $ the two feeds' near halves
cwldb_n ldb_n 0 5.4f
rwldbe_p ldb_p ldbe_p 11.7   $ feed to the even register, 40 um of metal4
rwldbe_n ldb_n ldbe_n 11.7
rwldbo_p ldb_p ldbo_p 11.7   $ feed to the odd register
rwldbo_n ldb_n ldbo_n 11.7
cwldbe_p ldbe_p 0 2.7f
cwldbe_n ldbe_n 0 2.7f
cwldbo_p ldbo_p 0 2.7f
cwldbo_n ldbo_n 0 2.7f
cwc16a_p c16a_p 0 10f   $ wire estimate
cwc16a_n c16a_n 0 10f   $ wire estimate
cwc16b_p c16b_p 0 10f   $ wire estimate
cwc16b_n c16b_n 0 10f   $ wire estimate

* TSPC CLOCK AND LOAD ENABLE
xtoclk c16a_p c16a_n ck16 ck16b vbn vcc vdd 0 cml_to_cmos
xdiv5c ck16 rst_n clk320 ld320 vdd 0 div5_cmos
xdiv2 clk320 rst_n clk160 vdd 0 div2_cmos
cwck16 ck16 0 40f   $ wire estimate
cwld320 ld320 0 40f   $ wire estimate
cwclk320 clk320 0 10f   $ wire estimate, with the logic's clock input
cwclk160 clk160 0 10f   $ wire estimate, with the logic's clock input

* WORD
* A static word through 300 ohm each. Streams 0, 3, 4, 7 and 8 carry 10101 and the others
* 01010, so every stream changes at four of its five bit boundaries in both directions.
.subckt word_one word vdd
rdrive vdd word 300
cwire word 0 5f   $ wire estimate
.ends word_one
.subckt word_zero word
rdrive 0 word 300
cwire word 0 5f   $ wire estimate
.ends word_zero
xw0 w0 vdd word_one
xw1 w1 word_zero
xw2 w2 word_zero
xw3 w3 vdd word_one
xw4 w4 vdd word_one
xw5 w5 word_zero
xw6 w6 word_zero
xw7 w7 vdd word_one
xw8 w8 vdd word_one
xw9 w9 word_zero
xw10 w10 word_zero
xw11 w11 vdd word_one
xw12 w12 vdd word_one
xw13 w13 word_zero
xw14 w14 word_zero
xw15 w15 vdd word_one
xw16 w16 vdd word_one
xw17 w17 word_zero
xw18 w18 word_zero
xw19 w19 vdd word_one
xw20 w20 vdd word_one
xw21 w21 word_zero
xw22 w22 word_zero
xw23 w23 vdd word_one
xw24 w24 vdd word_one
xw25 w25 word_zero
xw26 w26 word_zero
xw27 w27 vdd word_one
xw28 w28 vdd word_one
xw29 w29 word_zero
xw30 w30 word_zero
xw31 w31 vdd word_one
xw32 w32 vdd word_one
xw33 w33 word_zero
xw34 w34 word_zero
xw35 w35 vdd word_one
xw36 w36 vdd word_one
xw37 w37 word_zero
xw38 w38 word_zero
xw39 w39 vdd word_one
xw40 w40 vdd word_one
xw41 w41 word_zero
xw42 w42 word_zero
xw43 w43 vdd word_one
xw44 w44 vdd word_one
xw45 w45 word_zero
xw46 w46 word_zero
xw47 w47 vdd word_one
xw48 w48 vdd word_one
xw49 w49 word_zero

* TSPC REGISTERS
xtspc0 w0 w10 w20 w30 w40 ld320 ck16 s0 sb0 vdd 0 tspc_sr5
xtspc1 w1 w11 w21 w31 w41 ld320 ck16 s1 sb1 vdd 0 tspc_sr5
xtspc2 w2 w12 w22 w32 w42 ld320 ck16 s2 sb2 vdd 0 tspc_sr5
xtspc3 w3 w13 w23 w33 w43 ld320 ck16 s3 sb3 vdd 0 tspc_sr5
xtspc4 w4 w14 w24 w34 w44 ld320 ck16 s4 sb4 vdd 0 tspc_sr5
xtspc5 w5 w15 w25 w35 w45 ld320 ck16 s5 sb5 vdd 0 tspc_sr5
xtspc6 w6 w16 w26 w36 w46 ld320 ck16 s6 sb6 vdd 0 tspc_sr5
xtspc7 w7 w17 w27 w37 w47 ld320 ck16 s7 sb7 vdd 0 tspc_sr5
xtspc8 w8 w18 w28 w38 w48 ld320 ck16 s8 sb8 vdd 0 tspc_sr5
xtspc9 w9 w19 w29 w39 w49 ld320 ck16 s9 sb9 vdd 0 tspc_sr5

* CONVERTERS
xconv0 s0 sb0 cs0_p cs0_n vbn vcc vdd 0 cmos_to_cml
xconv1 s1 sb1 cs1_p cs1_n vbn vcc vdd 0 cmos_to_cml
xconv2 s2 sb2 cs2_p cs2_n vbn vcc vdd 0 cmos_to_cml
xconv3 s3 sb3 cs3_p cs3_n vbn vcc vdd 0 cmos_to_cml
xconv4 s4 sb4 cs4_p cs4_n vbn vcc vdd 0 cmos_to_cml
xconv5 s5 sb5 cs5_p cs5_n vbn vcc vdd 0 cmos_to_cml
xconv6 s6 sb6 cs6_p cs6_n vbn vcc vdd 0 cmos_to_cml
xconv7 s7 sb7 cs7_p cs7_n vbn vcc vdd 0 cmos_to_cml
xconv8 s8 sb8 cs8_p cs8_n vbn vcc vdd 0 cmos_to_cml
xconv9 s9 sb9 cs9_p cs9_n vbn vcc vdd 0 cmos_to_cml

* SHIFT REGISTERS
xsreven cs0_p cs0_n cs2_p cs2_n cs4_p cs4_n cs6_p cs6_n cs8_p cs8_n
+ ldbe_p ldbe_n cksrep cksren e0_p e0_n en_p en_n vbn vcc 0 cml_sr5
xsrodd cs1_p cs1_n cs3_p cs3_n cs5_p cs5_n cs7_p cs7_n cs9_p cs9_n
+ ldbo_p ldbo_n cksrop cksron o0_p o0_n on_p on_n vbn vcc 0 cml_sr5

* MUX BLOCK
xmux e0_p e0_n o0_p o0_n en_p en_n ckmuxp ckmuxn mainp mainn prep pren postp postn tapp tapn vbn vcc 0 mux_block

* PREDRIVER INPUTS
* The mux block's outputs lie after the shift registers and only need their load. Each
* carries the base of a predriver input follower and its wire as capacitance, because the
* transistor predrivers stop the run at slow with nan in a self-heating node.
cmainp mainp 0 25f   $ follower base and wire estimate
cmainn mainn 0 25f   $ follower base and wire estimate
cprep prep 0 25f   $ follower base and wire estimate
cpren pren 0 25f   $ follower base and wire estimate
cpostp postp 0 25f   $ follower base and wire estimate
cpostn postn 0 25f   $ follower base and wire estimate

* WIRES
cws0 s0 0 10f   $ wire estimate
cwsb0 sb0 0 10f   $ wire estimate
cws1 s1 0 10f   $ wire estimate
cwsb1 sb1 0 10f   $ wire estimate
cws2 s2 0 10f   $ wire estimate
cwsb2 sb2 0 10f   $ wire estimate
cws3 s3 0 10f   $ wire estimate
cwsb3 sb3 0 10f   $ wire estimate
cws4 s4 0 10f   $ wire estimate
cwsb4 sb4 0 10f   $ wire estimate
cws5 s5 0 10f   $ wire estimate
cwsb5 sb5 0 10f   $ wire estimate
cws6 s6 0 10f   $ wire estimate
cwsb6 sb6 0 10f   $ wire estimate
cws7 s7 0 10f   $ wire estimate
cwsb7 sb7 0 10f   $ wire estimate
cws8 s8 0 10f   $ wire estimate
cwsb8 sb8 0 10f   $ wire estimate
cws9 s9 0 10f   $ wire estimate
cwsb9 sb9 0 10f   $ wire estimate
cwcs0_p cs0_p 0 20f   $ wire estimate
cwcs0_n cs0_n 0 20f   $ wire estimate
cwcs1_p cs1_p 0 20f   $ wire estimate
cwcs1_n cs1_n 0 20f   $ wire estimate
cwcs2_p cs2_p 0 20f   $ wire estimate
cwcs2_n cs2_n 0 20f   $ wire estimate
cwcs3_p cs3_p 0 20f   $ wire estimate
cwcs3_n cs3_n 0 20f   $ wire estimate
cwcs4_p cs4_p 0 20f   $ wire estimate
cwcs4_n cs4_n 0 20f   $ wire estimate
cwcs5_p cs5_p 0 20f   $ wire estimate
cwcs5_n cs5_n 0 20f   $ wire estimate
cwcs6_p cs6_p 0 20f   $ wire estimate
cwcs6_n cs6_n 0 20f   $ wire estimate
cwcs7_p cs7_p 0 20f   $ wire estimate
cwcs7_n cs7_n 0 20f   $ wire estimate
cwcs8_p cs8_p 0 20f   $ wire estimate
cwcs8_n cs8_n 0 20f   $ wire estimate
cwcs9_p cs9_p 0 20f   $ wire estimate
cwcs9_n cs9_n 0 20f   $ wire estimate
cwe0_p e0_p 0 15f   $ wire estimate
cwe0_n e0_n 0 15f   $ wire estimate
cwo0_p o0_p 0 15f   $ wire estimate
cwo0_n o0_n 0 15f   $ wire estimate
cwen_p en_p 0 15f   $ wire estimate
cwen_n en_n 0 15f   $ wire estimate
cwon_p on_p 0 15f   $ wire estimate
cwon_n on_n 0 15f   $ wire estimate

.csparam tstop={tstop}
.csparam settle={settle}
.csparam tmax={tmax}
.control
set wr_singlescale
set wr_vecnames
save vbn xsreven.clk2p xsreven.clk2n ldbe_p ldbe_n c16a_p c16a_n c16b_p c16b_n e0_p e0_n o0_p o0_n ck16 ld320
+ cs0_p cs0_n cs1_p cs1_n cs2_p cs2_n cs3_p cs3_n cs4_p cs4_n cs5_p cs5_n cs6_p cs6_n cs7_p cs7_n
+ cs8_p cs8_n cs9_p cs9_n
tran 2p $&tstop 0 $&tmax uic
meas tran vbn_start find v(vbn) at=$&settle
let vbn_end_time = tstop - 1p
meas tran vbn_end find v(vbn) at=$&vbn_end_time
* The clock and ld that select 2 of the even register sees, at the centre of its row.
let cksr = v(xsreven.clk2p) - v(xsreven.clk2n)
let ldb = v(ldbe_p) - v(ldbe_n)
let c16a = v(c16a_p) - v(c16a_n)
let c16b = v(c16b_p) - v(c16b_n)
let e0 = v(e0_p) - v(e0_n)
let o0 = v(o0_p) - v(o0_n)
let cs0 = v(cs0_p) - v(cs0_n)
let cs1 = v(cs1_p) - v(cs1_n)
let cs2 = v(cs2_p) - v(cs2_n)
let cs3 = v(cs3_p) - v(cs3_n)
let cs4 = v(cs4_p) - v(cs4_n)
let cs5 = v(cs5_p) - v(cs5_n)
let cs6 = v(cs6_p) - v(cs6_n)
let cs7 = v(cs7_p) - v(cs7_n)
let cs8 = v(cs8_p) - v(cs8_n)
let cs9 = v(cs9_p) - v(cs9_n)
let ck16_level = v(ck16)
let ld320_level = v(ld320)
wrdata srload.txt cksr ldb c16a c16b e0 o0 ck16_level ld320_level cs0 cs1 cs2 cs3 cs4 cs5 cs6 cs7 cs8 cs9
rusage totcputime
.endc
.end
