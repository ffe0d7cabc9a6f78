CASEL duty-cycle detector bench, trip points with swap low and high
.option warn=1
.param mismatch=0 step=0 swaplevel=0
.param period=125p edge=25p swing=0.3
.param ramp=100p strobe_at=9n settle_step_at=12n

* SUPPLIES AND REFERENCE
vvcc vcc 0 pwl(0 0 {ramp} {vcc})
vvdd vdd 0 pwl(0 0 {ramp} {vdd})
vdetector vcc vccdetector 0
iref vcc iref 100u
xbias iref vbn vcc 0 bias

* TAP CLOCK
* The mux block's followers, 8 GHz with 300 mV on each side and 25 ps 0-100% edges (15 ps
* 20-80), high minus low time set by mismatch, plus step from settle_step_at on. The common
* mode follows the tap of the mux block, vcc less 1.04 V at 25 C. Each side leaves through
* 10 ohm of follower and 15 ohm of wire into the clock pairs' 200 fF and the line's 20 fF.
.func highfraction(t) {0.5 + (mismatch + step*(t > settle_step_at))/(2*period)}
.func phase(t) {t - period*floor(t/period)}
.func trapezoid(t) {min(1, max(0, min(phase(t)/edge, (edge + highfraction(t)*period - phase(t))/edge)))}
btapp sourcep 0 v = (time < ramp ? time/ramp : 1)*(vcc - 1.04 + 0.0005*(temper - 25) + swing*(trapezoid(time) - 0.5))
btapn sourcen 0 v = (time < ramp ? time/ramp : 1)*(vcc - 1.04 + 0.0005*(temper - 25) - swing*(trapezoid(time) - 0.5))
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
save v(decision) v(xdetector.averagea) v(xdetector.averageb) i(vdetector) v(stepmark)
let steps = 10
let span = 16
let trips = vector(2)
let failures = 0

* SEARCHES
* Every trial runs from the supply ramp, so the RC average settles from zero each time, and
* the decision is read 3.9 ns after strobe, which leaves 0.1 ps of input time to resolve at
* slow_cold. Straight, a one means the high half is the longer and the trip lies below the
* trial. Swapped, a one means the opposite.
let side = 0
while side lt 2
  alterparam swaplevel = $&side
  let low = -span
  let high = span
  let index = 0
  while index lt steps
    let trial = (low + high)/2
    let seconds = trial*1e-12
    alterparam mismatch = $&seconds
    reset
    tran 2p 13n
    let level = -1
    meas tran level find v(decision) at=12.9n
    if level lt 0
      let failures = failures + 1
    end
    let one = level gt 0.6
    if side eq 0
      if one
        let high = trial
      else
        let low = trial
      end
    else
      if one
        let low = trial
      else
        let high = trial
      end
    end
    echo "trial side $&side mismatch $&trial decision $&level"
    destroy $curplot
    let index = index + 1
  end
  let trips[side] = (low + high)/2
  let side = side + 1
end

* SETTLING, RIPPLE AND CURRENT
* From -5 ps to +5 ps at settle_step_at, a step of 64 codes at fast, with the strobe held low.
* stepmark carries the programmed step in ps for the post script.
alterparam swaplevel = 0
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

* A search that ends at either end of the span found no trip. A stuck decision drives the
* two searches to opposite ends, where their mean would look perfect, so it fails the error.
let straight = trips[0]
let swapped = trips[1]
let error = (straight + swapped)/2
let magnitude = abs(error)
let railed = (abs(straight) gt span - 0.1) + (abs(swapped) gt span - 0.1)
if railed + failures gt 0
  let magnitude = span
end
echo searches_railed = $&railed
echo trip_straight_ps = $&straight
echo trip_swapped_ps = $&swapped
echo error_signed_ps = $&error
echo error_ps = $&magnitude
echo search_failures = $&failures
.endc

.end
