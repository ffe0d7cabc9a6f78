.subckt clock_input inp inn outp outn vbn vcc vss

* TERMINATION
xrtp inp cm vss rppd w=6u l=0.9u   $ 50 ohm, half of the 100 ohm differential termination
xrtn inn cm vss rppd w=6u l=0.9u   $ 50 ohm
xrcmt vcc cm vss rppd w=1u l=3.62u   $ 1 kohm over 9 kohm puts the input common mode near vcc - 0.25 V
xrcmb cm vss vss rppd w=1u l=34.8u   $ 9 kohm, 0.25 mA through the divider
xccm cm vss cap_cmim w=10u l=10u   $ 150 fF holds the common mode against the input edges

* INPUT BUFFER
xrlp vcc outp vss rppd w=2u l=1.674u   $ 250 ohm, 300 mV at 1.2 mA
xrln vcc outn vss rppd w=2u l=1.674u   $ 250 ohm
xq1 outn inp tail vss npn13G2 Nx=2   $ 1.2 mA, two emitters near peak speed
xq2 outp inn tail vss npn13G2 Nx=2   $ 1.2 mA
xre tail sink vss rppd w=2u l=4.92u   $ 670 ohm drops 0.8 V so the tail sees less than 1.2 V at fast
xmt sink vbn vss vss sg13_lv_nmos w=48u l=0.5u ng=12   $ 1.2 mA tail, twelve 4 um fingers

.ends clock_input
