.subckt dcc_buffer inp inn outp outn c0 c1 c2 c3 c4 c5 c6 c7 vbn vcc vdd vss

* SKEW BUFFER
* The load capacitors slow the output edges on purpose. The DAC offset moves the
* crossing points of these slow edges, and the clock tree squares them up again.
xrtp vcc tapp vss rppd w=2u l=0.896u   $ 150 ohm upper part of the 250 ohm load, sets the DAC range
xrtn vcc tapn vss rppd w=2u l=0.896u   $ 150 ohm
xrbp tapp outp vss rppd w=2u l=0.506u   $ 100 ohm, 250 mV at 1 mA in all
xrbn tapn outn vss rppd w=2u l=0.506u   $ 100 ohm
xclp outp vcc cap_cmim w=5u l=5u   $ 38 fF sets the edge time constant near 15 ps
xcln outn vcc cap_cmim w=5u l=5u   $ 38 fF
xq1 outn inp tail vss npn13G2 Nx=2   $ 1 mA
xq2 outp inn tail vss npn13G2 Nx=2   $ 1 mA
xre tail sink vss rppd w=2u l=5.95u   $ 800 ohm keeps the lv tail below 1.2 V
xmt sink vbn vss vss sg13_lv_nmos w=40u l=0.5u ng=8   $ 1 mA tail

* DAC CASCODES
* Each DAC side enters its load at the 150 ohm tap through an npn whose base sits 0.6 V under vcc.
* That keeps the lv switches below 1.2 V and the cascodes below 1.6 V of Vce.
xrbt vcc vcas vss rppd w=1u l=23.1u   $ 6 kohm
xrbb vcas vss vss rppd w=1u l=73.7u   $ 19 kohm, 100 uA divider
xqcp tapp vcas dacp vss npn13G2 Nx=1   $ up to 0.86 mA
xqcn tapn vcas dacn vss npn13G2 Nx=1   $ up to 0.86 mA
xmbp dacp vbn vss vss sg13_lv_nmos w=0.88u l=0.5u   $ 22 uA keeps a cascode with no DAC current on
xmbn dacn vbn vss vss sg13_lv_nmos w=0.88u l=0.5u   $ 22 uA, same on both sides

* CODE INVERTERS
xmi0n c0b c0 vss vss sg13_lv_nmos w=0.3u l=0.13u   $ static code, minimum inverter
xmi0p c0b c0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u   $ twice the nmos
xmi1n c1b c1 vss vss sg13_lv_nmos w=0.3u l=0.13u   $ static code, minimum inverter
xmi1p c1b c1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u   $ twice the nmos
xmi2n c2b c2 vss vss sg13_lv_nmos w=0.3u l=0.13u   $ static code, minimum inverter
xmi2p c2b c2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u   $ twice the nmos
xmi3n c3b c3 vss vss sg13_lv_nmos w=0.3u l=0.13u   $ static code, minimum inverter
xmi3p c3b c3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u   $ twice the nmos
xmi4n c4b c4 vss vss sg13_lv_nmos w=0.3u l=0.13u   $ static code, minimum inverter
xmi4p c4b c4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u   $ twice the nmos
xmi5n c5b c5 vss vss sg13_lv_nmos w=0.3u l=0.13u   $ static code, minimum inverter
xmi5p c5b c5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u   $ twice the nmos
xmi6n c6b c6 vss vss sg13_lv_nmos w=0.3u l=0.13u   $ static code, minimum inverter
xmi6p c6b c6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u   $ twice the nmos
xmi7n c7b c7 vss vss sg13_lv_nmos w=0.3u l=0.13u   $ static code, minimum inverter
xmi7p c7b c7 vdd vdd sg13_lv_pmos w=0.6u l=0.13u   $ twice the nmos

* CURRENT DAC
* A set bit sends its current into outn, so a higher code lengthens the high time
* of outp - outn. The fixed half unit into outp makes code 128 balanced.
xsw0p dacp c0b s0 vss sg13_lv_nmos w=0.5u l=0.13u   $ a few microamps, near minimum
xsw0n dacn c0 s0 vss sg13_lv_nmos w=0.5u l=0.13u   $ a few microamps, near minimum
xmu0 s0 vbn vss vss sg13_lv_nmos w=0.27u l=1u m=1   $ half unit, twice the unit's length
xsw1p dacp c1b s1 vss sg13_lv_nmos w=0.5u l=0.13u   $ a few microamps, near minimum
xsw1n dacn c1 s1 vss sg13_lv_nmos w=0.5u l=0.13u   $ a few microamps, near minimum
xmu1 s1 vbn vss vss sg13_lv_nmos w=0.27u l=0.5u m=1   $ 6.8 uA unit, scaled from the bias diode so it follows the tail
xsw2p dacp c2b s2 vss sg13_lv_nmos w=0.5u l=0.13u   $ a few microamps, near minimum
xsw2n dacn c2 s2 vss sg13_lv_nmos w=0.5u l=0.13u   $ a few microamps, near minimum
xmu2 s2 vbn vss vss sg13_lv_nmos w=0.27u l=0.5u m=2   $ 2 units
xsw3p dacp c3b s3 vss sg13_lv_nmos w=0.5u l=0.13u   $ a few microamps, near minimum
xsw3n dacn c3 s3 vss sg13_lv_nmos w=0.5u l=0.13u   $ a few microamps, near minimum
xmu3 s3 vbn vss vss sg13_lv_nmos w=0.27u l=0.5u m=4   $ 4 units
xsw4p dacp c4b s4 vss sg13_lv_nmos w=0.5u l=0.13u   $ a few microamps, near minimum
xsw4n dacn c4 s4 vss sg13_lv_nmos w=0.5u l=0.13u   $ a few microamps, near minimum
xmu4 s4 vbn vss vss sg13_lv_nmos w=0.27u l=0.5u m=8   $ 8 units
xsw5p dacp c5b s5 vss sg13_lv_nmos w=1u l=0.13u   $ 108 uA
xsw5n dacn c5 s5 vss sg13_lv_nmos w=1u l=0.13u   $ 108 uA
xmu5 s5 vbn vss vss sg13_lv_nmos w=0.27u l=0.5u m=16   $ 16 units
xsw6p dacp c6b s6 vss sg13_lv_nmos w=2u l=0.13u   $ 216 uA
xsw6n dacn c6 s6 vss sg13_lv_nmos w=2u l=0.13u   $ 216 uA
xmu6 s6 vbn vss vss sg13_lv_nmos w=0.27u l=0.5u m=32   $ 32 units
xsw7p dacp c7b s7 vss sg13_lv_nmos w=4u l=0.13u   $ 432 uA
xsw7n dacn c7 s7 vss sg13_lv_nmos w=4u l=0.13u   $ 432 uA
xmu7 s7 vbn vss vss sg13_lv_nmos w=0.27u l=0.5u m=64   $ 64 units
xmfix dacp vbn vss vss sg13_lv_nmos w=0.27u l=1u m=1   $ fixed half unit

.ends dcc_buffer
