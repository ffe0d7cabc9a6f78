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
* The forty clock emitters put about 100 fF on their common node, which dips at each clock
* crossing and draws its charge back through the newly selected data pair. The per-side
* degeneration takes up part of that dip and parts the emitters from the sink's drain, which cuts
* the glitch at the output by a fifth.
.subckt mux_main ap an bp bn selp seln qp qn vbn vcc vss
xloadp vcc qp vss rppd w=4u l=1.28u   $ 100 ohm, 300 mV at 3 mA
xloadn vcc qn vss rppd w=4u l=1.28u   $ 100 ohm, 300 mV at 3 mA
xap qn ap aside vss npn13G2 Nx=2   $ 3 mA, 1.5 mA an emitter near peak fT
xan qp an aside vss npn13G2 Nx=2   $ 3 mA, 1.5 mA an emitter near peak fT
xbp qn bp bside vss npn13G2 Nx=2   $ 3 mA, 1.5 mA an emitter near peak fT
xbn qp bn bside vss npn13G2 Nx=2   $ 3 mA, 1.5 mA an emitter near peak fT
xselecta aside selp degena vss mux_clockside
xselectb bside seln degenb vss mux_clockside
xdegena degena tail vss rppd w=8u l=0.51u   $ 25 ohm, 75 mV at 3 mA
xdegenb degenb tail vss rppd w=8u l=0.51u   $ 25 ohm, 75 mV at 3 mA
xtail tail vbn vss vss sg13_lv_nmos w=120u l=0.5u ng=30   $ 3 mA, thirty 4 um fingers
xkeep aside bside vss rppd w=1u l=1.3u   $ 400 ohm, holds the idle pair's emitters within 0.1 V
.ends mux_main

* TAP MUX
* Same as the main mux with one clock device a side.
.subckt mux_tap ap an bp bn selp seln qp qn vbn vcc vss
xloadp vcc qp vss rppd w=4u l=2.82u   $ 200 ohm, 300 mV at 1.5 mA
xloadn vcc qn vss rppd w=4u l=2.82u   $ 200 ohm, 300 mV at 1.5 mA
xap qn ap aside vss npn13G2 Nx=2   $ 1.5 mA, 0.75 mA an emitter
xan qp an aside vss npn13G2 Nx=2   $ 1.5 mA, 0.75 mA an emitter
xbp qn bp bside vss npn13G2 Nx=2   $ 1.5 mA, 0.75 mA an emitter
xbn qp bn bside vss npn13G2 Nx=2   $ 1.5 mA, 0.75 mA an emitter
xselecta aside selp degena vss npn13G2 Nx=2   $ 1.5 mA
xselectb bside seln degenb vss npn13G2 Nx=2   $ 1.5 mA
xdegena degena tail vss rppd w=8u l=1.74u   $ 65 ohm, 100 mV at 1.5 mA, above main for pre's unshifted O0 input
xdegenb degenb tail vss rppd w=8u l=1.74u   $ 65 ohm, 100 mV at 1.5 mA, above main for pre's unshifted O0 input
xtail tail vbn vss vss sg13_lv_nmos w=60u l=0.5u ng=15   $ 1.5 mA
xkeep aside bside vss rppd w=1u l=2.05u   $ 600 ohm, holds the idle pair's emitters within 0.1 V
.ends mux_tap

* LATCH
* Transparent while trackp is above trackn. The 250 mV swing stays inside the block, where it
* fully switches the mux data pairs and gives the data pairs here 50 mV more Vce at 85 C. The
* common drop lowers both output levels by 25 mV, which the next pair gets back as Vce.
.subckt mux_latch dp dn trackp trackn qp qn vbn vcc vss
xshift vcc top vss rppd w=8u l=0.51u   $ 25 ohm, 25 mV at 1 mA
xloadp top qp vss rppd w=2u l=1.66u   $ 250 ohm, 250 mV at 1 mA
xloadn top qn vss rppd w=2u l=1.66u   $ 250 ohm, 250 mV at 1 mA
xdatap qn dp track vss npn13G2 Nx=1   $ 1 mA, near peak fT
xdatan qp dn track vss npn13G2 Nx=1   $ 1 mA, near peak fT
xholdp qn qp hold vss npn13G2 Nx=1    $ 1 mA, near peak fT
xholdn qp qn hold vss npn13G2 Nx=1    $ 1 mA, near peak fT
xtrack track trackp tail vss npn13G2 Nx=1   $ 1 mA, near peak fT
xhold hold trackn tail vss npn13G2 Nx=1     $ 1 mA, near peak fT
xtail tail vbn vss vss sg13_lv_nmos w=40u l=0.5u ng=10   $ 1 mA, ten 4 um fingers
xkeep track hold vss rppd w=1u l=4.35u   $ 1.2 kohm, holds the idle pair's emitters within 0.1 V
.ends mux_latch

* CLOCK BUFFER
* The cascode bases sit at vcc, which keeps the E-level input pair inside 1.6 V of Vce.
xbufloadp vcc bufp vss rppd w=4u l=1.58u   $ 120 ohm, 300 mV at 2.5 mA
xbufloadn vcc bufn vss rppd w=4u l=1.58u   $ 120 ohm, 300 mV at 2.5 mA
xcascp bufn vcc inp vss npn13G2 Nx=2   $ 2.5 mA, 1.25 mA an emitter
xcascn bufp vcc inn vss npn13G2 Nx=2   $ 2.5 mA, 1.25 mA an emitter
xinp inp ckp buftail vss npn13G2 Nx=2   $ 2.5 mA, 1.25 mA an emitter
xinn inn ckn buftail vss npn13G2 Nx=2   $ 2.5 mA, 1.25 mA an emitter
xbuftail buftail vbn vss vss sg13_lv_nmos w=100u l=0.5u ng=25   $ 2.5 mA, enough for the follower bases alone

* CLOCK FOLLOWERS
* The series rppd drops 0.76 V, which puts the sink drains near the 0.75 V of the bias reference.
* A falling clock side slews at the sink current over the line's load, so the current goes here
* rather than into the buffer, which drives only the follower bases.
xfollowp vcc bufp lckp vss npn13G2 Nx=2   $ 3.3 mA into about 250 fF of clock pairs and wire
xfollown vcc bufn lckn vss npn13G2 Nx=2   $ 3.3 mA into about 250 fF of clock pairs and wire
xdropp lckp sinkp vss rppd w=6u l=5.14u   $ 234 ohm, 0.76 V at 3.3 mA
xdropn lckn sinkn vss rppd w=6u l=5.14u   $ 234 ohm, 0.76 V at 3.3 mA
xsinkp sinkp vbn vss vss sg13_lv_nmos w=132u l=0.5u ng=33   $ 3.3 mA
xsinkn sinkn vbn vss vss sg13_lv_nmos w=132u l=0.5u ng=33   $ 3.3 mA

* LATCHES
* E0 is retimed by a CK-high latch as O0 is by a CK-low one, so each main input comes from a
* latch that closes as main selects it, and each of those latches drives one post latch. With E0
* taken straight, the half-cycle latch's hand-over landed on one main edge only and made the even
* and odd UI differ by about 0.8 ps.
xhalfcycle o0p o0n lckn lckp o1p o1n vbn vcc vss mux_latch
xevenhold e0p e0n lckp lckn ehp ehn vbn vcc vss mux_latch
xpre enp enn lckn lckp epp epn vbn vcc vss mux_latch
xpostodd o1p o1n lckp lckn o2p o2n vbn vcc vss mux_latch
xposteven ehp ehn lckn lckp e1p e1n vbn vcc vss mux_latch

* MUXES
xmain ehp ehn o1p o1n lckn lckp mainp mainn vbn vcc vss mux_main
xprecursor o0p o0n epp epn lckn lckp prep pren vbn vcc vss mux_tap
xpostcursor o2p o2n e1p e1n lckn lckp postp postn vbn vcc vss mux_tap

.ends mux_block
