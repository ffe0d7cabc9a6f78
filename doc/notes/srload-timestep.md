# SR load runs stopped at two hot crossings

The SR load bench did not finish at fast_hot_low and slowmos_fastpass_hot. Both runs stopped with "timestep too small" at xmux.xpostcursor.xselectb, the b-side select device of the postcursor tap mux, with trapezoidal integration, with gear and with gear and a 1 ns supply ramp (10 ps largest step in each). These are the only crossings with bcs HBTs at 85 C. Every other corner finished with the same deck.

## What the logs show

We reran the centre deck at both crossings with the bench as it stood (trapezoidal, 10 ps largest step, 100 ps ramp) and saved every node (schematic, build/crossed/srload_diag).

| crossing | stop | state just before the stop |
|---|---|---|
| fast_hot_low | 5.0745 ns, step cut to 1.25e-23 s | 7 ps into the first mux clock edge, 5 ns after the ramp. vbn 0.4995 V and settled, every tail on. The select device is off (Vbe 0.57 V, Vce 1.12 V) and its self-heating node is at 0.013 K. The accepted steps had grown 1, 2 and 4 ps into the edge, and the next step failed. |
| slowmos_fastpass_hot | 78.3 ps, step cut to 1.25e-23 s | Inside the ramp (vcc 1.86 V, vbn 0.13 V), after 10 ps steps all the way up, where the mux clock buffer starts to steer (bufp 1.79 V, bufn 1.85 V). |

In both logs ngspice prints "The temperature limiting function received NaN" just before the stop. After that no shorter step recovers, so the step falls to 1.25e-23 s and the run ends.

- Operating point. The deck starts from zero (uic), and at both stops every node sits where it should. Nothing is out of range before the failing step.
- Ramp. At fast_hot_low the stop comes 5 ns after the ramp has ended, and the earlier attempt with a 1 ns ramp stopped as well. The ramp is not the cause.
- Supply order. vcc and vdd rise together, and the clock sources hang from vcc. The fast_hot_low stop is long after both supplies and vbn have settled, so the order is not the cause either.

The cause is the step length. A step of 8 to 10 ps across a fast transition (a 15 ps clock edge, or the clock buffer starting to steer during the ramp) takes the Newton iteration of the select device far enough that its self-heating temperature comes out as NaN. With a 2 ps step neither run stops. We did not trace why only this device, and only the bcs HBTs at 85 C, reach the NaN.

## Fix

bench/srload.sp now takes 2 ps as its largest step, the step that bench/cmlcore.sp uses around the same mux block. No circuit and no measurement changed. With it both crossings finish at the first attempt (`make -j4 srload`, build/srload/CROSSING/shift+0, schematic):

| crossing | bits compared | wrong | stream crossing before and after the load edge | SOA warnings |
|---|---|---|---|---|
| fast_hot_low | 70 | 0 | 416 and 162 ps | 0 |
| slowmos_fastpass_hot | 70 | 0 | 174 and 371 ps | 0 |

Every corner uses the 2 ps step, so every row of the SR load window is measured the same way. A run takes 360 to 570 CPU s. Gear, then gear with a 1 ns ramp, stay as the second and third attempts for a run that still stops. Each attempt's log is kept as attemptN.log in its run folder, and the table names any run that needed a retry.

## Stops at 5.1075 ns

With the 2 ps step, trapezoidal integration still stopped the four side runs at slow (shifts -151, -181, +333 and +363 ps) at 5.1075 ns, with "timestep too small" at xdivb.xqm1g0, a gate of divider B. That instant is the end of divider A's first 8 GHz edge. Gear finished each of them at the second attempt, and the centre run at slow finished with trapezoidal.

The same instant gave runs that finished but could not be measured. In a first pass with the 2 ps step, six side runs held rows of srload.txt whose time did not rise. ngspice had taken steps near 1e-20 s after 5.1075 ns, and the ten digits of wrdata printed up to six of them as the same time, with values that agree to ten digits. The reader of bench/measure/srload.py now keeps the last row of each such group and still rejects a time that falls.

A search probe that does not finish, or gives no figures, now ends its side of the search and makes its row a miss, where it used to stop the whole search.
