.subckt cml_to_cmos inp inn out outb vbn vcc vdd vss

* CML DELAY
* Two HBT buffers delay ck16 by about 35 ps to centre the SR load window. Their delay follows
* the rppd loads and the npn, not the MOS corner, so it moves little while the rest of the
* path from c16 to the streams spreads with the MOS. They keep C level and 300 mV, so the
* level shift sees the inputs that the divider gave it before.
xrd1p vcc delay1p vss rppd w=1u l=5.64u   $ 1.5 kohm, 300 mV at 0.2 mA
xrd1n vcc delay1n vss rppd w=1u l=5.64u   $ 1.5 kohm
xqd1p delay1n inp delay1e vss npn13G2 Nx=1   $ 0.2 mA, Vce is one Vbe less the swing
xqd1n delay1p inn delay1e vss npn13G2 Nx=1   $ 0.2 mA
xrd1e delay1e delay1t vss rppd w=1u l=15.5u   $ 4 kohm keeps the lv tail drain under 1 V
xmd1t delay1t vbn vss vss sg13_lv_nmos w=8u l=0.5u ng=2   $ 0.2 mA tail
xcd1 delay1p delay1n cap_cmim w=1.2u l=1.2u   $ 2.4 fF across the outputs, about 16 ps a stage
cwd1p delay1p vss 3f   $ wire estimate
cwd1n delay1n vss 3f   $ wire estimate
xrd2p vcc delay2p vss rppd w=1u l=5.64u   $ 1.5 kohm, 300 mV at 0.2 mA
xrd2n vcc delay2n vss rppd w=1u l=5.64u   $ 1.5 kohm
xqd2p delay2n delay1p delay2e vss npn13G2 Nx=1   $ 0.2 mA
xqd2n delay2p delay1n delay2e vss npn13G2 Nx=1   $ 0.2 mA
xrd2e delay2e delay2t vss rppd w=1u l=15.5u   $ 4 kohm keeps the lv tail drain under 1 V
xmd2t delay2t vbn vss vss sg13_lv_nmos w=8u l=0.5u ng=2   $ 0.2 mA tail
xcd2 delay2p delay2n cap_cmim w=1.2u l=1.2u   $ 2.4 fF, same as the first stage
cwd2p delay2p vss 3f   $ wire estimate
cwd2n delay2n vss 3f   $ wire estimate

* LEVEL SHIFT
* A follower and a 1.7 kohm drop bring the C-level pair to about 0.95 V common mode at typ, which
* keeps the comparator tails out of triode at slow_cold.
* The bypass capacitors carry the edges past the drop resistors.
xqfp vcc delay2p ep vss npn13G2 Nx=1   $ 0.3 mA follower
xqfn vcc delay2n en vss npn13G2 Nx=1   $ 0.3 mA follower
xrsp ep xp vss rppd w=1u l=6.43u   $ 1.7 kohm, 0.51 V drop at 0.3 mA
xrsn en xn vss rppd w=1u l=6.43u   $ 1.7 kohm
xcsp ep xp cap_cmim w=6u l=6u   $ 55 fF against about 8 fF at the pair gates
xcsn en xn cap_cmim w=6u l=6u   $ 55 fF
xmsp xp vbn vss vss sg13_lv_nmos w=12u l=0.5u ng=2   $ 0.3 mA
xmsn xn vbn vss vss sg13_lv_nmos w=12u l=0.5u ng=2   $ 0.3 mA

* COMPARATORS
* Two mirror-loaded pairs with crossed inputs give out and outb the same delay.
xm1a da xp ta vss sg13_lv_nmos w=4u l=0.13u ng=2   $ full switching with 300 mV of input
xm1b ma xn ta vss sg13_lv_nmos w=4u l=0.13u ng=2   $ same as the first input device
xm1p ma ma vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2   $ mirror, 0.2 mA
xm1q da ma vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2   $ mirror, same as the diode
xm1t ta vbn vss vss sg13_lv_nmos w=8u l=0.5u ng=2   $ 0.2 mA tail
xm2a db xn tb vss sg13_lv_nmos w=4u l=0.13u ng=2   $ same as the first input device
xm2b mb xp tb vss sg13_lv_nmos w=4u l=0.13u ng=2   $ same as the first input device
xm2p mb mb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2   $ mirror, same as the diode
xm2q db mb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2   $ mirror, same as the diode
xm2t tb vbn vss vss sg13_lv_nmos w=8u l=0.5u ng=2   $ 0.2 mA tail

* INVERTER CHAINS
xi1an ga da vss vss sg13_lv_nmos w=1u l=0.13u   $ small first stage on the comparator node
xi1ap ga da vdd vdd sg13_lv_pmos w=2u l=0.13u   $ twice the nmos
xi1bn gb db vss vss sg13_lv_nmos w=1u l=0.13u   $ same as the other chain
xi1bp gb db vdd vdd sg13_lv_pmos w=2u l=0.13u   $ twice the nmos
xk1n gb ga vss vss sg13_lv_nmos w=0.3u l=0.13u   $ weak cross-coupling pulls the two chains into step
xk1p gb ga vdd vdd sg13_lv_pmos w=0.6u l=0.13u   $ weak cross-coupling
xk2n ga gb vss vss sg13_lv_nmos w=0.3u l=0.13u   $ weak cross-coupling
xk2p ga gb vdd vdd sg13_lv_pmos w=0.6u l=0.13u   $ weak cross-coupling
xi2an ha ga vss vss sg13_lv_nmos w=3u l=0.13u   $ taper of three
xi2ap ha ga vdd vdd sg13_lv_pmos w=6u l=0.13u   $ twice the nmos
xi2bn hb gb vss vss sg13_lv_nmos w=3u l=0.13u   $ same as the other chain
xi2bp hb gb vdd vdd sg13_lv_pmos w=6u l=0.13u   $ twice the nmos

* OUTPUT DRIVERS
* out drives the clock inverters of ten TSPC registers (45 um of gate), the CMOS
* divide-by-5 and about 20 fF of line, about 90 fF in all.
xi3an out ha vss vss sg13_lv_nmos w=9u l=0.13u ng=3   $ 90 fF in about 15 ps
xi3ap out ha vdd vdd sg13_lv_pmos w=18u l=0.13u ng=6   $ twice the nmos
xi3bn outb hb vss vss sg13_lv_nmos w=9u l=0.13u ng=3   $ same as out, so both chains load alike
xi3bp outb hb vdd vdd sg13_lv_pmos w=18u l=0.13u ng=6   $ twice the nmos

.ends cml_to_cmos
