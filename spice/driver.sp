.subckt driver mainp mainn prep pren postp postn pre0 pre1 pre2 pre3 post0 post1 post2 post3 post4 post5 tx_en padp padn vbn vcc vdd vss

* ENABLE
* tx_en reaches every steering switch's gate, so with tx_en low both switches of each unit are
* open, no tail current flows and both pads rest at vcc. The sinks' gates stay on vbn, so the
* enable adds nothing to the bias line's start-up.
XMeninvn tx_enb tx_en vss vss sg13_lv_nmos w=4u l=0.13u   $ drives 110 um of gate in the twenty code gates
XMeninvp tx_enb tx_en vdd vdd sg13_lv_pmos w=8u l=0.13u   $ twice the nmos
XMenbufn en tx_enb vss vss sg13_lv_nmos w=4u l=0.13u   $ drives the fixed switch, 0.3 pF
XMenbufp en tx_enb vdd vdd sg13_lv_pmos w=8u l=0.13u   $ twice the nmos

* BACK-TERMINATION
* 55 ohm at typ, 40.7 at fast and 75 at slow 85 C, 16 mA into 55 ohm and the line gives 838 mVppd
XRloadp vcc padp vss rsil w=8u l=62.1u
XRloadn vcc padn vss rsil w=8u l=62.1u

* MAIN TAP
* 16 mA at most, 1.6 mA per emitter
XQmainp padn mainp tailmain vss npn13G2 Nx=10
XQmainn padp mainn tailmain vss npn13G2 Nx=10

* POST TAP
* cross-wired to subtract, 7.9 mA at code 63
XQpostp padp postp tailpost vss npn13G2 Nx=4
XQpostn padn postn tailpost vss npn13G2 Nx=4

* PRE TAP
* cross-wired to subtract, 1.9 mA at code 15
XQprep padp prep tailpre vss npn13G2 Nx=2
XQpren padn pren tailpre vss npn13G2 Nx=2

* FIXED MAIN SINK
* 50 units that no code takes away, behind a switch that is on while tx_en is high, so that their
* drains sit where the steered units sit
XMmainfixed fixed vbn vss vss sg13_lv_nmos w=255u l=0.5u ng=50   $ 50 units of 0.125 mA
XMmainfixedswitch tailmain en fixed vss sg13_lv_nmos w=200u l=0.13u ng=50   $ 4 um a unit, as the steering switches

* KEEP-ALIVE SINKS
* 10 uA holds an idle tap pair's emitters down, so its Vce stays above 0.4 V at slow when its code is 0.
XMkeeppost tailpost vbn vss vss sg13_lv_nmos w=0.4u l=0.5u
XMkeeppre tailpre vbn vss vss sg13_lv_nmos w=0.4u l=0.5u

* STEERED UNITS
* Each group's sink sits on vbn and a switch pair sends its current to the tap or to main. The
* switches hold the sink drains near 0.5 V at typ, where a 5.1 um finger gives 0.125 mA.

* POST0 GROUP
XMunitpost0 unitpost0 vbn vss vss sg13_lv_nmos w=5.1u l=0.5u ng=1   $ 1 unit
XMtappost0 tailpost post0on unitpost0 vss sg13_lv_nmos w=4u l=0.13u ng=1   $ to the post tail while the bit is set
XMmainpost0 tailmain post0off unitpost0 vss sg13_lv_nmos w=4u l=0.13u ng=1   $ to main otherwise
XMinvppost0 post0b post0 vdd vdd sg13_lv_pmos w=1u l=0.13u   $ code inverter
XMinvnpost0 post0b post0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMonpapost0 post0onm post0b vdd vdd sg13_lv_pmos w=2u l=0.13u   $ bit and tx_en, series pmos twice the width
XMonpbpost0 post0on tx_enb post0onm vdd sg13_lv_pmos w=2u l=0.13u
XMonnapost0 post0on post0b vss vss sg13_lv_nmos w=0.5u l=0.13u
XMonnbpost0 post0on tx_enb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMoffpapost0 post0offm post0 vdd vdd sg13_lv_pmos w=2u l=0.13u   $ inverted bit and tx_en
XMoffpbpost0 post0off tx_enb post0offm vdd sg13_lv_pmos w=2u l=0.13u
XMoffnapost0 post0off post0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMoffnbpost0 post0off tx_enb vss vss sg13_lv_nmos w=0.5u l=0.13u

* POST1 GROUP
XMunitpost1 unitpost1 vbn vss vss sg13_lv_nmos w=10.2u l=0.5u ng=2   $ 2 units
XMtappost1 tailpost post1on unitpost1 vss sg13_lv_nmos w=8u l=0.13u ng=2   $ to the post tail while the bit is set
XMmainpost1 tailmain post1off unitpost1 vss sg13_lv_nmos w=8u l=0.13u ng=2   $ to main otherwise
XMinvppost1 post1b post1 vdd vdd sg13_lv_pmos w=1u l=0.13u   $ code inverter
XMinvnpost1 post1b post1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMonpapost1 post1onm post1b vdd vdd sg13_lv_pmos w=2u l=0.13u   $ bit and tx_en, series pmos twice the width
XMonpbpost1 post1on tx_enb post1onm vdd sg13_lv_pmos w=2u l=0.13u
XMonnapost1 post1on post1b vss vss sg13_lv_nmos w=0.5u l=0.13u
XMonnbpost1 post1on tx_enb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMoffpapost1 post1offm post1 vdd vdd sg13_lv_pmos w=2u l=0.13u   $ inverted bit and tx_en
XMoffpbpost1 post1off tx_enb post1offm vdd sg13_lv_pmos w=2u l=0.13u
XMoffnapost1 post1off post1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMoffnbpost1 post1off tx_enb vss vss sg13_lv_nmos w=0.5u l=0.13u

* POST2 GROUP
XMunitpost2 unitpost2 vbn vss vss sg13_lv_nmos w=20.4u l=0.5u ng=4   $ 4 units
XMtappost2 tailpost post2on unitpost2 vss sg13_lv_nmos w=16u l=0.13u ng=4   $ to the post tail while the bit is set
XMmainpost2 tailmain post2off unitpost2 vss sg13_lv_nmos w=16u l=0.13u ng=4   $ to main otherwise
XMinvppost2 post2b post2 vdd vdd sg13_lv_pmos w=1u l=0.13u   $ code inverter
XMinvnpost2 post2b post2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMonpapost2 post2onm post2b vdd vdd sg13_lv_pmos w=2u l=0.13u   $ bit and tx_en, series pmos twice the width
XMonpbpost2 post2on tx_enb post2onm vdd sg13_lv_pmos w=2u l=0.13u
XMonnapost2 post2on post2b vss vss sg13_lv_nmos w=0.5u l=0.13u
XMonnbpost2 post2on tx_enb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMoffpapost2 post2offm post2 vdd vdd sg13_lv_pmos w=2u l=0.13u   $ inverted bit and tx_en
XMoffpbpost2 post2off tx_enb post2offm vdd sg13_lv_pmos w=2u l=0.13u
XMoffnapost2 post2off post2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMoffnbpost2 post2off tx_enb vss vss sg13_lv_nmos w=0.5u l=0.13u

* POST3 GROUP
XMunitpost3 unitpost3 vbn vss vss sg13_lv_nmos w=40.8u l=0.5u ng=8   $ 8 units
XMtappost3 tailpost post3on unitpost3 vss sg13_lv_nmos w=32u l=0.13u ng=8   $ to the post tail while the bit is set
XMmainpost3 tailmain post3off unitpost3 vss sg13_lv_nmos w=32u l=0.13u ng=8   $ to main otherwise
XMinvppost3 post3b post3 vdd vdd sg13_lv_pmos w=1u l=0.13u   $ code inverter
XMinvnpost3 post3b post3 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMonpapost3 post3onm post3b vdd vdd sg13_lv_pmos w=4u l=0.13u   $ bit and tx_en, series pmos twice the width
XMonpbpost3 post3on tx_enb post3onm vdd sg13_lv_pmos w=4u l=0.13u
XMonnapost3 post3on post3b vss vss sg13_lv_nmos w=1u l=0.13u
XMonnbpost3 post3on tx_enb vss vss sg13_lv_nmos w=1u l=0.13u
XMoffpapost3 post3offm post3 vdd vdd sg13_lv_pmos w=4u l=0.13u   $ inverted bit and tx_en
XMoffpbpost3 post3off tx_enb post3offm vdd sg13_lv_pmos w=4u l=0.13u
XMoffnapost3 post3off post3 vss vss sg13_lv_nmos w=1u l=0.13u
XMoffnbpost3 post3off tx_enb vss vss sg13_lv_nmos w=1u l=0.13u

* POST4 GROUP
XMunitpost4 unitpost4 vbn vss vss sg13_lv_nmos w=81.6u l=0.5u ng=16   $ 16 units
XMtappost4 tailpost post4on unitpost4 vss sg13_lv_nmos w=64u l=0.13u ng=16   $ to the post tail while the bit is set
XMmainpost4 tailmain post4off unitpost4 vss sg13_lv_nmos w=64u l=0.13u ng=16   $ to main otherwise
XMinvppost4 post4b post4 vdd vdd sg13_lv_pmos w=1u l=0.13u   $ code inverter
XMinvnpost4 post4b post4 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMonpapost4 post4onm post4b vdd vdd sg13_lv_pmos w=8u l=0.13u   $ bit and tx_en, series pmos twice the width
XMonpbpost4 post4on tx_enb post4onm vdd sg13_lv_pmos w=8u l=0.13u
XMonnapost4 post4on post4b vss vss sg13_lv_nmos w=2u l=0.13u
XMonnbpost4 post4on tx_enb vss vss sg13_lv_nmos w=2u l=0.13u
XMoffpapost4 post4offm post4 vdd vdd sg13_lv_pmos w=8u l=0.13u   $ inverted bit and tx_en
XMoffpbpost4 post4off tx_enb post4offm vdd sg13_lv_pmos w=8u l=0.13u
XMoffnapost4 post4off post4 vss vss sg13_lv_nmos w=2u l=0.13u
XMoffnbpost4 post4off tx_enb vss vss sg13_lv_nmos w=2u l=0.13u

* POST5 GROUP
XMunitpost5 unitpost5 vbn vss vss sg13_lv_nmos w=163.2u l=0.5u ng=32   $ 32 units
XMtappost5 tailpost post5on unitpost5 vss sg13_lv_nmos w=128u l=0.13u ng=32   $ to the post tail while the bit is set
XMmainpost5 tailmain post5off unitpost5 vss sg13_lv_nmos w=128u l=0.13u ng=32   $ to main otherwise
XMinvppost5 post5b post5 vdd vdd sg13_lv_pmos w=1u l=0.13u   $ code inverter
XMinvnpost5 post5b post5 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMonpapost5 post5onm post5b vdd vdd sg13_lv_pmos w=16u l=0.13u   $ bit and tx_en, series pmos twice the width
XMonpbpost5 post5on tx_enb post5onm vdd sg13_lv_pmos w=16u l=0.13u
XMonnapost5 post5on post5b vss vss sg13_lv_nmos w=4u l=0.13u
XMonnbpost5 post5on tx_enb vss vss sg13_lv_nmos w=4u l=0.13u
XMoffpapost5 post5offm post5 vdd vdd sg13_lv_pmos w=16u l=0.13u   $ inverted bit and tx_en
XMoffpbpost5 post5off tx_enb post5offm vdd sg13_lv_pmos w=16u l=0.13u
XMoffnapost5 post5off post5 vss vss sg13_lv_nmos w=4u l=0.13u
XMoffnbpost5 post5off tx_enb vss vss sg13_lv_nmos w=4u l=0.13u

* PRE0 GROUP
XMunitpre0 unitpre0 vbn vss vss sg13_lv_nmos w=5.1u l=0.5u ng=1   $ 1 unit
XMtappre0 tailpre pre0on unitpre0 vss sg13_lv_nmos w=4u l=0.13u ng=1   $ to the pre tail while the bit is set
XMmainpre0 tailmain pre0off unitpre0 vss sg13_lv_nmos w=4u l=0.13u ng=1   $ to main otherwise
XMinvppre0 pre0b pre0 vdd vdd sg13_lv_pmos w=1u l=0.13u   $ code inverter
XMinvnpre0 pre0b pre0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMonpapre0 pre0onm pre0b vdd vdd sg13_lv_pmos w=2u l=0.13u   $ bit and tx_en, series pmos twice the width
XMonpbpre0 pre0on tx_enb pre0onm vdd sg13_lv_pmos w=2u l=0.13u
XMonnapre0 pre0on pre0b vss vss sg13_lv_nmos w=0.5u l=0.13u
XMonnbpre0 pre0on tx_enb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMoffpapre0 pre0offm pre0 vdd vdd sg13_lv_pmos w=2u l=0.13u   $ inverted bit and tx_en
XMoffpbpre0 pre0off tx_enb pre0offm vdd sg13_lv_pmos w=2u l=0.13u
XMoffnapre0 pre0off pre0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMoffnbpre0 pre0off tx_enb vss vss sg13_lv_nmos w=0.5u l=0.13u

* PRE1 GROUP
XMunitpre1 unitpre1 vbn vss vss sg13_lv_nmos w=10.2u l=0.5u ng=2   $ 2 units
XMtappre1 tailpre pre1on unitpre1 vss sg13_lv_nmos w=8u l=0.13u ng=2   $ to the pre tail while the bit is set
XMmainpre1 tailmain pre1off unitpre1 vss sg13_lv_nmos w=8u l=0.13u ng=2   $ to main otherwise
XMinvppre1 pre1b pre1 vdd vdd sg13_lv_pmos w=1u l=0.13u   $ code inverter
XMinvnpre1 pre1b pre1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMonpapre1 pre1onm pre1b vdd vdd sg13_lv_pmos w=2u l=0.13u   $ bit and tx_en, series pmos twice the width
XMonpbpre1 pre1on tx_enb pre1onm vdd sg13_lv_pmos w=2u l=0.13u
XMonnapre1 pre1on pre1b vss vss sg13_lv_nmos w=0.5u l=0.13u
XMonnbpre1 pre1on tx_enb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMoffpapre1 pre1offm pre1 vdd vdd sg13_lv_pmos w=2u l=0.13u   $ inverted bit and tx_en
XMoffpbpre1 pre1off tx_enb pre1offm vdd sg13_lv_pmos w=2u l=0.13u
XMoffnapre1 pre1off pre1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMoffnbpre1 pre1off tx_enb vss vss sg13_lv_nmos w=0.5u l=0.13u

* PRE2 GROUP
XMunitpre2 unitpre2 vbn vss vss sg13_lv_nmos w=20.4u l=0.5u ng=4   $ 4 units
XMtappre2 tailpre pre2on unitpre2 vss sg13_lv_nmos w=16u l=0.13u ng=4   $ to the pre tail while the bit is set
XMmainpre2 tailmain pre2off unitpre2 vss sg13_lv_nmos w=16u l=0.13u ng=4   $ to main otherwise
XMinvppre2 pre2b pre2 vdd vdd sg13_lv_pmos w=1u l=0.13u   $ code inverter
XMinvnpre2 pre2b pre2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMonpapre2 pre2onm pre2b vdd vdd sg13_lv_pmos w=2u l=0.13u   $ bit and tx_en, series pmos twice the width
XMonpbpre2 pre2on tx_enb pre2onm vdd sg13_lv_pmos w=2u l=0.13u
XMonnapre2 pre2on pre2b vss vss sg13_lv_nmos w=0.5u l=0.13u
XMonnbpre2 pre2on tx_enb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMoffpapre2 pre2offm pre2 vdd vdd sg13_lv_pmos w=2u l=0.13u   $ inverted bit and tx_en
XMoffpbpre2 pre2off tx_enb pre2offm vdd sg13_lv_pmos w=2u l=0.13u
XMoffnapre2 pre2off pre2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMoffnbpre2 pre2off tx_enb vss vss sg13_lv_nmos w=0.5u l=0.13u

* PRE3 GROUP
XMunitpre3 unitpre3 vbn vss vss sg13_lv_nmos w=40.8u l=0.5u ng=8   $ 8 units
XMtappre3 tailpre pre3on unitpre3 vss sg13_lv_nmos w=32u l=0.13u ng=8   $ to the pre tail while the bit is set
XMmainpre3 tailmain pre3off unitpre3 vss sg13_lv_nmos w=32u l=0.13u ng=8   $ to main otherwise
XMinvppre3 pre3b pre3 vdd vdd sg13_lv_pmos w=1u l=0.13u   $ code inverter
XMinvnpre3 pre3b pre3 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMonpapre3 pre3onm pre3b vdd vdd sg13_lv_pmos w=4u l=0.13u   $ bit and tx_en, series pmos twice the width
XMonpbpre3 pre3on tx_enb pre3onm vdd sg13_lv_pmos w=4u l=0.13u
XMonnapre3 pre3on pre3b vss vss sg13_lv_nmos w=1u l=0.13u
XMonnbpre3 pre3on tx_enb vss vss sg13_lv_nmos w=1u l=0.13u
XMoffpapre3 pre3offm pre3 vdd vdd sg13_lv_pmos w=4u l=0.13u   $ inverted bit and tx_en
XMoffpbpre3 pre3off tx_enb pre3offm vdd sg13_lv_pmos w=4u l=0.13u
XMoffnapre3 pre3off pre3 vss vss sg13_lv_nmos w=1u l=0.13u
XMoffnbpre3 pre3off tx_enb vss vss sg13_lv_nmos w=1u l=0.13u

* WIRE
Cwirepadp padp vss 20f   $ wire estimate
Cwirepadn padn vss 20f   $ wire estimate
Cwiretailmain tailmain vss 10f   $ wire estimate
Cwiretailpost tailpost vss 10f   $ wire estimate
Cwiretailpre tailpre vss 10f   $ wire estimate
Cwirevbn vbn vss 20f   $ wire estimate

.ends driver
