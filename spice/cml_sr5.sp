.subckt cml_sr5 d0p d0n d1p d1n d2p d2n d3p d3n d4p d4n ldp ldn ckp ckn qp qn nxp nxn vbn vcc vss

* LATCH
* Transparent while trackp is above trackn. The 250 mV swing and the common 25 mV drop give the
* pair that each output drives 75 mV more Vce than a 300 mV output from vcc would.
.subckt sr_latch dp dn trackp trackn qp qn vbn vcc vss
xdrop vcc top vss rppd w=8u l=0.51u   $ 25 ohm, 25 mV at 1 mA
xloadp top qp vss rppd w=2u l=1.66u   $ 250 ohm, 250 mV at 1 mA
xloadn top qn vss rppd w=2u l=1.66u   $ 250 ohm, 250 mV at 1 mA
xdatap qn dp track vss npn13G2 Nx=1   $ 1 mA, near peak fT
xdatan qp dn track vss npn13G2 Nx=1   $ 1 mA, near peak fT
xholdp qn qp hold vss npn13G2 Nx=1    $ 1 mA, near peak fT
xholdn qp qn hold vss npn13G2 Nx=1    $ 1 mA, near peak fT
xtrack track trackp tail vss npn13G2 Nx=1   $ 1 mA, near peak fT
xhold hold trackn tail vss npn13G2 Nx=1     $ 1 mA, near peak fT
xkeep track hold vss rppd w=1u l=4.35u   $ 1.2 kohm, holds the idle pair's emitters within 0.1 V
xtail tail vbn vss vss sg13_lv_nmos w=32u l=0.5u ng=4   $ 1 mA at 0.68 V drain, eight times the reference
.ends sr_latch

* LOAD SELECT
* Passes ap while selp is high, otherwise bp. Same levels as the latch.
.subckt sr_select ap an bp bn selp seln qp qn vbn vcc vss
xdrop vcc top vss rppd w=8u l=0.51u   $ 25 ohm, 25 mV at 1 mA
xloadp top qp vss rppd w=2u l=1.66u   $ 250 ohm, 250 mV at 1 mA
xloadn top qn vss rppd w=2u l=1.66u   $ 250 ohm, 250 mV at 1 mA
xparallelp qn ap loadside vss npn13G2 Nx=1   $ 1 mA, near peak fT
xparalleln qp an loadside vss npn13G2 Nx=1   $ 1 mA, near peak fT
xshiftp qn bp shiftside vss npn13G2 Nx=1     $ 1 mA, near peak fT
xshiftn qp bn shiftside vss npn13G2 Nx=1     $ 1 mA, near peak fT
xload loadside selp tail vss npn13G2 Nx=1    $ 1 mA, near peak fT
xshift shiftside seln tail vss npn13G2 Nx=1  $ 1 mA, near peak fT
xkeep loadside shiftside vss rppd w=1u l=4.35u   $ 1.2 kohm, holds the idle pair's emitters within 0.1 V
xtail tail vbn vss vss sg13_lv_nmos w=32u l=0.5u ng=4   $ 1 mA at 0.68 V drain, eight times the reference
.ends sr_select

* CLOCK FOLLOWERS
* ckp and ckn arrive at C level from the clock tree at the centre of the row.
xfollowp vcc ckp clk2p vss npn13G2 Nx=2   $ 2 mA into ten latch clock bases and the clock line
xfollown vcc ckn clk2n vss npn13G2 Nx=2   $ 2 mA
xdropp clk2p sinkp vss rppd w=4u l=5.18u   $ 360 ohm puts the sink drain near 0.75 V
xdropn clk2n sinkn vss rppd w=4u l=5.18u   $ 360 ohm
xsinkp sinkp vbn vss vss sg13_lv_nmos w=80u l=0.5u ng=20   $ 2 mA
xsinkn sinkn vbn vss vss sg13_lv_nmos w=80u l=0.5u ng=20   $ 2 mA

* FLOPS
* Flop 4 drives q and loads d0, so d0 leaves first. Flop 0 takes d4 on both of its select
* pairs: the bit it shifts in is overwritten by the next load before it reaches q, and a ring
* from q would run the length of the row.
xselect0 d4p d4n d4p d4n ld0p ld0n s0p s0n vbn vcc vss sr_select
xmaster0 s0p s0n clk0n clk0p m0p m0n vbn vcc vss sr_latch
xslave0 m0p m0n clk0p clk0n q0p q0n vbn vcc vss sr_latch

xselect1 d3p d3n q0p q0n ld1p ld1n s1p s1n vbn vcc vss sr_select
xmaster1 s1p s1n clk1n clk1p m1p m1n vbn vcc vss sr_latch
xslave1 m1p m1n clk1p clk1n q1p q1n vbn vcc vss sr_latch

xselect2 d2p d2n q1p q1n ldp ldn s2p s2n vbn vcc vss sr_select
xmaster2 s2p s2n clk2n clk2p m2p m2n vbn vcc vss sr_latch
xslave2 m2p m2n clk2p clk2n q2p q2n vbn vcc vss sr_latch

xselect3 d1p d1n q2p q2n ld3p ld3n s3p s3n vbn vcc vss sr_select
xmaster3 s3p s3n clk3n clk3p m3p m3n vbn vcc vss sr_latch
xslave3 m3p m3n clk3p clk3n q3p q3n vbn vcc vss sr_latch

xselect4 d0p d0n q3p q3n ld4p ld4n nxp nxn vbn vcc vss sr_select
xmaster4 nxp nxn clk4n clk4p m4p m4n vbn vcc vss sr_latch
xslave4 m4p m4n clk4p clk4n qp qn vbn vcc vss sr_latch

* CLOCK LINE
* Metal4, 0.3 um wide, 3.2 um between the sides, along the 429 um row. The followers sit at
* flop 2, the row's centre, and each flop's two latches tap the line at the flop's centre,
* 85.8 um apart. Each 85.8 um section is 25.2 ohm with 11.56 fF to ground and 1.33 fF to the
* other side, split between its ends; the 42.9 um beyond flops 0 and 4 adds its half section.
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

* LOAD LINE
* Same metal and spacing from select 0 to select 4, 343 um, fed at select 2.
rld1p ldp ld1p 25.2
rld0p ld1p ld0p 25.2
rld3p ldp ld3p 25.2
rld4p ld3p ld4p 25.2
rld1n ldn ld1n 25.2
rld0n ld1n ld0n 25.2
rld3n ldn ld3n 25.2
rld4n ld3n ld4n 25.2
cld0p ld0p vss 5.78f
cld1p ld1p vss 11.56f
cld2p ldp vss 11.56f
cld3p ld3p vss 11.56f
cld4p ld4p vss 5.78f
cld0n ld0n vss 5.78f
cld1n ld1n vss 11.56f
cld2n ldn vss 11.56f
cld3n ld3n vss 11.56f
cld4n ld4n vss 5.78f
cld0 ld0p ld0n 0.66f
cld1 ld1p ld1n 1.33f
cld2 ldp ldn 1.33f
cld3 ld3p ld3n 1.33f
cld4 ld4p ld4n 0.66f

* DATA LINKS
* Each slave sits beside the next select, about 29 um of metal3.
cq0p q0p vss 4f
cq0n q0n vss 4f
cq1p q1p vss 4f
cq1n q1n vss 4f
cq2p q2p vss 4f
cq2n q2n vss 4f
cq3p q3p vss 4f
cq3n q3n vss 4f

.ends cml_sr5
