.subckt bias iref vbn vcc vss

* REFERENCE
* iref flows through the drop resistor into one tail finger whose gate is vbn itself, so the
* loop sets vbn where a 4 um finger at the tails' drain voltage carries exactly iref.
xreference drain vbn vss vss sg13_lv_nmos w=4u l=0.5u   $ one 4 um finger, 100 uA at 0.75 V drain
xdrop iref drain vss rppd w=1u l=23.85u   $ 6.2 kohm, 0.6 V at 100 uA puts the drain at 0.75 V

* ERROR GAIN
* The error current of the reference finger lands on iref, which is held one Vbe above vbn by
* the gain resistor. 4.7 kohm times the finger's 0.7 mS sets the loop gain near 3.
xgain iref level vss rppd w=1u l=18.1u   $ 4.7 kohm
xlevelfeed vcc level vss rppd w=1u l=22.1u   $ 5.7 kohm, 200 uA into the level diode
xlevel level level vbn vss npn13G2 Nx=1   $ 200 uA, same density as each follower

* FOLLOWERS
xfollow1 top iref vbn vss npn13G2 Nx=1   $ 200 uA, 1/gm of 130 ohm
xfollow2 top iref vbn vss npn13G2 Nx=1   $ 200 uA
xfollow3 top iref vbn vss npn13G2 Nx=1   $ 200 uA
xsink vbn vbn vss vss sg13_lv_nmos w=32u l=0.5u ng=8   $ 800 uA, followers and level diode

* COLLECTOR SUPPLY
* The follower collectors sit near 1.45 V so that no follower sees more than 1.6 V while vbn is
* still at zero. The capacitors divide in the same ratio as the resistors, so top follows vcc
* through a 100 ps ramp.
xsupplytop vcc supplybase vss rppd w=1u l=11.7u   $ 3.1 kohm, base at 0.915 vcc
xsupplybottom supplybase vss vss rppd w=1u l=125.6u   $ 32.3 kohm, 70 uA
xsupplycaptop vcc supplybase cap_cmim w=20u l=20u   $ 0.6 pF, ten times the lower one
xsupplycapbottom supplybase vss cap_cmim w=6.1u l=6.1u   $ 56 fF
xsupply vcc supplybase top vss npn13G2 Nx=4   $ 0.6 mA, up to 20 mA during start-up

* START-UP
* The supply ramp kicks start to about 1.45 V, and the injector charges the 19 pF of tail gates
* from top. The detector, ten tail fingers, pulls start down once vbn is within about 0.1 V of its
* final value, and leaves no current flowing afterwards.
xkick vcc start cap_cmim w=7.6u l=7.6u   $ 87 fF against about 135 fF of injector gate
xhold start vss vss rhigh w=1u l=60u   $ 90 kohm, clears start if vbn never rises
xdetect start vbn vss vss sg13_lv_nmos w=40u l=0.5u ng=10   $ ten 4 um fingers, strong once vbn nears 0.45 V
xinject top start vbn vss sg13_lv_nmos w=54u l=0.13u ng=6   $ over 10 mA at 1 V of gate drive

* WIRE
cwirevbn vbn vss 50f   $ wire estimate, vbn across the lane

.ends bias
