CASEL mux block bench, alternating and static data on a 50% clock
.option warn=1 maxwarns=100000

* TIMING
* bench/measure/ui_mismatch.py reads mux_main.txt from measure_start to static_zero, as the
* bench entry's post command says.
.param ramp=100p period=125p edge=15p data_edge=20p
.param measure_start=2n static_zero=3.5n static_one=4.75n stop=6n
.csparam ramp_end={ramp}
.csparam measure_start={measure_start}

* SUPPLIES AND REFERENCE
* Both supplies ramp from zero as in the lane, so the bias starts on its own path. The mux
* block has its own sense source, which gives its vcc current alone.
vvcc vcc 0 pwl(0 0 {ramp} {vcc})
vvdd vdd 0 pwl(0 0 {ramp} {vdd})
vmuxsupply vcc vccmux 0
iref vcc iref 100u
xbias iref vbn vcc 0 bias

* CLOCK
* The clock tree's mux branch: a 250 ohm collector stage swinging 300 mV below vcc with 15 ps
* edges into a copy of its 1.5 mA follower. The two sides are complementary pulses, so the
* clock crosses at exactly 50%.
vckstagep vcc ckstagep pulse(0.3 0 {1n - edge/2} {edge} {edge} {period/2 - edge} {period})
vckstagen vcc ckstagen pulse(0 0.3 {1n - edge/2} {edge} {edge} {period/2 - edge} {period})
rckstagep ckstagep ckbasep 250
rckstagen ckstagen ckbasen 250
cckbasep ckbasep 0 10f   $ wire estimate, as the tree's collector net
cckbasen ckbasen 0 10f   $ wire estimate, as the tree's collector net
xckfollowp vcc ckbasep ckp 0 npn13G2 Nx=2
xckfollown vcc ckbasen ckn 0 npn13G2 Nx=2
xckdropp ckp cksinkp 0 rppd w=2u l=3.49u
xckdropn ckn cksinkn 0 rppd w=2u l=3.49u
xcksinkp cksinkp vbn 0 0 sg13_lv_nmos w=60u l=0.5u ng=15
xcksinkn cksinkn vbn 0 0 sg13_lv_nmos w=60u l=0.5u ng=15
cckp ckp 0 15f   $ wire estimate, as in the lane
cckn ckn 0 15f   $ wire estimate, as in the lane

* DATA
* Each input comes from a copy of the shift register's output stage, a 1 mA pair with 250 ohm
* loads under a 25 ohm common drop, steered by a level 0 or 300 mV below vcc with 20 ps edges. E0 is one and O0 zero until
* static_zero, so main toggles every UI. E0 then falls and main holds zero. At static_one both go
* high and main holds one. En stays high, so pre and post toggle throughout.
.subckt data_source levelp leveln outp outn vbn vcc vss
xdrop vcc top vss rppd w=8u l=0.51u   $ 25 ohm, as the shift register's latches
xloadp top outp vss rppd w=2u l=1.66u   $ 250 ohm, as the shift register's latches
xloadn top outn vss rppd w=2u l=1.66u   $ 250 ohm, as the shift register's latches
xpairp outn levelp tail vss npn13G2 Nx=1
xpairn outp leveln tail vss npn13G2 Nx=1
xtail tail vbn vss vss sg13_lv_nmos w=32u l=0.5u ng=4
cwirep outp vss 15f   $ wire estimate, as in the lane
cwiren outn vss 15f   $ wire estimate, as in the lane
.ends data_source
ve0p vcc e0levelp pwl(0 0 {static_zero} 0 {static_zero + data_edge} 0.3 {static_one} 0.3 {static_one + data_edge} 0)
ve0n vcc e0leveln pwl(0 0.3 {static_zero} 0.3 {static_zero + data_edge} 0 {static_one} 0 {static_one + data_edge} 0.3)
vo0p vcc o0levelp pwl(0 0.3 {static_one} 0.3 {static_one + data_edge} 0)
vo0n vcc o0leveln pwl(0 0 {static_one} 0 {static_one + data_edge} 0.3)
venp vcc enlevelp 0
venn vcc enleveln 0.3
xe0 e0levelp e0leveln e0p e0n vbn vcc 0 data_source
xo0 o0levelp o0leveln o0p o0n vbn vcc 0 data_source
xen enlevelp enleveln enp enn vbn vcc 0 data_source

* MUX BLOCK
* The local clock tap stays open, as in the lane.
xmux e0p e0n o0p o0n enp enn ckp ckn mainp mainn prep pren postp postn lckp lckn vbn vccmux 0 mux_block

* PREDRIVERS
cmainp mainp 0 15f   $ wire estimate, as in the lane
cmainn mainn 0 15f   $ wire estimate, as in the lane
cprep prep 0 15f   $ wire estimate, as in the lane
cpren pren 0 15f   $ wire estimate, as in the lane
cpostp postp 0 15f   $ wire estimate, as in the lane
cpostn postn 0 15f   $ wire estimate, as in the lane
xpdmain mainp mainn dmainp dmainn vbn vcc 0 predriver
xpdpre prep pren dprep dpren vbn vcc 0 predriver
xpdpost postp postn dpostp dpostn vbn vcc 0 predriver
cdmainp dmainp 0 20f   $ wire estimate, as in the lane
cdmainn dmainn 0 20f   $ wire estimate, as in the lane
cdprep dprep 0 20f   $ wire estimate, as in the lane
cdpren dpren 0 20f   $ wire estimate, as in the lane
cdpostp dpostp 0 20f   $ wire estimate, as in the lane
cdpostn dpostn 0 20f   $ wire estimate, as in the lane

* DRIVER
* FFE off and the driver enabled, with the pads into the line's 100 ohm.
vcodes codesource 0 0
rcodes codesource codes 1k
vtxen txsource 0 pwl(0 0 {ramp} {vdd})
rtxen txsource tx_en 1k
xdriver dmainp dmainn dprep dpren dpostp dpostn codes codes codes codes
+ codes codes codes codes codes codes tx_en padp padn vbn vcc vdd 0 driver
xpadp padp vcc 0 pad
xpadn padn vcc 0 pad
rline padp padn 100

.tran 1p {stop} 0 2p uic

.control
set wr_singlescale
set wr_vecnames
save i(vmuxsupply) v(padp) v(padn) v(lckn) v(lckp) v(mainn) v(mainp) v(postn) v(postp) v(pren) v(prep)
save v(vccmux) v(xmux.bufn) v(xmux.bufp) v(xmux.buftail) v(xmux.e1n) v(xmux.e1p) v(xmux.ehn)
save v(xmux.ehp) v(xmux.epn) v(xmux.epp) v(xmux.inn) v(xmux.inp) v(xmux.o1n) v(xmux.o1p)
save v(xmux.o2n) v(xmux.o2p) v(xmux.xevenhold.hold) v(xmux.xevenhold.tail)
save v(xmux.xevenhold.track) v(xmux.xhalfcycle.hold) v(xmux.xhalfcycle.tail)
save v(xmux.xhalfcycle.track) v(xmux.xmain.aside) v(xmux.xmain.bside) v(xmux.xmain.degena)
save v(xmux.xmain.degenb) v(xmux.xpostcursor.aside) v(xmux.xpostcursor.bside)
save v(xmux.xpostcursor.degena) v(xmux.xpostcursor.degenb) v(xmux.xposteven.hold)
save v(xmux.xposteven.tail) v(xmux.xposteven.track) v(xmux.xpostodd.hold) v(xmux.xpostodd.tail)
save v(xmux.xpostodd.track) v(xmux.xpre.hold) v(xmux.xpre.tail) v(xmux.xpre.track)
save v(xmux.xprecursor.aside) v(xmux.xprecursor.bside) v(xmux.xprecursor.degena)
save v(xmux.xprecursor.degenb)
run

* MAIN OUTPUT
let main = v(mainp) - v(mainn)
wrdata mux_main.txt main

* SUPPLY
* Four clock periods of alternating data.
meas tran supply_a avg i(vmuxsupply) from=3n to=3.5n
let supply_ma = supply_a*1e3
echo supply_ma = $&supply_ma

* STATIC RIPPLE
* Peak to peak with main held at zero, then at one, after the latches have settled.
meas tran zero_high_v max main from=4n to=4.75n
meas tran zero_low_v min main from=4n to=4.75n
meas tran one_high_v max main from=5.25n to=6n
meas tran one_low_v min main from=5.25n to=6n
let zeroripple = (zero_high_v - zero_low_v)*1e3
let oneripple = (one_high_v - one_low_v)*1e3
let static_ripple = zeroripple + (oneripple - zeroripple)*(oneripple gt zeroripple)
echo static_ripple_mv = $&static_ripple

* PAD RIPPLE
* What the predriver and driver pass of it to the pads, over the same windows.
let pad = v(padp) - v(padn)
meas tran pad_zero_high_v max pad from=4n to=4.75n
meas tran pad_zero_low_v min pad from=4n to=4.75n
meas tran pad_one_high_v max pad from=5.25n to=6n
meas tran pad_one_low_v min pad from=5.25n to=6n
let padzero = (pad_zero_high_v - pad_zero_low_v)*1e3
let padone = (pad_one_high_v - pad_one_low_v)*1e3
let pad_ripple = padzero + (padone - padzero)*(padone gt padzero)
echo pad_static_ripple_mv = $&pad_ripple

* CLOCK SLOPE
* Differential slope of the local clock at its first eight crossings after measure_start, where
* it drives the main clock pair.
let clock = v(lckp) - v(lckn)
let clockslope = abs(deriv(clock))*1e-9
let slowest = 1e3
let crossing = 1
while crossing le 8
  let crossing_slope_mv_per_ps = -1
  meas tran crossing_slope_mv_per_ps find clockslope when clock=0 cross=$&crossing td=$&measure_start
  if crossing_slope_mv_per_ps lt 0
    echo clock crossing $&crossing not found
    quit 1
  end
  let slope = crossing_slope_mv_per_ps
  let slowest = slowest - (slowest - slope)*(slope lt slowest)
  let crossing = crossing + 1
end
echo clock_slope_mv_per_ps = $&slowest

* HEADROOM
* Vce of every npn in the block from the end of the supply ramp, one entry for each collector
* and emitter pair (the twenty emitters of a main clock side share theirs).
set npn = ( )
set npn = ( $npn xmux.xcascp xmux.bufn xmux.inp )
set npn = ( $npn xmux.xcascn xmux.bufp xmux.inn )
set npn = ( $npn xmux.xinp xmux.inp xmux.buftail )
set npn = ( $npn xmux.xinn xmux.inn xmux.buftail )
set npn = ( $npn xmux.xfollowp vccmux lckp )
set npn = ( $npn xmux.xfollown vccmux lckn )
set npn = ( $npn xmux.xhalfcycle.xdatap xmux.o1n xmux.xhalfcycle.track )
set npn = ( $npn xmux.xhalfcycle.xdatan xmux.o1p xmux.xhalfcycle.track )
set npn = ( $npn xmux.xhalfcycle.xholdp xmux.o1n xmux.xhalfcycle.hold )
set npn = ( $npn xmux.xhalfcycle.xholdn xmux.o1p xmux.xhalfcycle.hold )
set npn = ( $npn xmux.xhalfcycle.xtrack xmux.xhalfcycle.track xmux.xhalfcycle.tail )
set npn = ( $npn xmux.xhalfcycle.xhold xmux.xhalfcycle.hold xmux.xhalfcycle.tail )
set npn = ( $npn xmux.xevenhold.xdatap xmux.ehn xmux.xevenhold.track )
set npn = ( $npn xmux.xevenhold.xdatan xmux.ehp xmux.xevenhold.track )
set npn = ( $npn xmux.xevenhold.xholdp xmux.ehn xmux.xevenhold.hold )
set npn = ( $npn xmux.xevenhold.xholdn xmux.ehp xmux.xevenhold.hold )
set npn = ( $npn xmux.xevenhold.xtrack xmux.xevenhold.track xmux.xevenhold.tail )
set npn = ( $npn xmux.xevenhold.xhold xmux.xevenhold.hold xmux.xevenhold.tail )
set npn = ( $npn xmux.xpre.xdatap xmux.epn xmux.xpre.track )
set npn = ( $npn xmux.xpre.xdatan xmux.epp xmux.xpre.track )
set npn = ( $npn xmux.xpre.xholdp xmux.epn xmux.xpre.hold )
set npn = ( $npn xmux.xpre.xholdn xmux.epp xmux.xpre.hold )
set npn = ( $npn xmux.xpre.xtrack xmux.xpre.track xmux.xpre.tail )
set npn = ( $npn xmux.xpre.xhold xmux.xpre.hold xmux.xpre.tail )
set npn = ( $npn xmux.xpostodd.xdatap xmux.o2n xmux.xpostodd.track )
set npn = ( $npn xmux.xpostodd.xdatan xmux.o2p xmux.xpostodd.track )
set npn = ( $npn xmux.xpostodd.xholdp xmux.o2n xmux.xpostodd.hold )
set npn = ( $npn xmux.xpostodd.xholdn xmux.o2p xmux.xpostodd.hold )
set npn = ( $npn xmux.xpostodd.xtrack xmux.xpostodd.track xmux.xpostodd.tail )
set npn = ( $npn xmux.xpostodd.xhold xmux.xpostodd.hold xmux.xpostodd.tail )
set npn = ( $npn xmux.xposteven.xdatap xmux.e1n xmux.xposteven.track )
set npn = ( $npn xmux.xposteven.xdatan xmux.e1p xmux.xposteven.track )
set npn = ( $npn xmux.xposteven.xholdp xmux.e1n xmux.xposteven.hold )
set npn = ( $npn xmux.xposteven.xholdn xmux.e1p xmux.xposteven.hold )
set npn = ( $npn xmux.xposteven.xtrack xmux.xposteven.track xmux.xposteven.tail )
set npn = ( $npn xmux.xposteven.xhold xmux.xposteven.hold xmux.xposteven.tail )
set npn = ( $npn xmux.xmain.xap mainn xmux.xmain.aside )
set npn = ( $npn xmux.xmain.xan mainp xmux.xmain.aside )
set npn = ( $npn xmux.xmain.xbp mainn xmux.xmain.bside )
set npn = ( $npn xmux.xmain.xbn mainp xmux.xmain.bside )
set npn = ( $npn xmux.xmain.xselecta.xemitter1-20 xmux.xmain.aside xmux.xmain.degena )
set npn = ( $npn xmux.xmain.xselectb.xemitter1-20 xmux.xmain.bside xmux.xmain.degenb )
set npn = ( $npn xmux.xprecursor.xap pren xmux.xprecursor.aside )
set npn = ( $npn xmux.xprecursor.xan prep xmux.xprecursor.aside )
set npn = ( $npn xmux.xprecursor.xbp pren xmux.xprecursor.bside )
set npn = ( $npn xmux.xprecursor.xbn prep xmux.xprecursor.bside )
set npn = ( $npn xmux.xprecursor.xselecta xmux.xprecursor.aside xmux.xprecursor.degena )
set npn = ( $npn xmux.xprecursor.xselectb xmux.xprecursor.bside xmux.xprecursor.degenb )
set npn = ( $npn xmux.xpostcursor.xap postn xmux.xpostcursor.aside )
set npn = ( $npn xmux.xpostcursor.xan postp xmux.xpostcursor.aside )
set npn = ( $npn xmux.xpostcursor.xbp postn xmux.xpostcursor.bside )
set npn = ( $npn xmux.xpostcursor.xbn postp xmux.xpostcursor.bside )
set npn = ( $npn xmux.xpostcursor.xselecta xmux.xpostcursor.aside xmux.xpostcursor.degena )
set npn = ( $npn xmux.xpostcursor.xselectb xmux.xpostcursor.bside xmux.xpostcursor.degenb )
let after = time ge ramp_end
let lowest = 10
let highest = -10
set lowname = none
set highname = none
let index = 1
while index lt $#npn
  set name = $npn[$&index]
  let next = index + 1
  set collector = $npn[$&next]
  let next = index + 2
  set emitter = $npn[$&next]
  let vce = v($collector) - v($emitter)
  let low = vecmin(vce + 10*(1 - after))
  let high = vecmax(vce - 10*(1 - after))
  if low lt lowest
    let lowest = low
    set lowname = $name
  end
  if high gt highest
    let highest = high
    set highname = $name
  end
  let index = index + 3
end
echo vce_min_v = $&lowest
echo vce_max_v = $&highest
echo lowest Vce in $lowname, highest in $highname
rusage all
.endc

.end
