* CASEL driver bench
.option warn=1

* SUPPLIES AND REFERENCE
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Iref vcc iref 100u
Xbias iref vbn vcc 0 bias

* TAP DATA
* Eight ones then eight zeros at 16 Gb/s, C level, 17 ps edges. Pre leads main by one UI and post lags it by one.
Vmainp sourcemainp 0 PULSE({vcc-0.3} {vcc} 100p 17p 17p 483p 1n)
Vmainn sourcemainn 0 PULSE({vcc} {vcc-0.3} 100p 17p 17p 483p 1n)
Vprep sourceprep 0 PULSE({vcc-0.3} {vcc} 37.5p 17p 17p 483p 1n)
Vpren sourcepren 0 PULSE({vcc} {vcc-0.3} 37.5p 17p 17p 483p 1n)
Vpostp sourcepostp 0 PULSE({vcc-0.3} {vcc} 162.5p 17p 17p 483p 1n)
Vpostn sourcepostn 0 PULSE({vcc} {vcc-0.3} 162.5p 17p 17p 483p 1n)
Rmainp sourcemainp inmainp 50
Rmainn sourcemainn inmainn 50
Rprep sourceprep inprep 50
Rpren sourcepren inpren 50
Rpostp sourcepostp inpostp 50
Rpostn sourcepostn inpostn 50

* PREDRIVERS
Xpredrivermain inmainp inmainn mainp mainn vbn vcc 0 predriver
Xpredriverpre inprep inpren prep pren vbn vcc 0 predriver
Xpredriverpost inpostp inpostn postp postn vbn vcc 0 predriver
* wire estimate, predriver to driver
Cwiremainp mainp 0 10f
Cwiremainn mainn 0 10f
Cwireprep prep 0 10f
Cwirepren pren 0 10f
Cwirepostp postp 0 10f
Cwirepostn postn 0 10f

* CODE BITS
* The post code is set in volts on vcode. Between two codes each bit moves linearly from its
* value at the lower code to its value at the upper one, so a ramp of vcode moves only the bits
* that differ.
Vpre0 pre0 0 0
Vpre1 pre1 0 0
Vpre2 pre2 0 0
Vpre3 pre3 0 0
Vcode code 0 pwl(0 0)
Bpost0 post0 0 v = {vdd}*((1 - v(code) + floor(v(code)))*(floor(floor(v(code))/1) - 2*floor(floor(v(code))/2)) + (v(code) - floor(v(code)))*(floor((floor(v(code)) + 1)/1) - 2*floor((floor(v(code)) + 1)/2)))
Bpost1 post1 0 v = {vdd}*((1 - v(code) + floor(v(code)))*(floor(floor(v(code))/2) - 2*floor(floor(v(code))/4)) + (v(code) - floor(v(code)))*(floor((floor(v(code)) + 1)/2) - 2*floor((floor(v(code)) + 1)/4)))
Bpost2 post2 0 v = {vdd}*((1 - v(code) + floor(v(code)))*(floor(floor(v(code))/4) - 2*floor(floor(v(code))/8)) + (v(code) - floor(v(code)))*(floor((floor(v(code)) + 1)/4) - 2*floor((floor(v(code)) + 1)/8)))
Bpost3 post3 0 v = {vdd}*((1 - v(code) + floor(v(code)))*(floor(floor(v(code))/8) - 2*floor(floor(v(code))/16)) + (v(code) - floor(v(code)))*(floor((floor(v(code)) + 1)/8) - 2*floor((floor(v(code)) + 1)/16)))
Bpost4 post4 0 v = {vdd}*((1 - v(code) + floor(v(code)))*(floor(floor(v(code))/16) - 2*floor(floor(v(code))/32)) + (v(code) - floor(v(code)))*(floor((floor(v(code)) + 1)/16) - 2*floor((floor(v(code)) + 1)/32)))
Bpost5 post5 0 v = {vdd}*((1 - v(code) + floor(v(code)))*(floor(floor(v(code))/32) - 2*floor(floor(v(code))/64)) + (v(code) - floor(v(code)))*(floor((floor(v(code)) + 1)/32) - 2*floor((floor(v(code)) + 1)/64)))

* ENABLE
* high from 1 kohm, as the logic holds tx_en at ready
Vtxen tx_ens 0 {vdd}
Rtxen tx_ens tx_en 1k

* DRIVER
Xdriver mainp mainn prep pren postp postn pre0 pre1 pre2 pre3 post0 post1 post2 post3 post4 post5 tx_en padp padn vbn vcc vdd 0 driver

* PADS AND PACKAGE
Xpadp padp vcc 0 pad
Xpadn padn vcc 0 pad
Lbondp padp farp 1n
Lbondn padn farn 1n

* LOAD
* 100 ohm differential receiver with 200 fF on each pin
Rreceiver farp farn 100
Creceiverp farp 0 200f
Creceivern farn 0 200f

.control
set wr_singlescale
set wr_vecnames

* FIRST BIT AFTER AN EDGE
* Post lags main by one UI, as in traffic, at code 0 and at code 44, the largest. Each run starts
* from its own operating point. Code 0 gives the swing with FFE off from the last three bits of
* each run, clear of the next edge.
tran 1p 1.25n 0 2p
let differential = v(padp) - v(padn)
wrdata deemph_0.txt differential
meas tran settledhigh avg differential from=0.40n to=0.59n
meas tran settledlow avg differential from=0.90n to=1.09n
let swing = (settledhigh - settledlow) * 1000
echo swing_mvppd = $&swing
destroy all
alter @vcode[pwl] = [ 0 44 ]
tran 1p 1.25n 0 2p
let differential = v(padp) - v(padn)
wrdata deemph_44.txt differential
destroy all

* DRIVER DISABLED
* With tx_en low the pads rest at vcc, with only the keep-alive sinks' few microamps in the loads.
alter @vcode[pwl] = [ 0 0 ]
alter @vtxen[dc] = 0
tran 1p 1.25n 0 2p
let differential = v(padp) - v(padn)
let drop = @vcc[dc] - (v(padp) + v(padn)) / 2
meas tran disabledhigh avg differential from=0.40n to=0.59n
meas tran disabledlow avg differential from=0.90n to=1.09n
meas tran disableddrop avg drop from=0.40n to=1.09n
let disabled_swing = (disabledhigh - disabledlow) * 1000
let disabled_drop = disableddrop * 1000
echo disabled_swing_mvppd = $&disabled_swing
echo disabled_pad_drop_mv = $&disabled_drop
destroy all
let one = @vdd[dc]
alter @vtxen[dc] = one

* SETTLED LEVELS OF EVERY CODE
* The data are held with main and pre high, and post low for the transition level or high for the
* settled one. vcode steps from 0 to 44 every 4 ns through 100 ps ramps, and each level is read at
* the end of its code's hold. Backward Euler with a truncation tolerance of 100 lets the steps
* grow to a nanosecond or more once the tails have settled, so the run reaches each code's
* operating point without following every ring on the way. Trapezoidal steps that long ring on,
* and with no truncation limit at all Newton failed after the 31 to 32 step at slow_cold. The
* circuit is symmetric, so the low data levels are the negatives of these.
let hold = 4e-9
let ramp = 100e-12
let schedule = vector(178) * 0
let code = 1
while code lt 45
  let slot = 4 * code - 2
  let schedule[slot] = code * hold
  let schedule[slot + 1] = code - 1
  let schedule[slot + 2] = code * hold + ramp
  let schedule[slot + 3] = code
  let code = code + 1
end
alter @vcode[pwl] = schedule
let high = @vcc[dc]
let low = high - 0.3
alter @vmainp[pulse] = [ $&high $&low 1 17e-12 17e-12 1 2 ]
alter @vmainn[pulse] = [ $&low $&high 1 17e-12 17e-12 1 2 ]
alter @vprep[pulse] = [ $&high $&low 1 17e-12 17e-12 1 2 ]
alter @vpren[pulse] = [ $&low $&high 1 17e-12 17e-12 1 2 ]
option method=gear maxord=1 trtol=100
alter @vpostp[pulse] = [ $&low $&high 1 17e-12 17e-12 1 2 ]
alter @vpostn[pulse] = [ $&high $&low 1 17e-12 17e-12 1 2 ]
tran 4n 180n 0 4n
let differential = v(padp) - v(padn)
wrdata deemph_sweep_transition.txt differential
destroy all
alter @vpostp[pulse] = [ $&high $&low 1 17e-12 17e-12 1 2 ]
alter @vpostn[pulse] = [ $&low $&high 1 17e-12 17e-12 1 2 ]
tran 4n 180n 0 4n
let differential = v(padp) - v(padn)
wrdata deemph_sweep_settled.txt differential
destroy all

* CPU TIME
* ngspice reports elapsed time only, so its own /proc entry is copied for the post script.
shell python3 -c "import os;p=os.getppid();c=open('/proc/%d/comm'%p).read().strip();p=p if c.startswith('ngspice') else int(open('/proc/%d/stat'%p).read().split(')')[1].split()[1]);open('ngspice_stat.txt','w').write(open('/proc/%d/stat'%p).read())"
.endc

.end
