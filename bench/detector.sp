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
let failures = 0
let railed = 0

* SEARCHES
* Every trial runs from the supply ramp, so the RC average settles from zero each time and a
* trial cannot inherit the previous one's state. The average starts from zero on both sides, so
* a strobe at 4.5 ns, before it has fully settled, scales the offset behind the swap in both
* searches alike and leaves their mean alone. Straight, a one means the high half is the longer
* and the trip lies below the trial. Swapped, a one means the opposite. Level offsets of +20 mV
* and -20 mV follow with no duty error.
* A trial stops 0.2 ns after the StrongARM has pulled one of the latch's set nodes down, which
* the latch follows within two gates, and reads the decision there. A trial whose StrongARM has
* not decided runs on to 6.5 ns and is read at 6.4 ns, 1.9 ns after the strobe, where slow, the
* slowest corner, decides 0.1 ps in 1.24 ns.
* The straight search without offset spans 16 ps either way in 9 steps. Each later search is
* centred on what the earlier ones found and spans less: the swapped one on the mirror of the
* straight trip, which it leaves only by twice the error, the straight one at +20 mV on the trip
* without offset, the straight one at -20 mV on the mirror of that shift, and each swapped one
* with an offset where its straight one moved. Railing the swapped search without offset takes
* an error of about 2.5 ps, which fails detector_error anyway.
let levels = vector(3)
let levels[1] = 0.02
let levels[2] = -0.02
let spans = vector(6)
let spans[0] = 16
let spans[1] = 5
let spans[2] = 8
let spans[3] = 1.5
let spans[4] = 1.5
let spans[5] = 1.5
let counts = vector(6)
let counts[0] = 9
let counts[1] = 7
let counts[2] = 6
let counts[3] = 4
let counts[4] = 4
let counts[5] = 4
let trips = vector(6)
let slot = 0
while slot lt 6
  let level = floor(slot/2)
  let side = slot - 2*level
  let lift = levels[level]
  alterparam offset = $&lift
  alterparam swaplevel = $&side
  let centre = 0
  if slot eq 1
    let centre = -trips[0]
  end
  if slot eq 2
    let centre = trips[0]
  end
  if slot eq 3
    let centre = trips[1] + trips[2] - trips[0]
  end
  if slot eq 4
    let centre = 2*trips[0] - trips[2]
  end
  if slot eq 5
    let centre = trips[1] + trips[4] - trips[0]
  end
  let span = spans[slot]
  let steps = counts[slot]
  let low = -span
  let high = span
  let index = 0
  while index lt steps
    let trial = centre + (low + high)/2
    let seconds = trial*1e-12
    alterparam mismatch = $&seconds
    reset
    * delete all clears the saves with the stops, so each trial saves again
    save v(decision) v(xdetector.holdn) v(xdetector.holdp)
    stop when time > 4.6n when v(xdetector.holdn) < 0.3
    stop when time > 4.6n when v(xdetector.holdp) < 0.3
    tran 8p 6.5n
    delete all
    let last = length(time) - 1
    let latched = time[last] + 0.2n
    if latched lt 6.4n
      stop when time > $&latched
      resume
      delete all
    end
    let last = length(time) - 1
    let reading = -1
    if time[last] lt 6.4n
      let reading = v(decision)[last]
    else
      meas tran reading find v(decision) at=6.4n
    end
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
  if abs(low + high)/2 gt span*(1 - 2/2^steps)
    let railed = railed + 1
  end
  let trips[slot] = centre + (low + high)/2
  let slot = slot + 1
end

* TAP CROSSINGS
* The tap alone with each level offset and no duty error, for the post script, which finds how
* far the offset moves the tap's zero crossings.
alterparam swaplevel = 0
alterparam mismatch = 0
save v(tapp) v(tapn)
let level = 0
while level lt 3
  let lift = levels[level]
  alterparam offset = $&lift
  reset
  tran 4p 2n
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
delete all
save v(xdetector.averagea) v(xdetector.averageb) i(vdetector) v(stepmark)
tran 5p 21n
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

* CPU TIME
* ngspice reports elapsed time only, so its own /proc entry is copied for the post script.
shell python3 -c "import os;p=os.getppid();c=open('/proc/%d/comm'%p).read().strip();p=p if c.startswith('ngspice') else int(open('/proc/%d/stat'%p).read().split(')')[1].split()[1]);open('ngspice_stat.txt','w').write(open('/proc/%d/stat'%p).read())"
.endc

.end
