.subckt detector tapp tapn strobe swap decision vbn vcc vdd vss

* LEVEL SHIFTER
* 1.2 V in, 0 to vcc out on both sides. The hv pull-downs see only vdd on their gates, so they
* are wide against narrow cross-coupled loads, and each output drives one small gate.
.subckt detector_upshift in out outb vcc vdd vss
xinvn inb in vss vss sg13_lv_nmos w=0.5u l=0.13u   $ local complement of the input
xinvp inb in vdd vdd sg13_lv_pmos w=1u l=0.13u   $ twice the nmos
xpullb outb in vss vss sg13_hv_nmos w=8u l=0.45u ng=2   $ three times the load's current at 0.45 V of drive (slow_cold)
xpull out inb vss vss sg13_hv_nmos w=8u l=0.45u ng=2   $ same as the other side
xloadb outb out vcc vcc sg13_hv_pmos w=0.5u l=0.45u   $ about 50 uA, 0.5 ns into 10 fF
xload out outb vcc vcc sg13_hv_pmos w=0.5u l=0.45u   $ same as the other side
.ends detector_upshift

xstrobeshift strobe strobehigh strobelow vcc vdd vss detector_upshift
xswapshift swap swaphigh swaplow vcc vdd vss detector_upshift

* COMPARATOR CLOCK
* Taken from strobelow, which the shifter pulls down hard, so the StrongARM starts about
* 0.5 ns after strobe. clockb is low while strobe is high, which turns the tail on and the
* resets off.
xclockmidn clockmid strobelow vss vss sg13_hv_nmos w=1u l=0.45u   $ small first stage on the shifter
xclockmidp clockmid strobelow vcc vcc sg13_hv_pmos w=2u l=0.45u   $ twice the nmos
xclockn clockb clockmid vss vss sg13_hv_nmos w=2u l=0.45u   $ 35 fF of tail, resets and wire
xclockp clockb clockmid vcc vcc sg13_hv_pmos w=4u l=0.45u   $ twice the nmos

* SWAP AT THE TAP
* The switches carry only the followers' base current, so their drop is well under a
* millivolt, and they add about 5 fF to each tap line.
xstraighta basea swaphigh tapp vcc sg13_hv_pmos w=2u l=0.45u   $ on while swap is low, 1.4 V of gate drive
xstraightb baseb swaphigh tapn vcc sg13_hv_pmos w=2u l=0.45u   $ same as the other side
xswappeda basea swaplow tapn vcc sg13_hv_pmos w=2u l=0.45u   $ on while swap is high
xswappedb baseb swaplow tapp vcc sg13_hv_pmos w=2u l=0.45u   $ same as the other side

* TAP FOLLOWERS
* The collectors sit one Vbe and 0.2 V below vcc, so each follower keeps about 0.8 V across
* it whatever vcc does. The feed's RC holds the collectors back during the supply ramp, while
* the swap shifter has not yet settled and the bases still lag the tap (1.65 V of Vce at fast
* without it). Four separate emitters a side halve the pair's Vbe offset sigma to 1.8 mV,
* because the kit gives every device its own 10%.
xfeed vcc feed vss rppd w=1u l=3.85u   $ 1 kohm, 0.2 V at the followers' 0.2 mA
xfeedcap feed vss cap_cmim w=18u l=18u   $ 0.49 pF, 0.5 ns with the feed
xcollector feed feed collector vss npn13G2 Nx=1   $ diode, both followers' 0.2 mA
xfollowa1 collector basea emittera vss npn13G2 Nx=1   $ 25 uA, under a microamp of base current through the swap
xfollowa2 collector basea emittera vss npn13G2 Nx=1
xfollowa3 collector basea emittera vss npn13G2 Nx=1
xfollowa4 collector basea emittera vss npn13G2 Nx=1
xfollowb1 collector baseb emitterb vss npn13G2 Nx=1   $ same as the other side
xfollowb2 collector baseb emitterb vss npn13G2 Nx=1
xfollowb3 collector baseb emitterb vss npn13G2 Nx=1
xfollowb4 collector baseb emitterb vss npn13G2 Nx=1
xsinka emittera vbn vss vss sg13_lv_nmos w=4u l=0.5u   $ one bias finger, 0.1 mA
xsinkb emitterb vbn vss vss sg13_lv_nmos w=4u l=0.5u   $ same as the other side

* RC AVERAGE
* Three poles and no resistor to ground, so the average carries no divider ratio. The first
* resistor keeps each follower's current swing near half its 0.1 mA. The poles leave about
* 0.06 mV of differential ripple at fast, against the 0.2 mV allowed, and settle to 0.1 ps in
* 5.6 ns there.
xra1 emittera averagea1 vss rppd w=1u l=12.5u   $ 3.25 kohm
xca1 averagea1 vss cap_cmim w=8u l=8u   $ 96 fF
xra2 averagea1 averagea2 vss rppd w=1u l=21.5u   $ 5.6 kohm
xca2 averagea2 vss cap_cmim w=5.2u l=5.2u   $ 40 fF
xra3 averagea2 averagea vss rppd w=1u l=28u   $ 7.3 kohm
xca3 averagea vss cap_cmim w=5.1u l=5.1u   $ 39 fF, with about 30 fF of comparator gate beside it
xrb1 emitterb averageb1 vss rppd w=1u l=12.5u   $ same as the other side
xcb1 averageb1 vss cap_cmim w=8u l=8u
xrb2 averageb1 averageb2 vss rppd w=1u l=21.5u
xcb2 averageb2 vss cap_cmim w=5.2u l=5.2u
xrb3 averageb2 averageb vss rppd w=1u l=28u
xcb3 averageb vss cap_cmim w=5.1u l=5.1u

* STRONGARM
* The average sits one Vbe below the tap, near 0.7 V, so the input pair is pmos. The output on
* the side of the lower input rises, so outp goes high when averagea is above averageb.
xtail tail clockb vcc vcc sg13_hv_pmos w=8u l=0.45u   $ switch, leaves the input pair most of vcc
xinputp innerp averageb tail vcc sg13_hv_pmos w=6u l=1.8u   $ 10.8 um2, 3 mV pair sigma at 7 mV um
xinputn innern averagea tail vcc sg13_hv_pmos w=6u l=1.8u   $ same as the other side
xcrossp outp outn innerp vcc sg13_hv_pmos w=4u l=0.45u   $ regeneration
xcrossn outn outp innern vcc sg13_hv_pmos w=4u l=0.45u   $ same as the other side
xpullp outp outn vss vss sg13_hv_nmos w=2u l=0.45u   $ regeneration
xpulln outn outp vss vss sg13_hv_nmos w=2u l=0.45u   $ same as the other side
xresetp outp clockb vss vss sg13_hv_nmos w=1u l=0.45u   $ outputs to zero while strobe is low
xresetn outn clockb vss vss sg13_hv_nmos w=1u l=0.45u
xresetip innerp clockb vss vss sg13_hv_nmos w=1u l=0.45u   $ inner nodes too, so no memory is left
xresetin innern clockb vss vss sg13_hv_nmos w=1u l=0.45u

* OUTPUT BUFFERS
* Both outputs rise together to about 0.9 V before they part. The first inverters switch near
* 1.3 V, so the decision latch is set only once one side has won.
xbufferpn outpb outp vss vss sg13_hv_nmos w=0.5u l=0.45u   $ weak nmos lifts the threshold
xbufferpp outpb outp vcc vcc sg13_hv_pmos w=2u l=0.45u   $ four times the nmos
xbuffernn outnb outn vss vss sg13_hv_nmos w=0.5u l=0.45u   $ same as the other side
xbuffernp outnb outn vcc vcc sg13_hv_pmos w=2u l=0.45u
xsetpn setp outpb vss vss sg13_hv_nmos w=1u l=0.45u   $ drives one setter
xsetpp setp outpb vcc vcc sg13_hv_pmos w=2u l=0.45u   $ twice the nmos
xsetnn setn outnb vss vss sg13_hv_nmos w=1u l=0.45u   $ same as the other side
xsetnp setn outnb vcc vcc sg13_hv_pmos w=2u l=0.45u

* DECISION LATCH
* The hv pull-downs take the buffered outputs at full vcc swing, and the lv latch on vdd keeps
* the last decision while the StrongARM resets.
xsetp holdn setp vss vss sg13_hv_nmos w=1u l=0.45u   $ 2.5 V on the gate beats the weak keepers
xsetn holdp setn vss vss sg13_hv_nmos w=1u l=0.45u   $ same as the other side
xkeepn holdn holdp vdd vdd sg13_lv_pmos w=0.3u l=0.5u   $ weak keeper
xkeepp holdp holdn vdd vdd sg13_lv_pmos w=0.3u l=0.5u   $ weak keeper
xkeepnn holdn holdp vss vss sg13_lv_nmos w=0.3u l=0.5u   $ weak keeper, full levels on both nodes
xkeeppn holdp holdn vss vss sg13_lv_nmos w=0.3u l=0.5u   $ weak keeper
xdriven decision holdn vss vss sg13_lv_nmos w=1u l=0.13u   $ output inverter, a few fF of logic input
xdrivep decision holdn vdd vdd sg13_lv_pmos w=2u l=0.13u   $ twice the nmos
xdummyn holdpb holdp vss vss sg13_lv_nmos w=1u l=0.13u   $ matches the load on holdn
xdummyp holdpb holdp vdd vdd sg13_lv_pmos w=2u l=0.13u

* WIRES
cwiretapp tapp vss 3f   $ wire estimate, tap to the swap
cwiretapn tapn vss 3f   $ wire estimate, tap to the swap
cwireclock clockb vss 10f   $ wire estimate, clock to the tail and resets
cwireemittera emittera vss 2f   $ wire estimate
cwireemitterb emitterb vss 2f   $ wire estimate

.ends detector
