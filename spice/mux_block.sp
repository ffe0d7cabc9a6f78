.subckt mux_block e0p e0n o0p o0n enp enn ckp ckn mainp mainn prep pren postp postn lckp lckn vbn vcc vss

* MAIN CLOCK PAIR HALF
* Twenty separate emitters per side. The kit gives each device a 10% emitter area sigma,
* so twenty in parallel bring the pair's Vbe offset sigma to 0.8 mV at 25 C and 0.98 mV at 85 C.
* Only main gets them because its clock pair sets the even and odd UI outside the duty-cycle loop.
.subckt mux_clockside c b e vss
xemitter1 c b e vss npn13G2 Nx=1
xemitter2 c b e vss npn13G2 Nx=1
xemitter3 c b e vss npn13G2 Nx=1
xemitter4 c b e vss npn13G2 Nx=1
xemitter5 c b e vss npn13G2 Nx=1
xemitter6 c b e vss npn13G2 Nx=1
xemitter7 c b e vss npn13G2 Nx=1
xemitter8 c b e vss npn13G2 Nx=1
xemitter9 c b e vss npn13G2 Nx=1
xemitter10 c b e vss npn13G2 Nx=1
xemitter11 c b e vss npn13G2 Nx=1
xemitter12 c b e vss npn13G2 Nx=1
xemitter13 c b e vss npn13G2 Nx=1
xemitter14 c b e vss npn13G2 Nx=1
xemitter15 c b e vss npn13G2 Nx=1
xemitter16 c b e vss npn13G2 Nx=1
xemitter17 c b e vss npn13G2 Nx=1
xemitter18 c b e vss npn13G2 Nx=1
xemitter19 c b e vss npn13G2 Nx=1
xemitter20 c b e vss npn13G2 Nx=1
.ends mux_clockside

* MAIN MUX
* Passes a while selp is high, otherwise b.
.subckt mux_main ap an bp bn selp seln qp qn vbn vcc vss
xloadp vcc qp vss rppd w=4u l=1.28u   $ 100 ohm, 300 mV at 3 mA
xloadn vcc qn vss rppd w=4u l=1.28u   $ 100 ohm, 300 mV at 3 mA
xap qn ap aside vss npn13G2 Nx=2   $ 2.7 mA, 1.35 mA an emitter near peak fT
xan qp an aside vss npn13G2 Nx=2   $ 2.7 mA, 1.35 mA an emitter near peak fT
xbp qn bp bside vss npn13G2 Nx=2   $ 2.7 mA, 1.35 mA an emitter near peak fT
xbn qp bn bside vss npn13G2 Nx=2   $ 2.7 mA, 1.35 mA an emitter near peak fT
xselecta aside selp tail vss mux_clockside
xselectb bside seln tail vss mux_clockside
xtail tail vbn vss vss sg13_lv_nmos w=120u l=0.5u ng=30   $ 3 mA, thirty 4 um fingers at 0.79 V drain
.ends mux_main

* TAP MUX
* Same as the main mux with one clock device a side.
.subckt mux_tap ap an bp bn selp seln qp qn vbn vcc vss
xloadp vcc qp vss rppd w=4u l=1.43u   $ 110 ohm, 300 mV at 2.7 mA
xloadn vcc qn vss rppd w=4u l=1.43u   $ 110 ohm, 300 mV at 2.7 mA
xap qn ap aside vss npn13G2 Nx=2   $ 2.7 mA, 1.35 mA an emitter near peak fT
xan qp an aside vss npn13G2 Nx=2   $ 2.7 mA, 1.35 mA an emitter near peak fT
xbp qn bp bside vss npn13G2 Nx=2   $ 2.7 mA, 1.35 mA an emitter near peak fT
xbn qp bn bside vss npn13G2 Nx=2   $ 2.7 mA, 1.35 mA an emitter near peak fT
xselecta aside selp tail vss npn13G2 Nx=2   $ 2.7 mA, 1.35 mA an emitter near peak fT
xselectb bside seln tail vss npn13G2 Nx=2   $ 2.7 mA, 1.35 mA an emitter near peak fT
xtail tail vbn vss vss sg13_lv_nmos w=108u l=0.5u ng=27   $ 2.7 mA at 0.7 V drain
.ends mux_tap

* LATCH
* Transparent while trackp is above trackn.
.subckt mux_latch dp dn trackp trackn qp qn vbn vcc vss
xloadp vcc qp vss rppd w=2u l=1.47u   $ 225 ohm, 300 mV at 1.3 mA
xloadn vcc qn vss rppd w=2u l=1.47u   $ 225 ohm, 300 mV at 1.3 mA
xdatap qn dp track vss npn13G2 Nx=1   $ 1.3 mA, near peak fT
xdatan qp dn track vss npn13G2 Nx=1   $ 1.3 mA, near peak fT
xholdp qn qp hold vss npn13G2 Nx=1    $ 1.3 mA, near peak fT
xholdn qp qn hold vss npn13G2 Nx=1    $ 1.3 mA, near peak fT
xtrack track trackp tail vss npn13G2 Nx=1   $ 1.3 mA, near peak fT
xhold hold trackn tail vss npn13G2 Nx=1     $ 1.3 mA, near peak fT
xtail tail vbn vss vss sg13_lv_nmos w=52u l=0.5u ng=13   $ 1.3 mA at 0.69 V drain
.ends mux_latch

* CLOCK BUFFER
* The cascode bases sit at vcc, which keeps the E-level input pair inside 1.6 V of Vce.
xbufloadp vcc bufp vss rppd w=4u l=1.28u   $ 100 ohm, 300 mV at 3 mA
xbufloadn vcc bufn vss rppd w=4u l=1.28u   $ 100 ohm, 300 mV at 3 mA
xcascp bufn vcc inp vss npn13G2 Nx=2   $ 3 mA, 1.5 mA an emitter
xcascn bufp vcc inn vss npn13G2 Nx=2   $ 3 mA, 1.5 mA an emitter
xinp inp ckp buftail vss npn13G2 Nx=2   $ 3 mA, 1.5 mA an emitter
xinn inn ckn buftail vss npn13G2 Nx=2   $ 3 mA, 1.5 mA an emitter
xbuftail buftail vbn vss vss sg13_lv_nmos w=120u l=0.5u ng=30   $ 3 mA at 0.71 V drain, fast edges into the followers

* CLOCK FOLLOWERS
* The series rppd drops 0.76 V, which puts the sink drains near the 0.75 V of the bias reference.
xfollowp vcc bufp lckp vss npn13G2 Nx=2   $ 3 mA into 200 fF of clock pairs
xfollown vcc bufn lckn vss npn13G2 Nx=2   $ 3 mA into 200 fF of clock pairs
xdropp lckp sinkp vss rppd w=6u l=5.64u   $ 253 ohm, 0.76 V at 3 mA
xdropn lckn sinkn vss rppd w=6u l=5.64u   $ 253 ohm, 0.76 V at 3 mA
xsinkp sinkp vbn vss vss sg13_lv_nmos w=120u l=0.5u ng=30   $ 3 mA
xsinkn sinkn vbn vss vss sg13_lv_nmos w=120u l=0.5u ng=30   $ 3 mA

* LATCHES
xhalfcycle o0p o0n lckn lckp o1p o1n vbn vcc vss mux_latch
xpre enp enn lckn lckp epp epn vbn vcc vss mux_latch
xpostodd o1p o1n lckp lckn o2p o2n vbn vcc vss mux_latch
xposteven e0p e0n lckn lckp e1p e1n vbn vcc vss mux_latch

* MUXES
xmain e0p e0n o1p o1n lckn lckp mainp mainn vbn vcc vss mux_main
xprecursor o0p o0n epp epn lckn lckp prep pren vbn vcc vss mux_tap
xpostcursor o2p o2n e1p e1n lckn lckp postp postn vbn vcc vss mux_tap

* WIRES
clckp lckp vss 20f   $ wire estimate, local clock to seven pairs
clckn lckn vss 20f   $ wire estimate, local clock to seven pairs
co1p o1p vss 5f   $ wire estimate
co1n o1n vss 5f   $ wire estimate
cepp epp vss 5f   $ wire estimate
cepn epn vss 5f   $ wire estimate
co2p o2p vss 5f   $ wire estimate
co2n o2n vss 5f   $ wire estimate
ce1p e1p vss 5f   $ wire estimate
ce1n e1n vss 5f   $ wire estimate

.ends mux_block
