CASEL model clock path, DCC skew against code and bench duty
.option warn=1
.param duty=0.5 code=128
.param tper=125p tedge=15p
.param vamp=0.6                        $ 600 mVppd at the source, 300 mVppd at the pins
.param vcm={0.9*vcc}                   $ same as the on-chip divider, so no dc flows in the 50 ohm

* OPERATING POINT
* A guess for the bias line and KLU let the operating point converge at every corner. With
* Sparse 1.3, gmin and source stepping fail at slow on the clock input pair and the bias.
.nodeset v(vbn)=0.6
.option klu

* SUPPLIES AND BIAS
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
iref vcc iref 100u
xbias iref vbn vcc 0 bias

* BENCH CLOCK
* 15 ps 20-80 edges from 50 ohm on each side. Each side is the sum of a high and a low pulse,
* so the clock sits at its common mode until 100 ps. The operating point then has every pair
* balanced, close to the heat its devices take while switching, because npn13G2 self-heating
* settles with a time constant near 5 ns, longer than the run.
vckcm ckcm 0 {vcm}
vckph sp ckpmid pulse(0 {vamp/2} 100p {tedge/0.6} {tedge/0.6} {duty*tper-tedge/0.6} {tper})
vckpl ckpmid ckcm pulse(0 {-vamp/2} {100p+duty*tper} {tedge/0.6} {tedge/0.6} {(1-duty)*tper-tedge/0.6} {tper})
vcknh sn cknmid pulse(0 {-vamp/2} 100p {tedge/0.6} {tedge/0.6} {duty*tper-tedge/0.6} {tper})
vcknl cknmid ckcm pulse(0 {vamp/2} {100p+duty*tper} {tedge/0.6} {tedge/0.6} {(1-duty)*tper-tedge/0.6} {tper})
rckp sp ckinp 50
rckn sn ckinn 50
cpadp ckinp 0 100f                     $ pad and ESD
cpadn ckinn 0 100f

* DCC CODE
* The code steps from 128 to the code under test between 20 and 50 ps, before the clock
* starts, because the operating point converges at code 128 but not at the ends of the range
* at every corner. 1 kohm stands for the logic's output driver.
.func bit(k) {floor(code/2**k)-2*floor(code/2**(k+1))}
.func mid(k) {floor(128/2**k)-2*floor(128/2**(k+1))}
vc0 c0s 0 pwl(0 {vdd*mid(0)} 20p {vdd*mid(0)} 50p {vdd*bit(0)})
vc1 c1s 0 pwl(0 {vdd*mid(1)} 20p {vdd*mid(1)} 50p {vdd*bit(1)})
vc2 c2s 0 pwl(0 {vdd*mid(2)} 20p {vdd*mid(2)} 50p {vdd*bit(2)})
vc3 c3s 0 pwl(0 {vdd*mid(3)} 20p {vdd*mid(3)} 50p {vdd*bit(3)})
vc4 c4s 0 pwl(0 {vdd*mid(4)} 20p {vdd*mid(4)} 50p {vdd*bit(4)})
vc5 c5s 0 pwl(0 {vdd*mid(5)} 20p {vdd*mid(5)} 50p {vdd*bit(5)})
vc6 c6s 0 pwl(0 {vdd*mid(6)} 20p {vdd*mid(6)} 50p {vdd*bit(6)})
vc7 c7s 0 pwl(0 {vdd*mid(7)} 20p {vdd*mid(7)} 50p {vdd*bit(7)})
rc0 c0s c0 1k
rc1 c1s c1 1k
rc2 c2s c2 1k
rc3 c3s c3 1k
rc4 c4s c4 1k
rc5 c5s c5 1k
rc6 c6s c6 1k
rc7 c7s c7 1k

* CLOCK PATH
xckin ckinp ckinn ckap ckan vbn vcc 0 clock_input
xdcc ckap ckan ckbp ckbn c0 c1 c2 c3 c4 c5 c6 c7 vbn vcc vdd 0 dcc_buffer
xtree ckbp ckbn ckmuxp ckmuxn cksrp cksrn ckdivp ckdivn vbn vcc 0 clock_tree
cwap ckap 0 10f                        $ wire estimate
cwan ckan 0 10f
cwbp ckbp 0 10f                        $ wire estimate
cwbn ckbn 0 10f
cwmuxp ckmuxp 0 15f                    $ wire estimate
cwmuxn ckmuxn 0 15f

* MUX BLOCK
* The real block, so its local clock buffer and followers load the tree and drive its own
* seven clock pairs. Its data inputs are held from 300 ohm at the shift registers' levels.
vdhigh dhigh 0 {vcc}
vdlow dlow 0 {vcc-0.3}
re0p dhigh e0p 300
re0n dlow e0n 300
ro0p dlow o0p 300
ro0n dhigh o0n 300
renp dhigh enp 300
renn dlow enn 300
xmux e0p e0n o0p o0n enp enn ckmuxp ckmuxn mainp mainn prep pren postp postn tapp tapn vbn vcc 0 mux_block

* PREDRIVER INPUTS
* Each mux output sees the predriver's input follower pair and its 0.5 mA sinks.
.subckt followerload inp inn vbn vcc vss
xfp vcc inp fp vss npn13G2 Nx=1
xfn vcc inn fn vss npn13G2 Nx=1
xrp fp sp vss rppd w=1u l=3.6u
xrn fn sn vss rppd w=1u l=3.6u
xmp sp vbn vss vss sg13_lv_nmos w=20u l=0.5u ng=4
xmn sn vbn vss vss sg13_lv_nmos w=20u l=0.5u ng=4
.ends followerload
xloadmain mainp mainn vbn vcc 0 followerload
xloadpre prep pren vbn vcc 0 followerload
xloadpost postp postn vbn vcc 0 followerload

* SHIFT REGISTER AND DIVIDER INPUT STAGES
* Each instance is two clock pairs of the branch's flops, lumped as one pair of two emitters
* under cascodes that stand for the latch above it. Ten carry the twenty latch pairs of the two
* shift registers, six the twelve pairs of the divider and reset flops at 0.6 mA. Lumps of four
* emitters stop the operating point converging.
.subckt lowerpair inp inn vbn vcc vss width=36u
xinp cp inp tail vss npn13G2 Nx=2
xinn cn inn tail vss npn13G2 Nx=2
xcasp op vcc cp vss npn13G2 Nx=2
xcasn on vcc cn vss npn13G2 Nx=2
rloadp vcc op 167
rloadn vcc on 167
xtail tail vbn vss vss sg13_lv_nmos w={2*width} l=0.5u ng=8
.ends lowerpair
xsr0 cksrp cksrn vbn vcc 0 lowerpair
xsr1 cksrp cksrn vbn vcc 0 lowerpair
xsr2 cksrp cksrn vbn vcc 0 lowerpair
xsr3 cksrp cksrn vbn vcc 0 lowerpair
xsr4 cksrp cksrn vbn vcc 0 lowerpair
xsr5 cksrp cksrn vbn vcc 0 lowerpair
xsr6 cksrp cksrn vbn vcc 0 lowerpair
xsr7 cksrp cksrn vbn vcc 0 lowerpair
xsr8 cksrp cksrn vbn vcc 0 lowerpair
xsr9 cksrp cksrn vbn vcc 0 lowerpair
cwsrp cksrp 0 40f                      $ wire estimate, two clock lines along ten latches
cwsrn cksrn 0 40f
xdiv0 ckdivp ckdivn vbn vcc 0 lowerpair width=24u
xdiv1 ckdivp ckdivn vbn vcc 0 lowerpair width=24u
xdiv2 ckdivp ckdivn vbn vcc 0 lowerpair width=24u
xdiv3 ckdivp ckdivn vbn vcc 0 lowerpair width=24u
xdiv4 ckdivp ckdivn vbn vcc 0 lowerpair width=24u
xdiv5 ckdivp ckdivn vbn vcc 0 lowerpair width=24u
cwdivp ckdivp 0 15f                    $ wire estimate
cwdivn ckdivn 0 15f

.control
* MUX CLOCK HIGH AND LOW TIMES
* The mux clock is the local clock where it drives the muxes' clock pairs, the detector's tap.
* Two windows of four periods each, from 0.35 ns and from 0.85 ns, show the thermal drift
* that is left.
tran 1p 1.52n
let lck = v(tapp)-v(tapn)
meas tran ea1 when lck=0 rise=1 td=0.35n
meas tran ea2 when lck=0 rise=2 td=0.35n
meas tran ea3 when lck=0 rise=3 td=0.35n
meas tran ea4 when lck=0 rise=4 td=0.35n
meas tran ea5 when lck=0 rise=5 td=0.35n
meas tran ef1 when lck=0 fall=1 td=$&ea1
meas tran ef2 when lck=0 fall=2 td=$&ea1
meas tran ef3 when lck=0 fall=3 td=$&ea1
meas tran ef4 when lck=0 fall=4 td=$&ea1
meas tran la1 when lck=0 rise=1 td=0.85n
meas tran la2 when lck=0 rise=2 td=0.85n
meas tran la3 when lck=0 rise=3 td=0.85n
meas tran la4 when lck=0 rise=4 td=0.85n
meas tran la5 when lck=0 rise=5 td=0.85n
meas tran lf1 when lck=0 fall=1 td=$&la1
meas tran lf2 when lck=0 fall=2 td=$&la1
meas tran lf3 when lck=0 fall=3 td=$&la1
meas tran lf4 when lck=0 fall=4 td=$&la1
meas tran top max v(tapp) from=0.85n to=1.35n
meas tran bottom min v(tapp) from=0.85n to=1.35n

* high minus low over four periods is the mean of 2 tf - tr - tr next
let early = (2*(ef1+ef2+ef3+ef4)-ea1-2*(ea2+ea3+ea4)-ea5)/4*1e12
let late = (2*(lf1+lf2+lf3+lf4)-la1-2*(la2+la3+la4)-la5)/4*1e12
let early_time = (ea1+ea5)/2*1e9
let late_time = (la1+la5)/2*1e9
let period = (la5-la1)/4*1e12
let swing = (top-bottom)*1e3
echo mismatch_early_ps = $&early
echo mismatch_late_ps = $&late
echo early_time_ns = $&early_time
echo late_time_ns = $&late_time
echo period_ps = $&period
echo swing_mv = $&swing
.endc
.end
