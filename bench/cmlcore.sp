* CASEL CML core bench
.option warn=1
.option klu

* TIMING
* The SR clock comes from its own copy of the clock path, whose source runs sr_skew after the mux
* path's source. ld comes from a bench source that moves with the SR path. load_delay puts its
* rise 106 ps ahead of the load edge at the registers and its fall 19 ps after, as in the lane
* at typ.
* No operating point of this deck converges with the registers' own clock followers (Sparse
* 1.3 or KLU, gmin and source stepping), so the run starts from zero and ramps both supplies.
* The bias starts by itself within 2 ns, and every source waits for settle.
.param settle=2n
.param ramp=100p
.param period=125p
.param clock_edge={settle + 940p}
.param sr_edge={clock_edge + sr_skew}
.param load_delay=75p

* SUPPLIES AND BIAS
vvcc vcc 0 pwl(0 0 {ramp} {vcc})
vvdd vdd 0 pwl(0 0 {ramp} {vdd})
iref vcc iref 100u
xbias iref vbn vcc 0 bias

* CLOCK PATHS
* Each copy is the lane's clock input, DCC skew buffer and clock tree, driven at 8 GHz with
* +-0.3 V each side and 25 ps edges through 50 ohm. The DAC sits at code 128, where it is
* balanced.
.subckt clock_path sourcep sourcen muxp muxn srp srn divp divn vbn vcc vdd vss
rckp sourcep ckinp 50
rckn sourcen ckinn 50
cpadp ckinp vss 100f   $ pad and ESD
cpadn ckinn vss 100f   $ pad and ESD
xckin ckinp ckinn cka_p cka_n vbn vcc vss clock_input
xdcc cka_p cka_n ckb_p ckb_n vss vss vss vss vss vss vss vdd vbn vcc vdd vss dcc_buffer
xtree ckb_p ckb_n muxp muxn srp srn divp divn vbn vcc vss clock_tree
cw_cka_p cka_p vss 10f   $ wire estimate
cw_cka_n cka_n vss 10f   $ wire estimate
cw_ckb_p ckb_p vss 10f   $ wire estimate
cw_ckb_n ckb_n vss 10f   $ wire estimate
cw_muxp muxp vss 15f   $ wire estimate
cw_muxn muxn vss 15f   $ wire estimate
cw_divp divp vss 15f   $ wire estimate
cw_divn divn vss 15f   $ wire estimate
.ends clock_path

* Two clock pairs of the HBT divider and reset flops, lumped as in the clock-path bench.
.subckt lowerpair inp inn vbn vcc vss width=24u
xinp cp inp tail vss npn13G2 Nx=2
xinn cn inn tail vss npn13G2 Nx=2
xcasp op vcc cp vss npn13G2 Nx=2
xcasn on vcc cn vss npn13G2 Nx=2
rloadp vcc op 167
rloadn vcc on 167
xtail tail vbn vss vss sg13_lv_nmos w={2*width} l=0.5u ng=8
.ends lowerpair

vckcm ckcm 0 pwl(0 0 {ramp} {0.9*vcc})
vmuxsourcep muxsourcep ckcm pulse(-0.3 0.3 {clock_edge - 12.5p} 25p 25p {period/2 - 25p} {period})
vmuxsourcen muxsourcen ckcm pulse(0.3 -0.3 {clock_edge - 12.5p} 25p 25p {period/2 - 25p} {period})
xmuxpath muxsourcep muxsourcen muxckp muxckn idlesrp idlesrn idledivp idledivn vbn vcc vdd 0 clock_path
vsrsourcep srsourcep ckcm pulse(-0.3 0.3 {sr_edge - 12.5p} 25p 25p {period/2 - 25p} {period})
vsrsourcen srsourcen ckcm pulse(0.3 -0.3 {sr_edge - 12.5p} 25p 25p {period/2 - 25p} {period})
xsrpath srsourcep srsourcen idlemuxp idlemuxn srckp srckn ckdivp ckdivn vbn vcc vdd 0 clock_path

* SR CLOCK FEEDS
* The SR branch ends at its third stage's collectors. Each register's feed is 40 um of metal4 to
* the followers at the centre of its row, as in the lane.
rsrckep srckp srckep 11.7
rsrcken srckn srcken 11.7
rsrckop srckp srckop 11.7
rsrckon srckn srckon 11.7
csrckp srckp 0 5.4f
csrckn srckn 0 5.4f
csrckep srckep 0 2.7f
csrcken srcken 0 2.7f
csrckop srckop 0 2.7f
csrckon srckon 0 2.7f

* DIVIDER AND RESET CLOCK INPUTS
* The SR path's divider branch hangs on the SR branch's last stage, so it carries its load. The
* mux path's idle outputs carry their wire alone.
xdiv0 ckdivp ckdivn vbn vcc 0 lowerpair
xdiv1 ckdivp ckdivn vbn vcc 0 lowerpair
xdiv2 ckdivp ckdivn vbn vcc 0 lowerpair
xdiv3 ckdivp ckdivn vbn vcc 0 lowerpair
xdiv4 ckdivp ckdivn vbn vcc 0 lowerpair
xdiv5 ckdivp ckdivn vbn vcc 0 lowerpair

* LOAD SOURCE
* The source swings at C level through 50 ohm into a follower copy, which gives the E level of
* the divider's output. It hangs from vcc so that no base rises above a collector in the ramp.
vldp ldsp vcc pulse(-0.3 0 {sr_edge + 3*period + load_delay - 7.5p} 15p 15p {period - 15p} {5*period})
vldn ldsn vcc pulse(0 -0.3 {sr_edge + 3*period + load_delay - 7.5p} 15p 15p {period - 15p} {5*period})
rldp ldsp ldbp 50
xfollowldp vcc ldbp ldp 0 npn13G2 Nx=2
xdropldp ldp ldkp 0 rppd w=4u l=3u
xsinkldp ldkp vbn 0 0 sg13_lv_nmos w=120u l=0.5u ng=12
rldn ldsn ldbn 50
xfollowldn vcc ldbn ldn 0 npn13G2 Nx=2
xdropldn ldn ldkn 0 rppd w=4u l=3u
xsinkldn ldkn vbn 0 0 sg13_lv_nmos w=120u l=0.5u ng=12
rldep ldp ldep 11.7   $ feed to the even register, 40 um of metal4
rlden ldn lden 11.7
rldop ldp ldop 11.7   $ feed to the odd register
rldon ldn ldon 11.7
cldp ldp 0 5.4f
cldn ldn 0 5.4f
cldep ldep 0 2.7f
clden lden 0 2.7f
cldop ldop 0 2.7f
cldon ldon 0 2.7f

* STREAMS
* Stream m carries bit m + 10j of the PRBS7 pattern in word j, held 312.5 ps either side of
* the load edge that takes it. The times are counted from settle.
vstream0 streamsa0 0 pwl(0 {vdd} 1797.5p {vdd} 1827.5p 0 4297.5p 0 4327.5p {vdd} 4922.5p {vdd} 4952.5p 0 5547.5p 0 5577.5p {vdd} 6172.5p {vdd} 6202.5p 0 6797.5p 0 6827.5p {vdd}) td={settle}
vstreamb0 streamsb0 0 pwl(0 0 1797.5p 0 1827.5p {vdd} 4297.5p {vdd} 4327.5p 0 4922.5p 0 4952.5p {vdd} 5547.5p {vdd} 5577.5p 0 6172.5p 0 6202.5p {vdd} 6797.5p {vdd} 6827.5p 0) td={settle}
rstream0 streamsa0 a0 200
rstreamb0 streamsb0 ab0 200
vstream1 streamsa1 0 pwl(0 0 2422.5p 0 2452.5p {vdd} 5547.5p {vdd} 5577.5p 0 6172.5p 0 6202.5p {vdd} 6797.5p {vdd} 6827.5p 0) td={settle}
vstreamb1 streamsb1 0 pwl(0 {vdd} 2422.5p {vdd} 2452.5p 0 5547.5p 0 5577.5p {vdd} 6172.5p {vdd} 6202.5p 0 6797.5p 0 6827.5p {vdd}) td={settle}
rstream1 streamsa1 a1 200
rstreamb1 streamsb1 ab1 200
vstream2 streamsa2 0 pwl(0 0 3672.5p 0 3702.5p {vdd} 5547.5p {vdd} 5577.5p 0 6172.5p 0 6202.5p {vdd} 6797.5p {vdd} 6827.5p 0 7422.5p 0 7452.5p {vdd}) td={settle}
vstreamb2 streamsb2 0 pwl(0 {vdd} 3672.5p {vdd} 3702.5p 0 5547.5p 0 5577.5p {vdd} 6172.5p {vdd} 6202.5p 0 6797.5p 0 6827.5p {vdd} 7422.5p {vdd} 7452.5p 0) td={settle}
rstream2 streamsa2 a2 200
rstreamb2 streamsb2 ab2 200
vstream3 streamsa3 0 pwl(0 0 1797.5p 0 1827.5p {vdd} 2422.5p {vdd} 2452.5p 0 3672.5p 0 3702.5p {vdd} 6172.5p {vdd} 6202.5p 0 7422.5p 0 7452.5p {vdd}) td={settle}
vstreamb3 streamsb3 0 pwl(0 {vdd} 1797.5p {vdd} 1827.5p 0 2422.5p 0 2452.5p {vdd} 3672.5p {vdd} 3702.5p 0 6172.5p 0 6202.5p {vdd} 7422.5p {vdd} 7452.5p 0) td={settle}
rstream3 streamsa3 a3 200
rstreamb3 streamsb3 ab3 200
vstream4 streamsa4 0 pwl(0 0 1797.5p 0 1827.5p {vdd} 2422.5p {vdd} 2452.5p 0 4297.5p 0 4327.5p {vdd} 4922.5p {vdd} 4952.5p 0 5547.5p 0 5577.5p {vdd}) td={settle}
vstreamb4 streamsb4 0 pwl(0 {vdd} 1797.5p {vdd} 1827.5p 0 2422.5p 0 2452.5p {vdd} 4297.5p {vdd} 4327.5p 0 4922.5p 0 4952.5p {vdd} 5547.5p {vdd} 5577.5p 0) td={settle}
rstream4 streamsa4 a4 200
rstreamb4 streamsb4 ab4 200
vstream5 streamsa5 0 pwl(0 0 2422.5p 0 2452.5p {vdd} 4297.5p {vdd} 4327.5p 0 6172.5p 0 6202.5p {vdd} 7422.5p {vdd} 7452.5p 0) td={settle}
vstreamb5 streamsb5 0 pwl(0 {vdd} 2422.5p {vdd} 2452.5p 0 4297.5p 0 4327.5p {vdd} 6172.5p {vdd} 6202.5p 0 7422.5p 0 7452.5p {vdd}) td={settle}
rstream5 streamsa5 a5 200
rstreamb5 streamsb5 ab5 200
vstream6 streamsa6 0 pwl(0 0 2422.5p 0 2452.5p {vdd} 3047.5p {vdd} 3077.5p 0 4297.5p 0 4327.5p {vdd} 4922.5p {vdd} 4952.5p 0 5547.5p 0 5577.5p {vdd} 6797.5p {vdd} 6827.5p 0 7422.5p 0 7452.5p {vdd}) td={settle}
vstreamb6 streamsb6 0 pwl(0 {vdd} 2422.5p {vdd} 2452.5p 0 3047.5p 0 3077.5p {vdd} 4297.5p {vdd} 4327.5p 0 4922.5p 0 4952.5p {vdd} 5547.5p {vdd} 5577.5p 0 6797.5p 0 6827.5p {vdd} 7422.5p {vdd} 7452.5p 0) td={settle}
rstream6 streamsa6 a6 200
rstreamb6 streamsb6 ab6 200
vstream7 streamsa7 0 pwl(0 {vdd} 1797.5p {vdd} 1827.5p 0 2422.5p 0 2452.5p {vdd} 4297.5p {vdd} 4327.5p 0 4922.5p 0 4952.5p {vdd}) td={settle}
vstreamb7 streamsb7 0 pwl(0 0 1797.5p 0 1827.5p {vdd} 2422.5p {vdd} 2452.5p 0 4297.5p 0 4327.5p {vdd} 4922.5p {vdd} 4952.5p 0) td={settle}
rstream7 streamsa7 a7 200
rstreamb7 streamsb7 ab7 200
vstream8 streamsa8 0 pwl(0 0 2422.5p 0 2452.5p {vdd} 3672.5p {vdd} 3702.5p 0 7422.5p 0 7452.5p {vdd}) td={settle}
vstreamb8 streamsb8 0 pwl(0 {vdd} 2422.5p {vdd} 2452.5p 0 3672.5p 0 3702.5p {vdd} 7422.5p {vdd} 7452.5p 0) td={settle}
rstream8 streamsa8 a8 200
rstreamb8 streamsb8 ab8 200
vstream9 streamsa9 0 pwl(0 0 1797.5p 0 1827.5p {vdd} 2422.5p {vdd} 2452.5p 0 5547.5p 0 5577.5p {vdd} 6797.5p {vdd} 6827.5p 0) td={settle}
vstreamb9 streamsb9 0 pwl(0 {vdd} 1797.5p {vdd} 1827.5p 0 2422.5p 0 2452.5p {vdd} 5547.5p {vdd} 5577.5p 0 6797.5p 0 6827.5p {vdd}) td={settle}
rstream9 streamsa9 a9 200
rstreamb9 streamsb9 ab9 200

* CONVERTERS
xconvert0 a0 ab0 s0p s0n vbn vcc vdd 0 cmos_to_cml
cs0p s0p 0 10f   $ wire estimate
cs0n s0n 0 10f   $ wire estimate
xconvert1 a1 ab1 s1p s1n vbn vcc vdd 0 cmos_to_cml
cs1p s1p 0 10f   $ wire estimate
cs1n s1n 0 10f   $ wire estimate
xconvert2 a2 ab2 s2p s2n vbn vcc vdd 0 cmos_to_cml
cs2p s2p 0 10f   $ wire estimate
cs2n s2n 0 10f   $ wire estimate
xconvert3 a3 ab3 s3p s3n vbn vcc vdd 0 cmos_to_cml
cs3p s3p 0 10f   $ wire estimate
cs3n s3n 0 10f   $ wire estimate
xconvert4 a4 ab4 s4p s4n vbn vcc vdd 0 cmos_to_cml
cs4p s4p 0 10f   $ wire estimate
cs4n s4n 0 10f   $ wire estimate
xconvert5 a5 ab5 s5p s5n vbn vcc vdd 0 cmos_to_cml
cs5p s5p 0 10f   $ wire estimate
cs5n s5n 0 10f   $ wire estimate
xconvert6 a6 ab6 s6p s6n vbn vcc vdd 0 cmos_to_cml
cs6p s6p 0 10f   $ wire estimate
cs6n s6n 0 10f   $ wire estimate
xconvert7 a7 ab7 s7p s7n vbn vcc vdd 0 cmos_to_cml
cs7p s7p 0 10f   $ wire estimate
cs7n s7n 0 10f   $ wire estimate
xconvert8 a8 ab8 s8p s8n vbn vcc vdd 0 cmos_to_cml
cs8p s8p 0 10f   $ wire estimate
cs8n s8n 0 10f   $ wire estimate
xconvert9 a9 ab9 s9p s9n vbn vcc vdd 0 cmos_to_cml
cs9p s9p 0 10f   $ wire estimate
cs9n s9n 0 10f   $ wire estimate

* SHIFT REGISTERS
xeven s0p s0n s2p s2n s4p s4n s6p s6n s8p s8n ldep lden srckep srcken e0p e0n enp enn vbn vcc 0 cml_sr5
xodd s1p s1n s3p s3n s5p s5n s7p s7n s9p s9n ldop ldon srckop srckon o0p o0n onp onn vbn vcc 0 cml_sr5
ce0p e0p 0 10f   $ wire estimate
ce0n e0n 0 10f   $ wire estimate
co0p o0p 0 10f   $ wire estimate
co0n o0n 0 10f   $ wire estimate
cenp enp 0 10f   $ wire estimate
cenn enn 0 10f   $ wire estimate
conp onp 0 10f   $ wire estimate
conn onn 0 10f   $ wire estimate

* MUX BLOCK
xmux e0p e0n o0p o0n enp enn muxckp muxckn mainp mainn prep pren postp postn tapp tapn vbn vcc 0 mux_block

* PREDRIVER INPUTS
* Each tap drives a copy of a predriver input pair, Nx=4 at 4 mA.
xmaininp maincn mainp maine 0 npn13G2 Nx=4
xmaininn maincp mainn maine 0 npn13G2 Nx=4
xmainloadp vcc maincp 0 rppd w=4u l=1u
xmainloadn vcc maincn 0 rppd w=4u l=1u
xmaintail maine vbn 0 0 sg13_lv_nmos w=160u l=0.5u ng=16
cmainp mainp 0 10f   $ wire estimate
cmainn mainn 0 10f   $ wire estimate
xpreinp precn prep pree 0 npn13G2 Nx=4
xpreinn precp pren pree 0 npn13G2 Nx=4
xpreloadp vcc precp 0 rppd w=4u l=1u
xpreloadn vcc precn 0 rppd w=4u l=1u
xpretail pree vbn 0 0 sg13_lv_nmos w=160u l=0.5u ng=16
cprep prep 0 10f   $ wire estimate
cpren pren 0 10f   $ wire estimate
xpostinp postcn postp poste 0 npn13G2 Nx=4
xpostinn postcp postn poste 0 npn13G2 Nx=4
xpostloadp vcc postcp 0 rppd w=4u l=1u
xpostloadn vcc postcn 0 rppd w=4u l=1u
xposttail poste vbn 0 0 sg13_lv_nmos w=160u l=0.5u ng=16
cpostp postp 0 10f   $ wire estimate
cpostn postn 0 10f   $ wire estimate

* WAVEFORMS
* bench/skew_sweep.py reads the taps, the mux block's local clock, the SR clock at flop 4 of
* each register and ld at the even register's feed. It checks slot n of main against bit n, pre
* against bit n + 1 and post against bit n - 1.
.control
save v(mainp) v(mainn) v(prep) v(pren) v(postp) v(postn) v(tapp) v(tapn)
save v(xeven.clk4p) v(xeven.clk4n) v(xodd.clk4p) v(xodd.clk4n) v(ldep) v(lden)
tran 0.5p 10n 0 2p uic
set wr_singlescale
set wr_vecnames
let main = v(mainp) - v(mainn)
let pre = v(prep) - v(pren)
let post = v(postp) - v(postn)
let muxclock = v(tapp) - v(tapn)
let sreven = v(xeven.clk4p) - v(xeven.clk4n)
let srodd = v(xodd.clk4p) - v(xodd.clk4n)
let load = v(ldep) - v(lden)
wrdata cmlcore.txt main pre post muxclock sreven srodd load
rusage all
.endc
.end
