* CASEL clock path bench

* The run folder's wrapper includes the corner header and the cells ahead of this deck.
* Count the lines with "exceeded" in the log for the operating-area check.

.option warn=1
.param duty=0.5
.param sweep_codes=0                   $ 1 steps through every code, 0 through code_a, code_b and code_c
.param code_a=0 code_b=128 code_c=255
.param dwell=1.5n                      $ at each code
.param sweep_start=4n                  $ first code, after the bias and the DAC have settled
.param code_first=0 code_count=256     $ a sweep may cover part of the range, code_first 0 or 128
.param count_down=0                    $ 1 counts down from code_first, which must then be 127
.param reset_sequence=1                $ 0 stops after the codes
.param ramp=100p                       $ supply ramp
.param max_step_ps=1
.param tper=125p tedge=15p
.param vamp=0.6                        $ 600 mVppd at the source, 300 mVppd at the pins
.param vcm={0.9*vcc}                   $ same as the on-chip divider, so no dc flows in the 50 ohm
.param trel=4n                         $ rst_n release in the reset sequence
.param release_reset=0                 $ 1 releases rst_n at trel, for the reset sequence
.param down={sweep_codes*count_down}

* SUPPLIES AND BIAS
* The run starts from zero and ramps the supplies, as the lane does, and the bias starts itself.
* No solver finds the operating point of this deck at every corner (KLU fails at typ, Sparse at
* slow, both with NaN in npn13G2's self-heating), and the ramp needs no guess or forced net.
vcc vcc 0 pwl(0 0 {ramp} {vcc})
vdd vdd 0 pwl(0 0 {ramp} {vdd})
iref vcc iref pwl(0 0 {ramp} 100u)
xbias iref vbn vcc 0 bias

* BENCH CLOCK
* 15 ps 20-80 edges from 50 ohm on each side, running from the end of the ramp. Each side is
* the sum of a high and a low pulse on the common mode.
vckcm ckcm 0 pwl(0 0 {ramp} {vcm})
vckph sp ckpmid pulse(0 {vamp/2} {ramp} {tedge/0.6} {tedge/0.6} {duty*tper-tedge/0.6} {tper})
vckpl ckpmid ckcm pulse(0 {-vamp/2} {ramp+duty*tper} {tedge/0.6} {tedge/0.6} {(1-duty)*tper-tedge/0.6} {tper})
vcknh sn cknmid pulse(0 {-vamp/2} {ramp} {tedge/0.6} {tedge/0.6} {duty*tper-tedge/0.6} {tper})
vcknl cknmid ckcm pulse(0 {vamp/2} {ramp+duty*tper} {tedge/0.6} {tedge/0.6} {(1-duty)*tper-tedge/0.6} {tper})
rckp sp ckinp 50
rckn sn ckinn 50
cpadp ckinp 0 100f                     $ pad and ESD
cpadn ckinn 0 100f

* DCC CODE
* Every code line rises with the supply to code 128 and leaves it for the first code 50 ps
* before sweep_start. A code line is a list source in series with a counter source, and
* sweep_codes chooses which of the two moves. The counter's bit k is a square wave of period
* 2^(k+1) dwell, so the code counts up by one every dwell from code_first. With count_down the
* counter's low bits are inverted and the code counts down from 127.
.func bitof(value, k) {floor(value/2**k)-2*floor(value/2**(k+1))}
.func mid(k) {bitof(128, k)}
.func listed(k, n) {(1 - sweep_codes)*bitof(n < 1 ? code_a : (n < 2 ? code_b : code_c), k)}
vc0 c0s c0m pwl(0 0 {ramp} {vdd*(mid(0) - down)} {sweep_start - 50p} {vdd*(mid(0) - down)} {sweep_start - 20p} {vdd*listed(0,0)}
+ {sweep_start + dwell - 10p} {vdd*listed(0,0)} {sweep_start + dwell + 10p} {vdd*listed(0,1)}
+ {sweep_start + 2*dwell - 10p} {vdd*listed(0,1)} {sweep_start + 2*dwell + 10p} {vdd*listed(0,2)})
vc1 c1s c1m pwl(0 0 {ramp} {vdd*(mid(1) - down)} {sweep_start - 50p} {vdd*(mid(1) - down)} {sweep_start - 20p} {vdd*listed(1,0)}
+ {sweep_start + dwell - 10p} {vdd*listed(1,0)} {sweep_start + dwell + 10p} {vdd*listed(1,1)}
+ {sweep_start + 2*dwell - 10p} {vdd*listed(1,1)} {sweep_start + 2*dwell + 10p} {vdd*listed(1,2)})
vc2 c2s c2m pwl(0 0 {ramp} {vdd*(mid(2) - down)} {sweep_start - 50p} {vdd*(mid(2) - down)} {sweep_start - 20p} {vdd*listed(2,0)}
+ {sweep_start + dwell - 10p} {vdd*listed(2,0)} {sweep_start + dwell + 10p} {vdd*listed(2,1)}
+ {sweep_start + 2*dwell - 10p} {vdd*listed(2,1)} {sweep_start + 2*dwell + 10p} {vdd*listed(2,2)})
vc3 c3s c3m pwl(0 0 {ramp} {vdd*(mid(3) - down)} {sweep_start - 50p} {vdd*(mid(3) - down)} {sweep_start - 20p} {vdd*listed(3,0)}
+ {sweep_start + dwell - 10p} {vdd*listed(3,0)} {sweep_start + dwell + 10p} {vdd*listed(3,1)}
+ {sweep_start + 2*dwell - 10p} {vdd*listed(3,1)} {sweep_start + 2*dwell + 10p} {vdd*listed(3,2)})
vc4 c4s c4m pwl(0 0 {ramp} {vdd*(mid(4) - down)} {sweep_start - 50p} {vdd*(mid(4) - down)} {sweep_start - 20p} {vdd*listed(4,0)}
+ {sweep_start + dwell - 10p} {vdd*listed(4,0)} {sweep_start + dwell + 10p} {vdd*listed(4,1)}
+ {sweep_start + 2*dwell - 10p} {vdd*listed(4,1)} {sweep_start + 2*dwell + 10p} {vdd*listed(4,2)})
vc5 c5s c5m pwl(0 0 {ramp} {vdd*(mid(5) - down)} {sweep_start - 50p} {vdd*(mid(5) - down)} {sweep_start - 20p} {vdd*listed(5,0)}
+ {sweep_start + dwell - 10p} {vdd*listed(5,0)} {sweep_start + dwell + 10p} {vdd*listed(5,1)}
+ {sweep_start + 2*dwell - 10p} {vdd*listed(5,1)} {sweep_start + 2*dwell + 10p} {vdd*listed(5,2)})
vc6 c6s c6m pwl(0 0 {ramp} {vdd*(mid(6) - down)} {sweep_start - 50p} {vdd*(mid(6) - down)} {sweep_start - 20p} {vdd*listed(6,0)}
+ {sweep_start + dwell - 10p} {vdd*listed(6,0)} {sweep_start + dwell + 10p} {vdd*listed(6,1)}
+ {sweep_start + 2*dwell - 10p} {vdd*listed(6,1)} {sweep_start + 2*dwell + 10p} {vdd*listed(6,2)})
vc7 c7s c7m pwl(0 0 {ramp} {vdd*(mid(7))} {sweep_start - 50p} {vdd*(mid(7))} {sweep_start - 20p} {vdd*listed(7,0)}
+ {sweep_start + dwell - 10p} {vdd*listed(7,0)} {sweep_start + dwell + 10p} {vdd*listed(7,1)}
+ {sweep_start + 2*dwell - 10p} {vdd*listed(7,1)} {sweep_start + 2*dwell + 10p} {vdd*listed(7,2)})
vk0 c0m 0 pulse({vdd*down} {vdd*(sweep_codes - down)} {sweep_start + 1*dwell - 10p} 20p 20p {1*dwell - 20p} {2*dwell})
vk1 c1m 0 pulse({vdd*down} {vdd*(sweep_codes - down)} {sweep_start + 2*dwell - 10p} 20p 20p {2*dwell - 20p} {4*dwell})
vk2 c2m 0 pulse({vdd*down} {vdd*(sweep_codes - down)} {sweep_start + 4*dwell - 10p} 20p 20p {4*dwell - 20p} {8*dwell})
vk3 c3m 0 pulse({vdd*down} {vdd*(sweep_codes - down)} {sweep_start + 8*dwell - 10p} 20p 20p {8*dwell - 20p} {16*dwell})
vk4 c4m 0 pulse({vdd*down} {vdd*(sweep_codes - down)} {sweep_start + 16*dwell - 10p} 20p 20p {16*dwell - 20p} {32*dwell})
vk5 c5m 0 pulse({vdd*down} {vdd*(sweep_codes - down)} {sweep_start + 32*dwell - 10p} 20p 20p {32*dwell - 20p} {64*dwell})
vk6 c6m 0 pulse({vdd*down} {vdd*(sweep_codes - down)} {sweep_start + 64*dwell - 10p} 20p 20p {64*dwell - 20p} {128*dwell})
vk7 c7m 0 pulse(0 {vdd*(sweep_codes - down)} {sweep_start + (128 - code_first)*dwell - 10p} 20p 20p {128*dwell - 20p} {256*dwell})
rc0 c0s c0 1k
rc1 c1s c1 1k
rc2 c2s c2 1k
rc3 c3s c3 1k
rc4 c4s c4 1k
rc5 c5s c5 1k
rc6 c6s c6 1k
rc7 c7s c7 1k

* CHIP RESET
* rst_n holds the dividers through the code runs, so that their five-period load pattern on the
* clock tree does not reach the two periods that each code is read over.
vrst rsts 0 pwl(0 0 {trel} 0 {trel + 50p} {vdd*release_reset})
rrst rsts rst_n 200

* CLOCK PATH
xckin ckinp ckinn ckap ckan vbn vcc 0 clock_input
xdcc ckap ckan ckbp ckbn c0 c1 c2 c3 c4 c5 c6 c7 vbn vcc vdd 0 dcc_buffer
xtree ckbp ckbn ckmuxp ckmuxn cksrp cksrn ckdivp ckdivn vbn vcc 0 clock_tree
xreset rst_n ckdivp ckdivn rstp rstn ck16 rst16_n clk320 rst320_n vbn vcc vdd 0 reset_sync
xdiv5h ckdivp ckdivn rstp rstn ldp ldn c16p c16n vbn vcc 0 div5_hbt
xtoclk c16p c16n ck16 ck16b vbn vcc vdd 0 cml_to_cmos
xdiv5c ck16 rst16_n clk320 ld320 vdd 0 div5_cmos
xdiv2 clk320 rst320_n clk160 vdd 0 div2_cmos

* LOWER-PAIR LOAD
* One clock pair of one emitter under cascodes that stand for the upper pair. The loads are
* one instance a pair because lumped pairs of ten emitters stop the operating point converging.
.subckt lowerpairs inp inn vbn vcc vss
xinp cp inp tail vss npn13G2 Nx=1
xinn cn inn tail vss npn13G2 Nx=1
xcasp op vcc cp vss npn13G2 Nx=1
xcasn on vcc cn vss npn13G2 Nx=1
rloadp vcc op 333
rloadn vcc on 333
xtail tail vbn vss vss sg13_lv_nmos w=36u l=0.5u ng=4
.ends lowerpairs

* SHIFT REGISTER CLOCK INPUTS
* Each register's clock follower pair and clock line as in spice/cml_sr5.sp, fed through the
* lane's feeds. Each flop's two latch clock pairs are lumped as one pair of two emitters at the
* flop's tap. One npn with its base at vcc stands for the latches' upper pairs and holds both
* collectors one Vbe under vcc, as the latches' emitter nodes are, through the supply ramp too.
.subckt flopclock inp inn vbn vcc vss
xupper vcc vcc top vss npn13G2 Nx=2
xinp top inp tail vss npn13G2 Nx=2
xinn top inn tail vss npn13G2 Nx=2
xtail tail vbn vss vss sg13_lv_nmos w=64u l=0.5u ng=8
.ends flopclock
.subckt srclock ckp ckn vbn vcc vss
xfollowp vcc ckp clk2p vss npn13G2 Nx=2
xfollown vcc ckn clk2n vss npn13G2 Nx=2
xdropp clk2p sinkp vss rppd w=4u l=5.18u
xdropn clk2n sinkn vss rppd w=4u l=5.18u
xsinkp sinkp vbn vss vss sg13_lv_nmos w=80u l=0.5u ng=20
xsinkn sinkn vbn vss vss sg13_lv_nmos w=80u l=0.5u ng=20
rclk1p clk2p clk1p 25.2
rclk0p clk1p clk0p 25.2
rclk3p clk2p clk3p 25.2
rclk4p clk3p clk4p 25.2
rclk1n clk2n clk1n 25.2
rclk0n clk1n clk0n 25.2
rclk3n clk2n clk3n 25.2
rclk4n clk3n clk4n 25.2
cclk0p clk0p vss 11.56f
cclk1p clk1p vss 11.56f
cclk2p clk2p vss 11.56f
cclk3p clk3p vss 11.56f
cclk4p clk4p vss 11.56f
cclk0n clk0n vss 11.56f
cclk1n clk1n vss 11.56f
cclk2n clk2n vss 11.56f
cclk3n clk3n vss 11.56f
cclk4n clk4n vss 11.56f
cclk0 clk0p clk0n 1.33f
cclk1 clk1p clk1n 1.33f
cclk2 clk2p clk2n 1.33f
cclk3 clk3p clk3n 1.33f
cclk4 clk4p clk4n 1.33f
xflop0 clk0p clk0n vbn vcc vss flopclock
xflop1 clk1p clk1n vbn vcc vss flopclock
xflop2 clk2p clk2n vbn vcc vss flopclock
xflop3 clk3p clk3n vbn vcc vss flopclock
xflop4 clk4p clk4n vbn vcc vss flopclock
.ends srclock
rwcksrpe cksrp cksrpe 11.7                      $ feeds to the two registers, 40 um of metal4 each
rwcksrne cksrn cksrne 11.7
rwcksrpo cksrp cksrpo 11.7
rwcksrno cksrn cksrno 11.7
cwcksrp cksrp 0 5.4f
cwcksrn cksrn 0 5.4f
cwcksrpe cksrpe 0 2.7f
cwcksrne cksrne 0 2.7f
cwcksrpo cksrpo 0 2.7f
cwcksrno cksrno 0 2.7f
xsreven cksrpe cksrne vbn vcc 0 srclock
xsrodd cksrpo cksrno vbn vcc 0 srclock

* LOAD SELECTS
* Two registers of five load selects each on ld, 0.9 mA a pair. The capacitance is that of the
* lane's two ld feeds and the registers' ld lines, lumped.
xldload0 ldp ldn vbn vcc 0 lowerpairs
xldload1 ldp ldn vbn vcc 0 lowerpairs
xldload2 ldp ldn vbn vcc 0 lowerpairs
xldload3 ldp ldn vbn vcc 0 lowerpairs
xldload4 ldp ldn vbn vcc 0 lowerpairs
xldload5 ldp ldn vbn vcc 0 lowerpairs
xldload6 ldp ldn vbn vcc 0 lowerpairs
xldload7 ldp ldn vbn vcc 0 lowerpairs
xldload8 ldp ldn vbn vcc 0 lowerpairs
xldload9 ldp ldn vbn vcc 0 lowerpairs
cwldp ldp 0 103f
cwldn ldn 0 103f

* MUX BLOCK
* The mux branch drives the mux block itself, with the lane's wire on each branch. e0 is held
* high and o0 low from a shift register's 300 ohm collector load, as in the loop bench, so the
* block draws its running current and main toggles with the local clock. En is held high.
cwckap ckap 0 10f                      $ wire estimates, as in the lane
cwckan ckan 0 10f
cwckbp ckbp 0 10f
cwckbn ckbn 0 10f
cwmuxp ckmuxp 0 15f
cwmuxn ckmuxn 0 15f
cwdivp ckdivp 0 15f
cwdivn ckdivn 0 15f
vdhigh dhigh vcc 0
vdlow dlow vcc -0.3
re0p dhigh e0p 300
re0n dlow e0n 300
ro0p dlow o0p 300
ro0n dhigh o0n 300
renp dhigh enp 300
renn dlow enn 300
cwe0p e0p 0 15f
cwe0n e0n 0 15f
cwo0p o0p 0 15f
cwo0n o0n 0 15f
cwenp enp 0 15f
cwenn enn 0 15f
xmux e0p e0n o0p o0n enp enn ckmuxp ckmuxn mainp mainn prep pren postp postn lckp lckn vbn vcc 0 mux_block

* MUX BLOCK LOADS
* The predrivers carry the driver's tap bases as wire only. The detector's strobe and swap are
* held low, so it tracks the tap without deciding.
xpdmain mainp mainn dmainp dmainn vbn vcc 0 predriver
xpdpre prep pren dprep dpren vbn vcc 0 predriver
xpdpost postp postn dpostp dpostn vbn vcc 0 predriver
cwmainp mainp 0 15f
cwmainn mainn 0 15f
cwprep prep 0 15f
cwpren pren 0 15f
cwpostp postp 0 15f
cwpostn postn 0 15f
cwdmainp dmainp 0 20f
cwdmainn dmainn 0 20f
cwdprep dprep 0 20f
cwdpren dpren 0 20f
cwdpostp dpostp 0 20f
cwdpostn dpostn 0 20f
rstrobe 0 strobe 1k
rswap 0 swap 1k
xdetector lckp lckn strobe swap decision vbn vcc vdd 0 detector

* TSPC CLOCK LOAD
* Ten copies of the TSPC register's clock input inverter and the line to them.
xckln ck16l ck16 0 0 sg13_lv_nmos w=1.5u l=0.13u m=10
xcklp ck16l ck16 vdd vdd sg13_lv_pmos w=3u l=0.13u m=10
cwck16 ck16 0 20f                      $ wire estimate
cwck16l ck16l 0 30f
cwck16b ck16b 0 5f

.csparam sweep_codes={sweep_codes} code_a={code_a} code_b={code_b} code_c={code_c}
.csparam dwell={dwell} sweep_start={sweep_start} reset_sequence={reset_sequence} max_step_ps={max_step_ps}
.csparam code_first={code_first} code_count={code_count} count_down={count_down} trel={trel}
.control
set wr_singlescale
let ui = 125e-12
save ckmuxp ckmuxn lckp lckn xsreven.clk4p xsreven.clk4n rstp rstn c16p c16n ckdivp ckdivn ldp ldn
+ rst_n ck16 rst16_n clk320 rst320_n clk160

* DAC RANGE AND SIGN
* Even and odd UI are the high and low times of ckmuxp - ckmuxn. Each code is read over
* the last two whole clock periods of its dwell, and the difference between the two
* shows whether the code had settled.
let dwell_time = dwell
let start_time = sweep_start
if sweep_codes
  let count = code_count
else
  let count = 3
end
let stop_time = start_time + count * dwell_time + 2 * ui
let max_step = max_step_ps * 1e-12
tran 1p $&stop_time 0 $&max_step uic
let dm = v(ckmuxp)-v(ckmuxn)
let n = 0
while n lt count
  if sweep_codes
    let code = code_first + n
    if count_down
      let code = code_first - n
    end
  else
    if n eq 0
      let code = code_a
    end
    if n eq 1
      let code = code_b
    end
    if n eq 2
      let code = code_c
    end
  end
  let first = start_time + (n + 1) * dwell_time - 3.25 * ui
  let tr3 = 0
  meas tran tr1 when dm=0 rise=1 td=$&first
  meas tran tf1 when dm=0 fall=1 td=$&tr1
  meas tran tr2 when dm=0 rise=1 td=$&tf1
  meas tran tf2 when dm=0 fall=1 td=$&tr2
  meas tran tr3 when dm=0 rise=1 td=$&tf2
  * A measured time keeps about seven digits, 0.1 ps late in a long sweep, so the widths come
  * from trigger and target pairs, which keep the digits of the width itself.
  let start1 = tr1 - 10p
  let start2 = tr2 - 10p
  let start3 = tf2 - 10p
  meas tran high1 trig dm val=0 rise=1 td=$&start1 targ dm val=0 fall=1 td=$&start1
  meas tran low1 trig dm val=0 fall=1 td=$&start1 targ dm val=0 rise=1 td=$&tf1
  meas tran high2 trig dm val=0 rise=1 td=$&start2 targ dm val=0 fall=1 td=$&start2
  meas tran low2 trig dm val=0 fall=1 td=$&start3 targ dm val=0 rise=1 td=$&start3
  let high = high2*1e12
  let low = low2*1e12
  let mismatch = high-low
  let settle = mismatch - (high1-low1)*1e12
  * A failed measurement keeps its old value, so a last edge that is not after the first
  * one marks the code as failed.
  if tr3 gt first
    echo "code $&code high_ps $&high low_ps $&low ui_mismatch_ps $&mismatch settle_ps $&settle"
  else
    echo "code $&code failed"
  end
  let n = n + 1
end

if reset_sequence eq 0
  quit
end

* CODE 128 WITH THE RESET SEQUENCE
alterparam sweep_codes=0
alterparam code_a=128
alterparam code_b=128
alterparam code_c=128
alterparam release_reset=1
reset
let reset_stop = trel + 4.4e-9
tran 0.25p $&reset_stop uic
let dm = v(ckmuxp)-v(ckmuxn)
let reset_start = trel - 0.4e-9
meas tran tr1 when dm=0 rise=1 td=$&reset_start
meas tran tf1 when dm=0 fall=1 td=$&tr1
meas tran tr2 when dm=0 rise=1 td=$&tf1
let high = (tf1-tr1)*1e12
let low = (tr2-tf1)*1e12
let mismatch = high-low
echo "code 128 after reset high_ps $&high low_ps $&low ui_mismatch_ps $&mismatch"

* BRANCH SKEW
* The mux block's latches see lck, the even register's last flop sees clk4 at the end of its line.
let dl = v(lckp)-v(lckn)
let ds = v(xsreven.clk4p)-v(xsreven.clk4n)
meas tran tl when dl=0 rise=1 td=$&reset_start
meas tran ts when ds=0 rise=1 td=$&tl
meas tran tm when dm=0 rise=1 td=$&reset_start
let skew_latch = (ts-tl)*1e12
let skew_tree = (ts-tm)*1e12
let mux_buffer = (tl-tm)*1e12
echo "sr_lag_after_mux_latch_clock_ps $&skew_latch sr_lag_after_mux_branch_ps $&skew_tree mux_buffer_ps $&mux_buffer"

* RESET RELEASE
let dr = v(rstp)-v(rstn)
let dc16 = v(c16p)-v(c16n)
let dd = v(ckdivp)-v(ckdivn)
meas tran trstn when v(rst_n)=0.6 rise=1
meas tran trst when dr=0 fall=1 td=$&trstn
meas tran tc16 when dc16=0 rise=1 td=$&trst
meas tran tck16 when v(ck16)=0.6 rise=1 td=$&trst
meas tran trst16 when v(rst16_n)=0.6 rise=1
meas tran tck320 when v(clk320)=0.6 rise=1 td=$&trst16
meas tran trst320 when v(rst320_n)=0.6 rise=1
meas tran tck160 when v(clk160)=0.6 rise=1 td=$&trst320
let rst_after_rstn = (trst-trstn)*1e12
let c16_after_rst = (tc16-trst)*1e12
let ck16_after_c16 = (tck16-tc16)*1e12
let rst16_after_ck16 = (trst16-tck16)*1e12
let rst320_after_rst16 = (trst320-trst16)*1e12
let ck320_after_rst16 = (tck320-trst16)*1e12
echo "rst_n_release_ns $&trstn rst_fall_ns $&trst c16_first_rise_ns $&tc16 ck16_first_rise_ns $&tck16"
echo "rst16_n_rise_ns $&trst16 clk320_first_rise_ns $&tck320 rst320_n_rise_ns $&trst320 clk160_first_rise_ns $&tck160"
echo "c16_to_ck16_ps $&ck16_after_c16 ck16_to_rst16_n_ps $&rst16_after_ck16"

* RST PHASE TO THE DIVIDER CLOCK
meas tran tdr when dd=0 rise=1 td={$&trst-125e-12}
let rst_after_div_clock = (trst-tdr)*1e12
echo "rst_fall_after_div_clock_rise_ps $&rst_after_div_clock"

* LOAD ENABLE
let dl2 = v(ldp)-v(ldn)
meas tran tld1 when dl2=0 rise=2
meas tran tld2 when dl2=0 rise=3
meas tran tldf when dl2=0 fall=1 td=$&tld1
meas tran tcr when dc16=0 rise=1 td={$&tld1-700e-12}
meas tran tsr when ds=0 rise=1 td={$&tld1-125e-12}
let ld_period = (tld2-tld1)*1e12
let ld_width = (tldf-tld1)*1e12
let ld_after_c16 = (tld1-tcr)/ui
let ld_after_sr_edge = (tld1-tsr)*1e12
echo "ld_period_ps $&ld_period ld_width_ps $&ld_width ld_rise_after_c16_rise_ui $&ld_after_c16 ld_rise_after_sr_clock_rise_ps $&ld_after_sr_edge"
meas tran c16high when dc16=0 fall=1 td=$&tcr
let c16_high = (c16high-tcr)*1e12
echo "c16_high_ps $&c16_high"
meas tran tk1 when v(ck16)=0.6 rise=2
meas tran tk2 when v(ck16)=0.6 fall=1 td=$&tk1
meas tran tk3 when v(ck16)=0.6 rise=1 td=$&tk2
let ck16_duty = (tk2-tk1)/(tk3-tk1)
let ck16_delay = (tk1-tcr)*1e12
echo "ck16_duty $&ck16_duty"
.endc
.end
