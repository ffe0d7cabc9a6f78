.subckt cmos_to_cml a ab outp outn vbn vcc vdd vss

* LOADS
xloadp vcc outp vss rppd w=1u l=1.67u   $ 500 ohm, 300 mV at 0.6 mA
xloadn vcc outn vss rppd w=1u l=1.67u   $ 500 ohm, 300 mV at 0.6 mA

* CASCODE
* The npn cascode holds the switch drains near 1 V, so the sg13_lv devices never see the
* 2.5 V rail and the outputs sit at C level.
xcascp outp base drainn vss npn13G2 Nx=1   $ 0.6 mA, near the fT knee of one emitter
xcascn outn base drainp vss npn13G2 Nx=1   $ 0.6 mA, near the fT knee of one emitter

* CASCODE BASE
* Base at 0.75 vcc, so the emitters track vcc and Vce stays inside 0.4 to 1.6 V. The capacitors
* divide in the same ratio as the resistors, so the base follows vcc through the supply ramp
* instead of charging through 12 kohm, and the off cascode never sees more than 1.6 V.
xbiastop vcc base vss rhigh w=1u l=10.4u   $ 15.6 kohm, 40 uA divider
xbiasbot base vss vss rhigh w=1u l=31.2u   $ 46.9 kohm, base near 1.87 V at typ
xbiascaptop vcc base cap_cmim w=8u l=8u   $ 96 fF, with the cascode collectors three times the lower side
xbiascapbot base vss cap_cmim w=4.3u l=4.3u   $ 28 fF

* BLEED
* A small bleed keeps the off emitter near 1.1 V. Left floating it rises toward 1.6 V, past the
* sg13_lv drain limit, and the cascode sees Vce above 1.6 V while it turns off.
xbleedp drainp vss vss rhigh w=1u l=33u   $ 50 kohm, 20 uA, 10 mV off the C high level
xbleedn drainn vss vss rhigh w=1u l=33u   $ 50 kohm, 20 uA, 10 mV off the C high level

* SWITCH
xswitchp drainp a source vss sg13_lv_nmos w=4u l=0.13u ng=2   $ full switching from a 1.14 V gate
xswitchn drainn ab source vss sg13_lv_nmos w=4u l=0.13u ng=2  $ full switching from a 1.14 V gate

* TAIL
* The switches leave the tail only 0.31 V of drain at typ, where a 4 um finger gives 87 uA, so the
* tail has seven fingers instead of six.
xtail source vbn vss vss sg13_lv_nmos w=28u l=0.5u ng=7   $ 0.6 mA at 0.31 V drain

.ends cmos_to_cml
