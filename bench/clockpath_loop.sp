CASEL clock-path bench, the logic's duty-cycle loop closed on the transistor clock path

* The run folder holds the corner (header.spice), the leaf blocks with each MOS's parallel fingers
* as one instance (cells_folded.spice), the bench duty and clk160's period while the detector
* settles at the corner (point.spice), and the logic's image (casel_clockpath_cosim.vvp).
* bench/clockpath_loop.py writes them, and `make clockpath-deck` writes them for a hand run.
.include header.spice
.include cells_folded.spice
.include point.spice

.option warn=1 maxwarns=100000
.option klu
* Each decision is SEARCH_WAIT + 1 clk160 cycles of settling and four of strobe. While the
* detector settles, clk160 runs at settle_period from point.spice, 5 to 7 ns in all with the
* corner. The loop takes the detector output at the second edge of the strobe, so those two
* cycles run at ckin/7, 1.64 ns after the strobe reaches the detector, which decides in 1.24 ns at
* slow for 0.1 ps of tap mismatch and slows by about 0.2 ns for every tenfold smaller one. The
* last two cycles only move the decision through the synchroniser and the host's check, so they
* run at ckin/3.
.param ramp=100p period=125p edge=25p
.param reset_release=1n
.param fast_cycles=260                 $ clk160 cycles of the clock wait at the fast rate
.param search_wait=7                   $ must match +search_wait in the d_cosim model below
.param decide_period={7*period}        $ clk160 from the strobe to the decision taken
.param tail_period={3*period}          $ clk160 for the rest of the strobe
.param final_settle=1.5n measure=2n
.param fast_period={period/8}
.param fast_end={reset_release + fast_cycles*fast_period}
.param reg_end={fast_end + 16*fast_period}
.param loop_start={fast_end + 3*settle_period}
.param settle_time={(search_wait + 1)*settle_period}
.param strobe_time={2*decide_period + 2*tail_period}
.param decision_time={settle_time + strobe_time}
.param loop_end={loop_start + 16*decision_time}
.param final_code_at={loop_end + 4*fast_period}
.param stop={final_code_at + final_settle + measure}

* SUPPLIES AND REFERENCE
* The run starts from zero and ramps both supplies, as the lane does, so the bias starts on its
* own path.
vvcc vcc 0 pwl(0 0 {ramp} {vcc})
vvdd vdd 0 pwl(0 0 {ramp} {vdd})
iref vcc iref 100u
xbias iref vbn vcc 0 bias

* BENCH CLOCK
* 8 GHz at the duty of point.spice, +-0.3 V on each side from 50 ohm (600 mVppd at the pins),
* 25 ps 0-100% edges (15 ps 20-80). A function of time gives the trapezoid without the
* breakpoints of a pulse source.
.func trapezoid(t) {min(1, max(0, min((t - period*floor(t/period))/edge,
+ (edge + duty*period - (t - period*floor(t/period)))/edge)))}
vckcm ckcm 0 pwl(0 0 {ramp} {0.9*vcc})
bckp ckp_source ckcm v = -0.3 + 0.6*trapezoid(time)
bckn ckn_source ckcm v = 0.3 - 0.6*trapezoid(time)
rckp ckp_source ckinp 50
rckn ckn_source ckinn 50
cpadp ckinp 0 100f                     $ pad and ESD
cpadn ckinn 0 100f

* LOGIC CLOCKS AND RESET
* Both clocks are locked to ckin. The watchdog's clock wait (256 clk160 cycles) runs at eight
* times ckin, in 4 ns, while the bias and the self-heating settle. The loop leaves idle on the
* third slow clk160 edge, and from there each decision repeats the same twelve cycles. reg_clk
* runs at twice decide_period meanwhile, which keeps the calibration inside its time-out of 8
* SEARCH_WAIT + 128 reg_clk cycles. reg_clk stays fast for 16 more fast cycles, so the sequencer
* has raised its calibration request when it slows down. Once the sixteenth strobe has ended,
* both clocks are fast again, so the sequencer reaches ready and the host reads the codes within
* a nanosecond. clk160 must speed up with reg_clk, because the watchdog reports a stopped clock
* after 32 reg_clk cycles without a tick of 32 clk160 cycles. The chip runs clk160 at ckin/50,
* reg_clk from the host at 40 MHz and a clock wait of 1.6 us. Square waves as functions of time
* set no breakpoints, which halved the time points of the clock wait against pulse sources.
.func square(t, p) {(t - p*floor(t/p)) < p/2 ? 1 : 0}
.func phase(t) {t - loop_start - decision_time*floor((t - loop_start)/decision_time)}
bclk160 clk160 0 v = vdd*(time < fast_end ? square(time, fast_period) :
+ (time < loop_start ? square(time - fast_end, settle_period) :
+ (time >= loop_end ? square(time - loop_end, fast_period) :
+ (phase(time) < settle_time ? square(phase(time), settle_period) :
+ (phase(time) < settle_time + 2*decide_period ? square(phase(time) - settle_time, decide_period) :
+ square(phase(time) - settle_time - 2*decide_period, tail_period))))))
breg reg_clk 0 v = vdd*(time < reg_end ? square(time, 2*fast_period) :
+ (time < loop_end ? square(time - reg_end, 2*decide_period) : square(time - loop_end, 2*fast_period)))
vrst rst_source 0 pwl(0 0 {reset_release} 0 {reset_release + 30p} {vdd})
rrst rst_source rst_n 300
crst rst_n 0 10f

* LOGIC
* casel_logic runs in Icarus. The host inside the top writes SEARCH_WAIT and the start bit and
* prints each decision and the codes it reads back. Bridge inputs switch at vdd/2. dcc_code,
* dcd_strobe and dcd_swap leave through 50 ps edges and 1 kohm, and the shim maps each vector
* most significant bit first.
abridge_in [clk160 reg_clk rst_n rst_n decision] [clk160_d reg_clk_d rst_d rst_lane_d decision_d] bridge_in
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
alogic [clk160_d reg_clk_d rst_d rst_lane_d decision_d]
+ [c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d strobe_d swap_d] null logic
.model logic d_cosim simulation="ivlng" sim_args=["casel_clockpath_cosim.vvp" "+search_wait=7"] delay=50p
abridge_out [c0_d c1_d c2_d c3_d c4_d c5_d c6_d c7_d strobe_d swap_d]
+ [c0_s c1_s c2_s c3_s c4_s c5_s c6_s c7_s strobe_s swap_s] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)
rc0 c0_s c0 1k
rc1 c1_s c1 1k
rc2 c2_s c2 1k
rc3 c3_s c3 1k
rc4 c4_s c4 1k
rc5 c5_s c5 1k
rc6 c6_s c6 1k
rc7 c7_s c7 1k
rstrobe strobe_s strobe 1k
rswap swap_s swap 1k
cdecision decision 0 5f                $ logic input and wire

* CLOCK PATH
xckin ckinp ckinn cka_p cka_n vbn vcc 0 clock_input
xdcc cka_p cka_n ckb_p ckb_n c0 c1 c2 c3 c4 c5 c6 c7 vbn vcc vdd 0 dcc_buffer
xtree ckb_p ckb_n ckmux_p ckmux_n cksr_p cksr_n ckdiv_p ckdiv_n vbn vcc 0 clock_tree
cw_cka_p cka_p 0 10f                   $ wire estimates, as in the lane
cw_cka_n cka_n 0 10f
cw_ckb_p ckb_p 0 10f
cw_ckb_n ckb_n 0 10f
cw_ckmux_p ckmux_p 0 15f
cw_ckmux_n ckmux_n 0 15f
rw_cksr_pe cksr_p cksr_pe 11.7                  $ feeds to the two registers, 40 um of metal4 each
rw_cksr_ne cksr_n cksr_ne 11.7
rw_cksr_po cksr_p cksr_po 11.7
rw_cksr_no cksr_n cksr_no 11.7
cw_cksr_p cksr_p 0 5.4f
cw_cksr_n cksr_n 0 5.4f
cw_cksr_pe cksr_pe 0 2.7f
cw_cksr_ne cksr_ne 0 2.7f
cw_cksr_po cksr_po 0 2.7f
cw_cksr_no cksr_no 0 2.7f
cw_ckdiv_p ckdiv_p 0 15f
cw_ckdiv_n ckdiv_n 0 15f

* MUX BLOCK
* e0 is held high and o0 low, each from a shift register's 300 ohm collector load 0 or 300 mV
* below vcc, so main passes a one while the local clock is low and a zero while it is high.
* En is held high.
vdhigh dhigh vcc 0
vdlow dlow vcc -0.3
re0p dhigh e0p 300
re0n dlow e0n 300
ro0p dlow o0p 300
ro0n dhigh o0n 300
renp dhigh enp 300
renn dlow enn 300
cw_e0p e0p 0 15f                       $ wire estimates, as in the lane
cw_e0n e0n 0 15f
cw_o0p o0p 0 15f
cw_o0n o0n 0 15f
cw_enp enp 0 15f
cw_enn enn 0 15f
xmux e0p e0n o0p o0n enp enn ckmux_p ckmux_n mainp mainn prep pren postp postn tapp tapn vbn vcc 0 mux_block

* PREDRIVERS
* Each mux output drives its predriver, whose outputs carry the driver's tap bases as wire only.
xpdmain mainp mainn dmainp dmainn vbn vcc 0 predriver
xpdpre prep pren dprep dpren vbn vcc 0 predriver
xpdpost postp postn dpostp dpostn vbn vcc 0 predriver
cw_mainp mainp 0 15f                   $ wire estimates, as in the lane
cw_mainn mainn 0 15f
cw_prep prep 0 15f
cw_pren pren 0 15f
cw_postp postp 0 15f
cw_postn postn 0 15f
cw_dmainp dmainp 0 20f
cw_dmainn dmainn 0 20f
cw_dprep dprep 0 20f
cw_dpren dpren 0 20f
cw_dpostp dpostp 0 20f
cw_dpostn dpostn 0 20f

* DIVIDER AND RESET CLOCK INPUTS
* Each instance is two clock pairs of the divider and reset flops at 0.6 mA, lumped as one pair
* of two emitters under cascodes that stand for the latch above it.
.subckt lowerpair inp inn vbn vcc vss width=24u
xinp cp inp tail vss npn13G2 Nx=2
xinn cn inn tail vss npn13G2 Nx=2
xcasp op vcc cp vss npn13G2 Nx=2
xcasn on vcc cn vss npn13G2 Nx=2
rloadp vcc op 167
rloadn vcc on 167
xtail tail vbn vss vss sg13_lv_nmos w={2*width} l=0.5u ng=8
.ends lowerpair
xdiv0 ckdiv_p ckdiv_n vbn vcc 0 lowerpair width=24u
xdiv1 ckdiv_p ckdiv_n vbn vcc 0 lowerpair width=24u
xdiv2 ckdiv_p ckdiv_n vbn vcc 0 lowerpair width=24u
xdiv3 ckdiv_p ckdiv_n vbn vcc 0 lowerpair width=24u
xdiv4 ckdiv_p ckdiv_n vbn vcc 0 lowerpair width=24u
xdiv5 ckdiv_p ckdiv_n vbn vcc 0 lowerpair width=24u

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
xsreven cksr_pe cksr_ne vbn vcc 0 srclock
xsrodd cksr_po cksr_no vbn vcc 0 srclock

* DETECTOR
xdetector tapp tapn strobe swap decision vbn vcc vdd 0 detector

* The step is held at 4 ps with trtol put back to 7, where d_cosim would leave it at 1, as in
* the lane. A 5 ps step met a nan in a self-heating node during the start-up.
.tran 2p {stop} 0 4p uic

.csparam stop={stop} loop_start={loop_start} decision_time={decision_time} strobe_time={strobe_time}
.csparam settle_time={settle_time} final_settle={final_settle} search_wait={search_wait} ramp={ramp}
.control
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(mainp) v(mainn) v(tapp) v(tapn) v(strobe) v(xdetector.averagea) v(xdetector.averageb)
run
let main = v(mainp) - v(mainn)
let tap = v(tapp) - v(tapn)
let strobe = v(strobe)
let average = v(xdetector.averagea) - v(xdetector.averageb)
wrdata clockpath_main.txt main
wrdata clockpath_tap.txt tap
wrdata clockpath_detector.txt strobe average
echo "clockpath_deck stop $&stop loop_start $&loop_start decision_time $&decision_time strobe_time $&strobe_time"
echo "clockpath_deck settle_time $&settle_time final_settle $&final_settle search_wait $&search_wait ramp $&ramp"
rusage all
.endc

.end
