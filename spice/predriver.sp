.subckt predriver inp inn outp outn vbn vcc vss

* INPUT FOLLOWERS
* 0.5 mA each, light load on the mux collectors
XQfp vcc inp followp vss npn13G2 Nx=1
XQfn vcc inn follown vss npn13G2 Nx=1
* 0.75 V drop puts the sink drains near the 0.75 V of the bias reference
XRdropp followp sinkp vss rppd w=1u l=5.57u
XRdropn follown sinkn vss rppd w=1u l=5.57u
* 0.5 mA sinks, five 4 um fingers
XMfp sinkp vbn vss vss sg13_lv_nmos w=20u l=0.5u ng=5
XMfn sinkn vbn vss vss sg13_lv_nmos w=20u l=0.5u ng=5

* PAIR
* 4 mA, 2 mA per emitter at full switch
XQp outn followp tail vss npn13G2 Nx=2
XQn outp follown tail vss npn13G2 Nx=2
* 4 mA tail, forty 4 um fingers at 0.73 V drain
XMtail tail vbn vss vss sg13_lv_nmos w=160u l=0.5u ng=40

* LOADS
* 88 ohm, 350 mV into the tap bases
XRloadp top outp vss rppd w=8u l=2.44u
XRloadn top outn vss rppd w=8u l=2.44u
* 150 ohm common drop, 0.65 V at typ, sets the tap bases instead of a follower so the tap emitters sit higher.
* rsil's +3100 ppm/K lowers them at 85 C, where the lowest pad needs it, and lifts them at -20 C for the off side.
XRcommon vcc top vss rsil w=4u l=85.2u

* START-UP CURRENT
* Until vbn is up the pair carries no current, its collectors sit at vcc and at slow_cold it sees
* more than 1.6 V. The supply ramp couples the kick gate up to about 1.45 V, and the device draws
* about 1 mA through the pair until the resistor drains the gate. The source resistor holds that
* current from slow_cold to fastmos_slowpass_cold, because twice as much pulls the tap bases so
* low that the driver's pairs, still without current, go above 1.6 V.
XCkick vcc kick cap_cmim w=4u l=4u   $ 24 fF against about 45 fF of gate
XRkick kick vss vss rppd w=1u l=32u   $ 8.3 kohm, gate below threshold within 0.5 ns
XMkick tail kick kicksource vss sg13_lv_nmos w=20u l=0.13u   $ wide, so the resistor sets the current
XRkicksource kicksource vss vss rppd w=1u l=2u   $ 580 ohm, 0.85 to 1.2 mA at the peak

* WIRE
* wire estimate
Cwiretail tail vss 5f
* wire estimate
Cwiretop top vss 5f

.ends predriver
