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
Vpre0 pre0 0 0
Vpre1 pre1 0 0
Vpre2 pre2 0 0
Vpre3 pre3 0 0
Vpost0 post0 0 0
Vpost1 post1 0 0
Vpost2 post2 0 0
Vpost3 post3 0 0
Vpost4 post4 0 0
Vpost5 post5 0 0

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

* HELD TAP LEVELS
* Post lags main by eight UI in runs of sixteen, so both levels of each code settle.
let high = @vcc[dc]
let low = high - 0.3
alter @vmainp[pulse] = [ $&low $&high 100e-12 17e-12 17e-12 983e-12 2e-9 ]
alter @vmainn[pulse] = [ $&high $&low 100e-12 17e-12 17e-12 983e-12 2e-9 ]
alter @vprep[pulse] = [ $&low $&high 37.5e-12 17e-12 17e-12 983e-12 2e-9 ]
alter @vpren[pulse] = [ $&high $&low 37.5e-12 17e-12 17e-12 983e-12 2e-9 ]
alter @vpostp[pulse] = [ $&low $&high 600e-12 17e-12 17e-12 983e-12 2e-9 ]
alter @vpostn[pulse] = [ $&high $&low 600e-12 17e-12 17e-12 983e-12 2e-9 ]
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44
  let one = @vdd[dc]
  alter @vpost0[dc] = one * (floor($code / 1) - 2 * floor($code / 2))
  alter @vpost1[dc] = one * (floor($code / 2) - 2 * floor($code / 4))
  alter @vpost2[dc] = one * (floor($code / 4) - 2 * floor($code / 8))
  alter @vpost3[dc] = one * (floor($code / 8) - 2 * floor($code / 16))
  alter @vpost4[dc] = one * (floor($code / 16) - 2 * floor($code / 32))
  alter @vpost5[dc] = one * (floor($code / 32) - 2 * floor($code / 64))
  tran 1p 2.2n 0 2p
  let differential = v(padp) - v(padn)
  set waveform = "deemph_held_{$code}.txt"
  wrdata $waveform differential
  destroy all
end

* FIRST BIT AFTER AN EDGE
* Post lags main by one UI, as in traffic. Each code is its own transient from a fresh operating
* point, so no code change is seen on the pads.
let high = @vcc[dc]
let low = high - 0.3
alter @vmainp[pulse] = [ $&low $&high 100e-12 17e-12 17e-12 483e-12 1e-9 ]
alter @vmainn[pulse] = [ $&high $&low 100e-12 17e-12 17e-12 483e-12 1e-9 ]
alter @vprep[pulse] = [ $&low $&high 37.5e-12 17e-12 17e-12 483e-12 1e-9 ]
alter @vpren[pulse] = [ $&high $&low 37.5e-12 17e-12 17e-12 483e-12 1e-9 ]
alter @vpostp[pulse] = [ $&low $&high 162.5e-12 17e-12 17e-12 483e-12 1e-9 ]
alter @vpostn[pulse] = [ $&high $&low 162.5e-12 17e-12 17e-12 483e-12 1e-9 ]
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44
  let one = @vdd[dc]
  alter @vpost0[dc] = one * (floor($code / 1) - 2 * floor($code / 2))
  alter @vpost1[dc] = one * (floor($code / 2) - 2 * floor($code / 4))
  alter @vpost2[dc] = one * (floor($code / 4) - 2 * floor($code / 8))
  alter @vpost3[dc] = one * (floor($code / 8) - 2 * floor($code / 16))
  alter @vpost4[dc] = one * (floor($code / 16) - 2 * floor($code / 32))
  alter @vpost5[dc] = one * (floor($code / 32) - 2 * floor($code / 64))
  tran 1p 1.25n 0 2p
  let differential = v(padp) - v(padn)
  set waveform = "deemph_{$code}.txt"
  wrdata $waveform differential
  destroy all
end

* SWING WITH FFE OFF
alter @vpost0[dc] = 0
alter @vpost1[dc] = 0
alter @vpost2[dc] = 0
alter @vpost3[dc] = 0
alter @vpost4[dc] = 0
alter @vpost5[dc] = 0
tran 1p 1.25n 0 2p
let differential = v(padp) - v(padn)
* last three bits of each run, clear of the next edge
meas tran settledhigh avg differential from=0.40n to=0.59n
meas tran settledlow avg differential from=0.90n to=1.09n
let swing = (settledhigh - settledlow) * 1000
echo swing_mvppd = $&swing

* DRIVER DISABLED
* With tx_en low the pads rest at vcc, with only the keep-alive sinks' few microamps in the loads.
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
.endc

.end
