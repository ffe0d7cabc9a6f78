CASEL duty-cycle detector bench, trip points with swap low and high, with and without a level offset at the tap
.option warn=1
.param mismatch=0 offset=0 step=0 swaplevel=0
.param period=125p edge=25p swing=0.3
.param ramp=100p strobe_at=4.5n settle_step_at=12n

* SUPPLIES AND REFERENCE
vvcc vcc 0 pwl(0 0 {ramp} {vcc})
vvdd vdd 0 pwl(0 0 {ramp} {vdd})
vdetector vcc vccdetector 0
iref vcc iref 100u
xbias iref vbn vcc 0 bias

* TAP CLOCK
* The mux block's followers, 8 GHz with 300 mV on each side and 25 ps 0-100% edges (15 ps
* 20-80), high minus low time set by mismatch, plus step from settle_step_at on. The common
* mode follows the tap of the mux block, vcc less 1.04 V at 25 C. offset lifts tapp and lowers
* tapn by half of it each, the level offset that the mux block's clock buffer leaves with
* mismatch. Each side leaves through 10 ohm of follower and 15 ohm of wire into the clock
* pairs' 200 fF and the line's 20 fF.
.func highfraction(t) {0.5 + (mismatch + step*(t > settle_step_at))/(2*period)}
.func phase(t) {t - period*floor(t/period)}
.func trapezoid(t) {min(1, max(0, min(phase(t)/edge, (edge + highfraction(t)*period - phase(t))/edge)))}
btapp sourcep 0 v = (time < ramp ? time/ramp : 1)*(vcc - 1.04 + 0.0005*(temper - 25) + offset/2 + swing*(trapezoid(time) - 0.5))
btapn sourcen 0 v = (time < ramp ? time/ramp : 1)*(vcc - 1.04 + 0.0005*(temper - 25) - offset/2 - swing*(trapezoid(time) - 0.5))
rtapp sourcep tapp 25
rtapn sourcen tapn 25
ctapp tapp 0 220f
ctapn tapn 0 220f

* LOGIC INPUTS
* From 1.2 V through 1 kohm with 50 ps edges. The swap follows the supply ramp.
vstrobe strobesource 0 pwl(0 0 {strobe_at} 0 {strobe_at + 50p} {vdd})
rstrobe strobesource strobe 1k
vswap swapsource 0 pwl(0 0 {ramp} {swaplevel*vdd})
rswap swapsource swap 1k
cdecision decision 0 5f   $ logic input
bstepmark stepmark 0 v = step*(time > settle_step_at)*1e12

* DETECTOR
xdetector tapp tapn strobe swap decision vbn vccdetector vdd 0 detector

.control
set wr_singlescale
set wr_vecnames
save v(decision) v(xdetector.averagea) v(xdetector.averageb) i(vdetector) v(stepmark) v(tapp) v(tapn)
let failures = 0
let railed = 0

* SEARCHES
* Every trial runs from the supply ramp, so the RC average settles from zero each time and a
* trial cannot inherit the previous one's state. The average starts from zero on both sides, so
* a strobe at 4.5 ns, before it has fully settled, scales the offset behind the swap in both
* searches alike and leaves their mean alone. The decision is read 1.9 ns after the strobe, where
* slow, the slowest corner, decides 0.1 ps in 1.24 ns. Straight, a one means the high half is
* the longer and the trip lies below the trial. Swapped, a one means the opposite. Level
* offsets of +20 mV and -20 mV follow with no duty error, each search centred on the trip of
* its own side without offset and spanning 12 ps either way.
let levels = vector(3)
let levels[1] = 0.02
let levels[2] = -0.02
let trips = vector(6)
let level = 0
while level lt 3
  let lift = levels[level]
  alterparam offset = $&lift
  let side = 0
  while side lt 2
    alterparam swaplevel = $&side
    if level eq 0
      let centre = 0
      let span = 16
      let steps = 10
    else
      let centre = trips[side]
      let span = 12
      let steps = 7
    end
    let low = -span
    let high = span
    let index = 0
    while index lt steps
      let trial = centre + (low + high)/2
      let seconds = trial*1e-12
      alterparam mismatch = $&seconds
      reset
      tran 2p 6.5n
      let reading = -1
      meas tran reading find v(decision) at=6.4n
      if reading lt -0.5
        let failures = failures + 1
      end
      let one = reading gt 0.6
      if side eq 0
        if one
          let high = (low + high)/2
        else
          let low = (low + high)/2
        end
      else
        if one
          let low = (low + high)/2
        else
          let high = (low + high)/2
        end
      end
      echo "trial offset $&lift side $&side mismatch $&trial decision $&reading"
      destroy $curplot
      let index = index + 1
    end
    if abs(low + high)/2 gt span - 0.1
      let railed = railed + 1
    end
    let slot = 2*level + side
    let trips[slot] = centre + (low + high)/2
    let side = side + 1
  end
  let level = level + 1
end

* TAP CROSSINGS
* The tap alone with each level offset and no duty error, for the post script, which finds how
* far the offset moves the tap's zero crossings.
alterparam swaplevel = 0
alterparam mismatch = 0
let level = 0
while level lt 3
  let lift = levels[level]
  alterparam offset = $&lift
  reset
  tran 1p 3n
  let tap = v(tapp) - v(tapn)
  if level eq 0
    wrdata detector_tap_zero.txt tap
  end
  if level eq 1
    wrdata detector_tap_plus.txt tap
  end
  if level eq 2
    wrdata detector_tap_minus.txt tap
  end
  destroy $curplot
  let level = level + 1
end

* SETTLING, RIPPLE AND CURRENT
* From -5 ps to +5 ps at settle_step_at, with the strobe held low. stepmark carries the
* programmed step in ps for the post script.
alterparam offset = 0
alterparam mismatch = -5e-12
alterparam step = 10e-12
alterparam strobe_at = 1u
reset
tran 2p 26n
let difference = v(xdetector.averagea) - v(xdetector.averageb)
wrdata detector_settle.txt difference v(stepmark)
let current = -1
meas tran current avg i(vdetector) from=10n to=12n
if current lt 0
  let failures = failures + 1
end
let supply = current*1e3
echo supply_ma = $&supply

* A search that ends at either end of its span found no trip. A stuck decision drives the
* two searches to opposite ends, where their mean would look perfect, so it fails the error.
let straight = trips[0]
let swapped = trips[1]
let error = (straight + swapped)/2
let magnitude = abs(error)
let plus = (trips[2] + trips[3])/2 - error
let minus = (trips[4] + trips[5])/2 - error
let shift = abs(plus)
if abs(minus) gt shift
  let shift = abs(minus)
end
if railed + failures gt 0
  let magnitude = 16
  let shift = 16
end
echo searches_railed = $&railed
echo trip_straight_ps = $&straight
echo trip_swapped_ps = $&swapped
echo error_signed_ps = $&error
echo error_ps = $&magnitude
echo level_offset_plus_ps = $&plus
echo level_offset_minus_ps = $&minus
echo level_offset_ps = $&shift
echo search_failures = $&failures
.endc

.end
