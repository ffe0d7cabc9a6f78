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
xmt sink vbn vss vss sg13_lv_nmos w=40u l=0.5u ng=10   $ 1 mA tail, ten 4 um fingers

* DAC CASCODES
* Each DAC side enters its load at the 150 ohm tap through an npn whose base sits 0.6 V under vcc.
* That keeps the lv switches below 1.2 V and the cascodes below 1.6 V of Vce. The divider's
* capacitors, sized as on the converters' cascode bases, make vcas follow the supply ramp.
xrbt vcc vcas vss rppd w=1u l=23.1u   $ 6 kohm
xrbb vcas vss vss rppd w=1u l=73.7u   $ 19 kohm, 100 uA divider
xcbt vcc vcas cap_cmim w=8u l=8u   $ 96 fF
xcbb vcas vss cap_cmim w=4.3u l=4.3u   $ 28 fF, as on the converters' base dividers, also near 0.75 vcc
xqcp tapp vcas dacp vss npn13G2 Nx=1   $ up to 0.72 mA, full scale and keep-alive
xqcn tapn vcas dacn vss npn13G2 Nx=1   $ up to 0.72 mA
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
xmi5n c5b c5 vss vss sg13_lv_nmos w=0.6u l=0.13u   $ drives 32 switch gates
xmi5p c5b c5 vdd vdd sg13_lv_pmos w=1.2u l=0.13u   $ twice the nmos
xmi6n c6b c6 vss vss sg13_lv_nmos w=1.2u l=0.13u   $ drives 64 switch gates
xmi6p c6b c6 vdd vdd sg13_lv_pmos w=2.4u l=0.13u   $ twice the nmos
xmi7n c7b c7 vss vss sg13_lv_nmos w=2.4u l=0.13u   $ drives 128 switch gates
xmi7p c7b c7 vdd vdd sg13_lv_pmos w=4.8u l=0.13u   $ twice the nmos

* DAC REFERENCE
* The elements take a bias block of their own, fed from vcc through rppd, so that their current
* falls as rppd rises. The DAC shifts the crossings by its current times the tap resistance, so
* on vbn its reach followed rppd and spread by 1.46 from slowmos_fastpass_hot to slow.
xrref vcc irefd vss rppd w=1u l=44u   $ 11.4 kohm, about as much as the chip's reference at typ
xdacbias irefd vdac vcc vss bias

* CURRENT DAC
* A set bit sends its current into outn, so a higher code lengthens the high time of
* outp - outn. Every bit is built from one element and one switch, 2^k of each for bit k, so
* the weights add up exactly at every carry. The fixed element into outp makes code 128
* balanced, and it has its own switch, held on, so that its drain sits where the others do.
* The element is 0.4 um by 2.5 um because narrow l=0.5u copies of the tail finger drift by up
* to 30% against it over the corners, this one by under 10%.
xsw0p dacp c0b s0 vss sg13_lv_nmos w=0.15u l=0.13u m=1   $ one unit switch, 18 uA/um
xsw0n dacn c0 s0 vss sg13_lv_nmos w=0.15u l=0.13u m=1   $ one unit switch, 18 uA/um
xmu0 s0 vdac vss vss sg13_lv_nmos w=0.4u l=2.5u m=1   $ 2.75 uA element at typ
xsw1p dacp c1b s1 vss sg13_lv_nmos w=0.15u l=0.13u m=2   $ 2 unit switches
xsw1n dacn c1 s1 vss sg13_lv_nmos w=0.15u l=0.13u m=2   $ 2 unit switches
xmu1 s1 vdac vss vss sg13_lv_nmos w=0.4u l=2.5u m=2   $ 2 elements
xsw2p dacp c2b s2 vss sg13_lv_nmos w=0.15u l=0.13u m=4   $ 4 unit switches
xsw2n dacn c2 s2 vss sg13_lv_nmos w=0.15u l=0.13u m=4   $ 4 unit switches
xmu2 s2 vdac vss vss sg13_lv_nmos w=0.4u l=2.5u m=4   $ 4 elements, 11 uA
xsw3p dacp c3b s3 vss sg13_lv_nmos w=0.15u l=0.13u m=8   $ 8 unit switches
xsw3n dacn c3 s3 vss sg13_lv_nmos w=0.15u l=0.13u m=8   $ 8 unit switches
xmu3 s3 vdac vss vss sg13_lv_nmos w=0.4u l=2.5u m=8   $ 8 elements, 22 uA
xsw4p dacp c4b s4 vss sg13_lv_nmos w=0.15u l=0.13u m=16   $ 16 unit switches
xsw4n dacn c4 s4 vss sg13_lv_nmos w=0.15u l=0.13u m=16   $ 16 unit switches
xmu4 s4 vdac vss vss sg13_lv_nmos w=0.4u l=2.5u m=16   $ 16 elements, 44 uA
xsw5p dacp c5b s5 vss sg13_lv_nmos w=0.15u l=0.13u m=32   $ 32 unit switches
xsw5n dacn c5 s5 vss sg13_lv_nmos w=0.15u l=0.13u m=32   $ 32 unit switches
xmu5 s5 vdac vss vss sg13_lv_nmos w=0.4u l=2.5u m=32   $ 32 elements, 88 uA
xsw6p dacp c6b s6 vss sg13_lv_nmos w=0.15u l=0.13u m=64   $ 64 unit switches
xsw6n dacn c6 s6 vss sg13_lv_nmos w=0.15u l=0.13u m=64   $ 64 unit switches
xmu6 s6 vdac vss vss sg13_lv_nmos w=0.4u l=2.5u m=64   $ 64 elements, 176 uA
xsw7p dacp c7b s7 vss sg13_lv_nmos w=0.15u l=0.13u m=128   $ 128 unit switches
xsw7n dacn c7 s7 vss sg13_lv_nmos w=0.15u l=0.13u m=128   $ 128 unit switches
xmu7 s7 vdac vss vss sg13_lv_nmos w=0.4u l=2.5u m=128   $ 128 elements, 352 uA
xswfix dacp vdd sfix vss sg13_lv_nmos w=0.15u l=0.13u m=1   $ always on
xmfix sfix vdac vss vss sg13_lv_nmos w=0.4u l=2.5u m=1   $ fixed element

.ends dcc_buffer
