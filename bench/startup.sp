* CASEL start-up bench, the whole lane as the load of the bias

* The run folder's wrapper includes the corner (header.spice), the leaf blocks with a 0 V sense
* source in series with each probed tail (cells.spice), the lane, the package and the list of
* saved vectors (saves.spice) ahead of this deck, and sets reset_release. bench/startup.py writes
* them.

.option warn=1 maxwarns=100000
.param stop=4n
.param ramp=100p
.param period=125p edge=25p

* SUPPLIES AND REFERENCE
* Both supplies and the reference current rise from zero together over the ramp.
vvcc vcc 0 pwl(0 0 {ramp} {vcc})
vvdd vdd 0 pwl(0 0 {ramp} {vdd})
iref vcc iref pwl(0 0 {ramp} 100u)

* BENCH CLOCK
* 8 GHz, 50% duty, +-0.3 V on each side from 50 ohm (600 mVppd at the pins), 25 ps 0-100% edges.
vckcm ckcm 0 pwl(0 0 {ramp} {0.9*vcc})
vckp ckp_source ckcm pulse(-0.3 0.3 0 {edge} {edge} {period/2 - edge} {period})
vckn ckn_source ckcm pulse(0.3 -0.3 0 {edge} {edge} {period/2 - edge} {period})
rckp ckp_source ckinp 50
rckn ckn_source ckinn 50

* HOST RESET
* Low from the start, released at reset_release with a 30 ps edge from 300 ohm.
vrst rst_source 0 pwl(0 0 {reset_release} 0 {reset_release + 30p} {vdd})
rrst rst_source rst_n 300
crst rst_n 0 10f

* WORDS
* Every word bit held at zero from 300 ohm, with 5 fF of wire.
vword word_source 0 0
.subckt word_wire source bit
rword source bit 300
cword bit 0 5f
.ends word_wire
xw0 word_source w0 word_wire
xw1 word_source w1 word_wire
xw2 word_source w2 word_wire
xw3 word_source w3 word_wire
xw4 word_source w4 word_wire
xw5 word_source w5 word_wire
xw6 word_source w6 word_wire
xw7 word_source w7 word_wire
xw8 word_source w8 word_wire
xw9 word_source w9 word_wire
xw10 word_source w10 word_wire
xw11 word_source w11 word_wire
xw12 word_source w12 word_wire
xw13 word_source w13 word_wire
xw14 word_source w14 word_wire
xw15 word_source w15 word_wire
xw16 word_source w16 word_wire
xw17 word_source w17 word_wire
xw18 word_source w18 word_wire
xw19 word_source w19 word_wire
xw20 word_source w20 word_wire
xw21 word_source w21 word_wire
xw22 word_source w22 word_wire
xw23 word_source w23 word_wire
xw24 word_source w24 word_wire
xw25 word_source w25 word_wire
xw26 word_source w26 word_wire
xw27 word_source w27 word_wire
xw28 word_source w28 word_wire
xw29 word_source w29 word_wire
xw30 word_source w30 word_wire
xw31 word_source w31 word_wire
xw32 word_source w32 word_wire
xw33 word_source w33 word_wire
xw34 word_source w34 word_wire
xw35 word_source w35 word_wire
xw36 word_source w36 word_wire
xw37 word_source w37 word_wire
xw38 word_source w38 word_wire
xw39 word_source w39 word_wire
xw40 word_source w40 word_wire
xw41 word_source w41 word_wire
xw42 word_source w42 word_wire
xw43 word_source w43 word_wire
xw44 word_source w44 word_wire
xw45 word_source w45 word_wire
xw46 word_source w46 word_wire
xw47 word_source w47 word_wire
xw48 word_source w48 word_wire
xw49 word_source w49 word_wire

* CODES
* Static levels from 1 kohm: dcc_code 128, ffe_pre 11, ffe_post 33.
.subckt code_pin pin level=0
vcode source 0 {level}
rcode source pin 1k
.ends code_pin
xc0 c0 code_pin level=0
xc1 c1 code_pin level=0
xc2 c2 code_pin level=0
xc3 c3 code_pin level=0
xc4 c4 code_pin level=0
xc5 c5 code_pin level=0
xc6 c6 code_pin level=0
xc7 c7 code_pin level={vdd}
xpre0 pre0 code_pin level={vdd}
xpre1 pre1 code_pin level={vdd}
xpre2 pre2 code_pin level=0
xpre3 pre3 code_pin level={vdd}
xpost0 post0 code_pin level={vdd}
xpost1 post1 code_pin level=0
xpost2 post2 code_pin level=0
xpost3 post3 code_pin level=0
xpost4 post4 code_pin level=0
xpost5 post5 code_pin level={vdd}
xtxen tx_en code_pin level={vdd}
xstrobe strobe code_pin level=0
xswap swap code_pin level=0
cdecision decision 0 5f

* LANE
xlane ckinp ckinn rst_n w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16 w17 w18 w19
+ w20 w21 w22 w23 w24 w25 w26 w27 w28 w29 w30 w31 w32 w33 w34 w35 w36 w37 w38 w39 w40 w41 w42
+ w43 w44 w45 w46 w47 w48 w49 c0 c1 c2 c3 c4 c5 c6 c7 pre0 pre1 pre2 pre3
+ post0 post1 post2 post3 post4 post5 tx_en strobe swap decision padp padn clk320 clk160 rst_lane_n iref vbn vcc vdd 0 lane

* PACKAGE AND LINE
* Within 4 ns no reflection returns from the far end of the twinax, so the pads see the line's
* odd-mode impedance, 50 ohm a wire, behind the bond wires. The line is taken as charged to the
* pads' common mode, as it is once the supplies have been up for longer than a round trip.
xbondp padp nearp bondwire
xbondn padn nearn bondwire
rline nearp nearn 100

.tran 2p {stop} uic

.control
set filetype=ascii
run
write startup.raw
.endc

.end
