* CASEL SR clock lag bench
* The run folder's wrapper includes the corner header, the cells and the lane, and names the
* SR clock nets to read in srlag_probe.spice.
.option warn=1
.param ramp=100p period=125p edge=25p stop=3n

* SUPPLIES AND REFERENCE
* The run starts from zero and ramps both supplies, as the clock-path benches do.
vvcc vcc 0 pwl(0 0 {ramp} {vcc})
vvdd vdd 0 pwl(0 0 {ramp} {vdd})
iref vcc iref 100u

* BENCH CLOCK
* 8 GHz, +-0.3 V on each side from 50 ohm, 25 ps edges, the duty of the clock-path bench at 50%.
vckcm ckcm 0 pwl(0 0 {ramp} {0.9*vcc})
vckp ckp_source ckcm pulse(-0.3 0.3 0 {edge} {edge} {period/2 - edge} {period})
vckn ckn_source ckcm pulse(0.3 -0.3 0 {edge} {edge} {period/2 - edge} {period})
rckp ckp_source ckinp 50
rckn ckn_source ckinn 50

* HELD PINS
* rst_n low keeps the dividers in reset, so ld stays low and the registers shift. Words and
* codes come through 1 kohm, dcc_code 128.
.subckt held_pin pin level=0
vlevel source 0 {level}
rlevel source pin 1k
.ends held_pin
xrst rst_n held_pin level=0
xc0 c0 held_pin level=0
xc1 c1 held_pin level=0
xc2 c2 held_pin level=0
xc3 c3 held_pin level=0
xc4 c4 held_pin level=0
xc5 c5 held_pin level=0
xc6 c6 held_pin level=0
xc7 c7 held_pin level={vdd}
xtxen tx_en held_pin level=0
xpre0 pre0 held_pin level=0
xpre1 pre1 held_pin level=0
xpre2 pre2 held_pin level=0
xpre3 pre3 held_pin level=0
xpost0 post0 held_pin level=0
xpost1 post1 held_pin level=0
xpost2 post2 held_pin level=0
xpost3 post3 held_pin level=0
xpost4 post4 held_pin level=0
xpost5 post5 held_pin level=0
xstrobe strobe held_pin level=0
xswap swap held_pin level=0
xword w held_pin level=0

xlane ckinp ckinn rst_n w w w w w w w w w w w w w w w w w w w w w w w w w w w w w w w w w w w w w w w w w w w w w w w w w w
+ c0 c1 c2 c3 c4 c5 c6 c7 pre0 pre1 pre2 pre3 post0 post1 post2 post3 post4 post5 tx_en
+ strobe swap decision padp padn clk320 clk160 rst_lane_n iref vbn vcc vdd 0 lane
rpadp padp vcc 50
rpadn padn vcc 50

.include srlag_probe.spice
.end
