.subckt driver mainp mainn prep pren postp postn pre0 pre1 pre2 pre3 post0 post1 post2 post3 post4 post5 padp padn vbn vcc vdd vss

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
* 50 units that no code takes away, behind a switch that is always on so that their drains sit
* where the steered units sit
XMmainfixed fixed vbn vss vss sg13_lv_nmos w=255u l=0.5u ng=50   $ 50 units of 0.125 mA
XMmainfixedswitch tailmain vdd fixed vss sg13_lv_nmos w=200u l=0.13u ng=50   $ 4 um a unit, as the steering switches

* KEEP-ALIVE SINKS
* 10 uA holds an idle tap pair's emitters down, so its Vce stays above 0.4 V at slow when its code is 0.
XMkeeppost tailpost vbn vss vss sg13_lv_nmos w=0.4u l=0.5u
XMkeeppre tailpre vbn vss vss sg13_lv_nmos w=0.4u l=0.5u

* STEERED UNITS
* Each group's sink sits on vbn and a switch pair sends its current to the tap or to main. The
* switches hold the sink drains near 0.5 V at typ, where a 5.1 um finger gives 0.125 mA.

* POST0 GROUP
XMunitpost0 unitpost0 vbn vss vss sg13_lv_nmos w=5.1u l=0.5u ng=1   $ 1 unit
XMtappost0 tailpost post0 unitpost0 vss sg13_lv_nmos w=4u l=0.13u ng=1   $ to the post tail while the bit is set
XMmainpost0 tailmain post0b unitpost0 vss sg13_lv_nmos w=4u l=0.13u ng=1   $ to main otherwise
XMinvppost0 post0b post0 vdd vdd sg13_lv_pmos w=1u l=0.13u   $ code inverter
XMinvnpost0 post0b post0 vss vss sg13_lv_nmos w=0.5u l=0.13u

* POST1 GROUP
XMunitpost1 unitpost1 vbn vss vss sg13_lv_nmos w=10.2u l=0.5u ng=2   $ 2 units
XMtappost1 tailpost post1 unitpost1 vss sg13_lv_nmos w=8u l=0.13u ng=2   $ to the post tail while the bit is set
XMmainpost1 tailmain post1b unitpost1 vss sg13_lv_nmos w=8u l=0.13u ng=2   $ to main otherwise
XMinvppost1 post1b post1 vdd vdd sg13_lv_pmos w=1u l=0.13u   $ code inverter
XMinvnpost1 post1b post1 vss vss sg13_lv_nmos w=0.5u l=0.13u

* POST2 GROUP
XMunitpost2 unitpost2 vbn vss vss sg13_lv_nmos w=20.4u l=0.5u ng=4   $ 4 units
XMtappost2 tailpost post2 unitpost2 vss sg13_lv_nmos w=16u l=0.13u ng=4   $ to the post tail while the bit is set
XMmainpost2 tailmain post2b unitpost2 vss sg13_lv_nmos w=16u l=0.13u ng=4   $ to main otherwise
XMinvppost2 post2b post2 vdd vdd sg13_lv_pmos w=1u l=0.13u   $ code inverter
XMinvnpost2 post2b post2 vss vss sg13_lv_nmos w=0.5u l=0.13u

* POST3 GROUP
XMunitpost3 unitpost3 vbn vss vss sg13_lv_nmos w=40.8u l=0.5u ng=8   $ 8 units
XMtappost3 tailpost post3 unitpost3 vss sg13_lv_nmos w=32u l=0.13u ng=8   $ to the post tail while the bit is set
XMmainpost3 tailmain post3b unitpost3 vss sg13_lv_nmos w=32u l=0.13u ng=8   $ to main otherwise
XMinvppost3 post3b post3 vdd vdd sg13_lv_pmos w=2u l=0.13u   $ code inverter
XMinvnpost3 post3b post3 vss vss sg13_lv_nmos w=1u l=0.13u

* POST4 GROUP
XMunitpost4 unitpost4 vbn vss vss sg13_lv_nmos w=81.6u l=0.5u ng=16   $ 16 units
XMtappost4 tailpost post4 unitpost4 vss sg13_lv_nmos w=64u l=0.13u ng=16   $ to the post tail while the bit is set
XMmainpost4 tailmain post4b unitpost4 vss sg13_lv_nmos w=64u l=0.13u ng=16   $ to main otherwise
XMinvppost4 post4b post4 vdd vdd sg13_lv_pmos w=4u l=0.13u   $ code inverter
XMinvnpost4 post4b post4 vss vss sg13_lv_nmos w=2u l=0.13u

* POST5 GROUP
XMunitpost5 unitpost5 vbn vss vss sg13_lv_nmos w=163.2u l=0.5u ng=32   $ 32 units
XMtappost5 tailpost post5 unitpost5 vss sg13_lv_nmos w=128u l=0.13u ng=32   $ to the post tail while the bit is set
XMmainpost5 tailmain post5b unitpost5 vss sg13_lv_nmos w=128u l=0.13u ng=32   $ to main otherwise
XMinvppost5 post5b post5 vdd vdd sg13_lv_pmos w=8u l=0.13u   $ code inverter
XMinvnpost5 post5b post5 vss vss sg13_lv_nmos w=4u l=0.13u

* PRE0 GROUP
XMunitpre0 unitpre0 vbn vss vss sg13_lv_nmos w=5.1u l=0.5u ng=1   $ 1 unit
XMtappre0 tailpre pre0 unitpre0 vss sg13_lv_nmos w=4u l=0.13u ng=1   $ to the pre tail while the bit is set
XMmainpre0 tailmain pre0b unitpre0 vss sg13_lv_nmos w=4u l=0.13u ng=1   $ to main otherwise
XMinvppre0 pre0b pre0 vdd vdd sg13_lv_pmos w=1u l=0.13u   $ code inverter
XMinvnpre0 pre0b pre0 vss vss sg13_lv_nmos w=0.5u l=0.13u

* PRE1 GROUP
XMunitpre1 unitpre1 vbn vss vss sg13_lv_nmos w=10.2u l=0.5u ng=2   $ 2 units
XMtappre1 tailpre pre1 unitpre1 vss sg13_lv_nmos w=8u l=0.13u ng=2   $ to the pre tail while the bit is set
XMmainpre1 tailmain pre1b unitpre1 vss sg13_lv_nmos w=8u l=0.13u ng=2   $ to main otherwise
XMinvppre1 pre1b pre1 vdd vdd sg13_lv_pmos w=1u l=0.13u   $ code inverter
XMinvnpre1 pre1b pre1 vss vss sg13_lv_nmos w=0.5u l=0.13u

* PRE2 GROUP
XMunitpre2 unitpre2 vbn vss vss sg13_lv_nmos w=20.4u l=0.5u ng=4   $ 4 units
XMtappre2 tailpre pre2 unitpre2 vss sg13_lv_nmos w=16u l=0.13u ng=4   $ to the pre tail while the bit is set
XMmainpre2 tailmain pre2b unitpre2 vss sg13_lv_nmos w=16u l=0.13u ng=4   $ to main otherwise
XMinvppre2 pre2b pre2 vdd vdd sg13_lv_pmos w=1u l=0.13u   $ code inverter
XMinvnpre2 pre2b pre2 vss vss sg13_lv_nmos w=0.5u l=0.13u

* PRE3 GROUP
XMunitpre3 unitpre3 vbn vss vss sg13_lv_nmos w=40.8u l=0.5u ng=8   $ 8 units
XMtappre3 tailpre pre3 unitpre3 vss sg13_lv_nmos w=32u l=0.13u ng=8   $ to the pre tail while the bit is set
XMmainpre3 tailmain pre3b unitpre3 vss sg13_lv_nmos w=32u l=0.13u ng=8   $ to main otherwise
XMinvppre3 pre3b pre3 vdd vdd sg13_lv_pmos w=2u l=0.13u   $ code inverter
XMinvnpre3 pre3b pre3 vss vss sg13_lv_nmos w=1u l=0.13u

* WIRE
Cwirepadp padp vss 20f   $ wire estimate
Cwirepadn padn vss 20f   $ wire estimate
Cwiretailmain tailmain vss 10f   $ wire estimate
Cwiretailpost tailpost vss 10f   $ wire estimate
Cwiretailpre tailpre vss 10f   $ wire estimate
Cwirevbn vbn vss 20f   $ wire estimate

.ends driver
