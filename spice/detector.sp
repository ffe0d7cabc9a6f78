.subckt detector tapp tapn strobe swap decision vbn vcc vdd vss

* LEVEL SHIFTER
* 1.2 V in, 0 to vcc out on both sides. The hv pull-downs see only vdd on their gates, so they
* are wide against narrow cross-coupled loads. Only the falling output is used, which is fast.
.subckt detector_upshift in out outb vcc vdd vss
xinvn inb in vss vss sg13_lv_nmos w=0.5u l=0.13u   $ local complement of the input
xinvp inb in vdd vdd sg13_lv_pmos w=1u l=0.13u   $ twice the nmos
xpullb outb in vss vss sg13_hv_nmos w=8u l=0.45u ng=2   $ three times the load's current at 0.45 V of drive (slow_cold)
xpull out inb vss vss sg13_hv_nmos w=8u l=0.45u ng=2   $ same as the other side
xloadb outb out vcc vcc sg13_hv_pmos w=0.5u l=0.45u   $ about 50 uA, 0.5 ns into 10 fF
xload out outb vcc vcc sg13_hv_pmos w=0.5u l=0.45u   $ same as the other side
.ends detector_upshift

xstrobeshift strobe strobehigh strobelow vcc vdd vss detector_upshift

* COMPARATOR CLOCK
* clock is high while strobe is high, which turns the StrongARM's tail on and its resets off.
xclockn clock strobelow vss vss sg13_hv_nmos w=1u l=0.45u   $ clock falls only after strobe, slowly is fine
xclockp clock strobelow vcc vcc sg13_hv_pmos w=4u l=0.45u   $ 25 fF of tail, resets and wire, up 0.22 ns after strobe at typ

* SWAP
* The swap picks one of two input pairs, whose bases sit on the tap crossed over, by switching
* their tail gates. MOS switches in series with the tap held the limiter's input to 4 to 5 GHz,
* which turned the tap's level offset back into duty.
xswapinvn swapb swap vss vss sg13_lv_nmos w=0.5u l=0.13u   $ local complement, static during a decision
xswapinvp swapb swap vdd vdd sg13_lv_pmos w=1u l=0.13u   $ twice the nmos
xpassstraight gatestraight swapb vbn vss sg13_lv_nmos w=1u l=0.13u   $ 0.65 V of drive from vdd onto the tail gate
xoffstraight gatestraight swap vss vss sg13_lv_nmos w=0.5u l=0.13u   $ holds the idle tail off
xpassswapped gateswapped swap vbn vss sg13_lv_nmos w=1u l=0.13u   $ same as the straight side
xoffswapped gateswapped swapb vss vss sg13_lv_nmos w=0.5u l=0.13u   $ same as the straight side

* LIMITER
* The tap's 600 mVppd switches a 100 uA tail fully at every corner, so each collector carries
* the tail only while its own side of the tap is the higher one, and the averaged difference
* reads the tap's zero crossings rather than its levels. The feed drops 0.5 V, which keeps every
* pair within 0.59 to 1.5 V of Vce. The emitter node's own capacitance still reads a level
* offset as about a third more duty than it moves the crossings. Twice the tail current cut
* that only to a quarter, for 100 uA the budget does not have.
* The feed's capacitance goes four parts to vcc and one to vss, so top follows the supply ramp
* at 0.8 of vcc, where it settles.
xfeed vcc top vss rppd w=1u l=19.2u   $ 5 kohm, 0.5 V at the limiter's 100 uA
xfeedcapup top vcc cap_cmim w=4u l=4u   $ 25 fF, 31 fF with the lower one, 0.15 ns with the feed
xfeedcapdown top vss cap_cmim w=2u l=2u   $ 6 fF
xstraighta limitn tapp straight vss npn13G2 Nx=1   $ smallest emitter, least charge on the emitter node
xstraightb limitp tapn straight vss npn13G2 Nx=1   $ same as the other side
xswappeda limitn tapn swapped vss npn13G2 Nx=1   $ same, crossed over
xswappedb limitp tapp swapped vss npn13G2 Nx=1   $ same, crossed over
xtailstraight straight gatestraight vss vss sg13_lv_nmos w=4u l=0.5u   $ one bias finger, 100 uA
xtailswapped swapped gateswapped vss vss sg13_lv_nmos w=4u l=0.5u   $ one bias finger, 100 uA
xloadp top limitp vss rppd w=1u l=11.54u   $ 3 kohm, 300 mV at 100 uA, 2.4 mV of average per ps
xloadn top limitn vss rppd w=1u l=11.54u   $ same as the other side

* RC AVERAGE
* The load with the collector capacitors and three RC sections. No resistor reaches ground, so
* no resistor ratio turns into an offset. Sized for 0.15 mV of ripple at fast and to settle to
* 1/320 of a step in 6.6 ns at slow_cold, with the preamplifier's neutralised input on the last
* node.
* Each node has its capacitance to vcc and vss, twice what a capacitor across the pair would
* be, so the average holds back the difference as before and also carries the common mode up
* with the supply ramp. Across the pair the capacitors left the common mode lagging the ramp, and
* the limiter's pairs came out of it at 0 V of Vce or below. The split puts each node near its
* settled three quarters of vcc. The last two sections go to vcc alone, against the resistors'
* capacitance to the substrate and the preamplifier's input.
xc0upa limitp vcc cap_cmim w=6.72u l=6.72u   $ 69 fF, 92 fF a side with the lower one, first pole with the loads
xc0downa limitp vss cap_cmim w=3.86u l=3.86u   $ 23 fF
xc0upb limitn vcc cap_cmim w=6.72u l=6.72u   $ same as the other side
xc0downb limitn vss cap_cmim w=3.86u l=3.86u   $ same as the other side
xra1 limitp averagea1 vss rppd w=1u l=10.77u   $ 2.8 kohm
xrb1 limitn averageb1 vss rppd w=1u l=10.77u   $ same as the other side
xc1upa averagea1 vcc cap_cmim w=4.7u l=4.7u   $ 34 fF, 45 fF a side with the lower one
xc1downa averagea1 vss cap_cmim w=2.69u l=2.69u   $ 11 fF
xc1upb averageb1 vcc cap_cmim w=4.7u l=4.7u   $ same as the other side
xc1downb averageb1 vss cap_cmim w=2.69u l=2.69u   $ same as the other side
xra2 averagea1 averagea2 vss rppd w=1u l=17.31u   $ 4.5 kohm
xrb2 averageb1 averageb2 vss rppd w=1u l=17.31u   $ same as the other side
xc2a averagea2 vcc cap_cmim w=3.67u l=3.67u   $ 21 fF
xc2b averageb2 vcc cap_cmim w=3.67u l=3.67u   $ same as the other side
xra3 averagea2 averagea vss rppd w=1u l=76.9u   $ 20 kohm, isolates the last node
xrb3 averageb2 averageb vss rppd w=1u l=76.9u   $ same as the other side
xc3a averagea vcc cap_cmim w=1.63u l=1.63u   $ 4 fF, smallest capacitor, the input does the rest
xc3b averageb vcc cap_cmim w=1.63u l=1.63u   $ same as the other side

* PREAMPLIFIER
* Gain about 10 ahead of the StrongARM, so one DAC step (0.3 ps, 0.7 mV) reaches it as 7 mV.
* The neutralising capacitors cancel most of the Miller capacitance, which otherwise slowed the
* average by a quarter. The feed's capacitance goes mostly to vcc, and each collector has 8 fF
* to vcc, so the collectors follow the supply ramp together with the average. Collectors that led
* the average saw up to 2 V of Vce, and collectors held back by the feed saw none.
xprefeed vcc pretop vss rppd w=1u l=7.7u   $ 2 kohm, 0.1 V at 50 uA
xprefeedcapup pretop vcc cap_cmim w=10.8u l=10.8u   $ 176 fF, 183 fF with the lower one
xprefeedcapdown pretop vss cap_cmim w=2.1u l=2.1u   $ 7 fF
xpreloadp pretop amplifiedp vss rppd w=1u l=40u   $ 10.4 kohm, 0.26 V at 25 uA, gain 10 at 25 C
xpreloadn pretop amplifiedn vss rppd w=1u l=40u   $ same as the other side
xprea amplifiedn averagea preemitter vss npn13G2 Nx=1   $ 25 uA, 3.5 mV pair sigma, cancelled by the swap
xpreb amplifiedp averageb preemitter vss npn13G2 Nx=1   $ same as the other side
xneutrala averagea amplifiedp cap_cmim w=1.14u l=1.14u   $ 2 fF against the device's 1.8 fF of Cbc
xneutralb averageb amplifiedn cap_cmim w=1.14u l=1.14u   $ same as the other side
xpredrop preemitter presink vss rppd w=1u l=34.6u   $ 9 kohm, keeps the lv tail's drain below 1.1 V at fast
xpretail presink vbn vss vss sg13_lv_nmos w=2u l=0.5u   $ half a bias finger, 50 uA
xpreupp amplifiedp vcc cap_cmim w=2.25u l=2.25u   $ 8 fF, brings the collector up with pretop
xpreupn amplifiedn vcc cap_cmim w=2.25u l=2.25u   $ same as the other side

* STRONGARM
* nmos inputs take the preamplifier's outputs near vcc - 0.4 V. The output on the side of the
* higher input falls, so outp falls when averagea is above averageb.
xtail tail clock vss vss sg13_hv_nmos w=4u l=0.45u   $ switch, twice the input pair
xinputp innerp amplifiedp tail vss sg13_hv_nmos w=2u l=0.45u   $ 7 mV sigma, a tenth of it at the average
xinputn innern amplifiedn tail vss sg13_hv_nmos w=2u l=0.45u   $ same as the other side
xcrossnp outp outn innerp vss sg13_hv_nmos w=2u l=0.45u   $ regeneration
xcrossnn outn outp innern vss sg13_hv_nmos w=2u l=0.45u   $ same as the other side
xcrosspp outp outn vcc vcc sg13_hv_pmos w=2u l=0.45u   $ regeneration
xcrosspn outn outp vcc vcc sg13_hv_pmos w=2u l=0.45u   $ same as the other side
xresetp outp clock vcc vcc sg13_hv_pmos w=1u l=0.45u   $ outputs to vcc while strobe is low
xresetn outn clock vcc vcc sg13_hv_pmos w=1u l=0.45u   $ same as the other side
xresetip innerp clock vcc vcc sg13_hv_pmos w=1u l=0.45u   $ inner nodes too, so no memory is left
xresetin innern clock vcc vcc sg13_hv_pmos w=1u l=0.45u   $ same as the other side

* OUTPUT BUFFERS
* Both outputs fall to about 1.1 V before they part near the trip. These inverters switch near
* 1 V, so only the winning side sets the latch.
xsetpn setp outp vss vss sg13_hv_nmos w=1u l=0.45u   $ same width as the pmos lowers the threshold
xsetpp setp outp vcc vcc sg13_hv_pmos w=1u l=0.45u   $ drives one setter gate
xsetnn setn outn vss vss sg13_hv_nmos w=1u l=0.45u   $ same as the other side
xsetnp setn outn vcc vcc sg13_hv_pmos w=1u l=0.45u   $ same as the other side

* DECISION LATCH
* The setters pull one of two nodes that strobe low precharges to vdd, and a NAND latch holds
* the decision while the StrongARM resets. Either decision then takes two gates, where a latch
* of weak keepers took 0.5 ns longer to fall than to rise.
xsetp holdn setp vss vss sg13_hv_nmos w=1u l=0.45u   $ 2.5 V on the gate, vdd on the drain
xsetn holdp setn vss vss sg13_hv_nmos w=1u l=0.45u   $ same as the other side
xprechargen holdn strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u   $ off while strobe is high, so it never fights a setter
xprechargep holdp strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u   $ same as the other side
xnandqa1 decision holdn vdd vdd sg13_lv_pmos w=1u l=0.13u   $ decision high once holdn falls
xnandqa2 decision decisionb vdd vdd sg13_lv_pmos w=1u l=0.13u   $ holds it
xnandqn1 decision holdn nandq vss sg13_lv_nmos w=1u l=0.13u   $ stacked pair, a few fF of logic input
xnandqn2 nandq decisionb vss vss sg13_lv_nmos w=1u l=0.13u   $ stacked pair
xnandba1 decisionb holdp vdd vdd sg13_lv_pmos w=1u l=0.13u   $ same as the other side
xnandba2 decisionb decision vdd vdd sg13_lv_pmos w=1u l=0.13u
xnandbn1 decisionb holdp nandb vss sg13_lv_nmos w=1u l=0.13u
xnandbn2 nandb decision vss vss sg13_lv_nmos w=1u l=0.13u

* WIRES
cwiretapp tapp vss 3f   $ wire estimate, tap to the input pairs
cwiretapn tapn vss 3f   $ wire estimate, tap to the input pairs
cwireclock clock vss 10f   $ wire estimate, clock to the tail and resets
cwiregatestraight gatestraight vss 2f   $ wire estimate
cwiregateswapped gateswapped vss 2f   $ wire estimate
cwirelimitp limitp vss 2f   $ wire estimate
cwirelimitn limitn vss 2f   $ wire estimate
cwireamplifiedp amplifiedp vss 3f   $ wire estimate
cwireamplifiedn amplifiedn vss 3f   $ wire estimate

.ends detector
