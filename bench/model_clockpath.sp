CASEL model clock path, DCC skew against code and bench duty
.option warn=1
.param tper=125p start=100p edge=25p   $ 15 ps 20-80 edges
.param vamp=0.6                        $ 600 mVppd at the source, 300 mVppd at the pins
.param vcm={0.9*vcc}                   $ same as the on-chip divider, so no dc flows in the 50 ohm

* OPERATING POINT
* A guess for the bias line lets the operating point converge at every corner with Sparse 1.3.
* KLU fails at fast (NaN in npn13G2's self-heating) since each lumped flop clock pair hangs from
* an npn instead of a resistor.
.nodeset v(vbn)=0.6

* SUPPLIES AND BIAS
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
iref vcc iref 100u
xbias iref vbn vcc 0 bias

* BENCH CLOCK AND DCC CODE
* model/blocks.py writes schedule.sp for each run: the stop time, the two clock sources, which
* call side() with the duty of each step, and the eight code bits, which start at code 128 and
* step to the first code between 20 and 50 ps. The operating point converges at code 128 but not at the
* ends of the range at every corner.
* Each side of the clock sits at its common mode until 100 ps, so the operating point has every
* pair balanced, close to the heat its devices take while switching. The clock is a function of
* time rather than a pulse source, because ngspice restarts with a short step at every corner
* of a pulse, which cost 15% more time points here.
.func side(t, d) {t < start ? 0 : (t < start + d*tper
+ ? min(1, max(0, min((t - start - tper*floor((t - start)/tper))/edge,
+ (edge + d*tper - (t - start - tper*floor((t - start)/tper)))/edge)))
+ : 2*min(1, max(0, min((t - start - tper*floor((t - start)/tper))/edge,
+ (edge + d*tper - (t - start - tper*floor((t - start)/tper)))/edge))) - 1)}
.include schedule.sp
vckcm ckcm 0 {vcm}
rckp sp ckinp 50
rckn sn ckinn 50
cpadp ckinp 0 100f                     $ pad and ESD
cpadn ckinn 0 100f

* DCC CODE
* 1 kohm stands for the logic's output driver.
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

* DIVIDER INPUT STAGES
* Each instance is two clock pairs of the divider and reset flops at 0.6 mA, lumped as one pair
* of two emitters under cascodes that stand for the latch above it. Lumps of four emitters stop
* the operating point converging.
.subckt lowerpair inp inn vbn vcc vss width=24u
xinp cp inp tail vss npn13G2 Nx=2
xinn cn inn tail vss npn13G2 Nx=2
xcasp op vcc cp vss npn13G2 Nx=2
xcasn on vcc cn vss npn13G2 Nx=2
rloadp vcc op 167
rloadn vcc on 167
xtail tail vbn vss vss sg13_lv_nmos w={2*width} l=0.5u ng=8
.ends lowerpair
xdiv0 ckdivp ckdivn vbn vcc 0 lowerpair width=24u
xdiv1 ckdivp ckdivn vbn vcc 0 lowerpair width=24u
xdiv2 ckdivp ckdivn vbn vcc 0 lowerpair width=24u
xdiv3 ckdivp ckdivn vbn vcc 0 lowerpair width=24u
xdiv4 ckdivp ckdivn vbn vcc 0 lowerpair width=24u
xdiv5 ckdivp ckdivn vbn vcc 0 lowerpair width=24u
cwdivp ckdivp 0 15f                    $ wire estimate
cwdivn ckdivn 0 15f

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
rwcksrpe cksrp cksrpe 11.7                   $ feeds to the two registers, 40 um of metal4 each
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

* MUX CLOCK
* The mux clock is the local clock where it drives the muxes' clock pairs, the detector's tap.
* The step ceiling is 2.5 ps, exactly 50 steps a period, so every period sits on the same grid
* and the two windows of a case differ by the drift alone. A 2 ps ceiling left an even/odd
* pattern of 0.01 ps, which the extrapolation multiplies by 24. Against a 1 ps step the settled
* cases move by up to 0.08 ps at typ and 0.19 ps at fast. Only the tap is saved.
.tran 1p {stop} 0 2.5p
.control
save v(tapp) v(tapn)
run
wrdata clock.txt v(tapp) v(tapn)
rusage traniter tranpoints
.endc
.end
