# Driver bench cost

The driver bench (bench/driver.sp with bench/deemph.py) took 21 to 22 minutes a corner in the clean-clone CI run, against the 2 CPU minutes that the architecture gives it. It now takes 31 to 35 CPU s a corner and still measures every post code on the transistor driver with its predrivers, their 50 ohm sources, the pads, the bond wires and the 100 ohm load.

## Where the time went

The old bench ran 92 transients, each from its own operating point: every post code 0 to 44 held for eight UI (2.2 ns at 1 ps, 2 ps at most), every code again with post one UI behind main (1.25 ns), then the swing with FFE off and the driver disabled (1.25 ns each), 157.8 ns in all. A hand run of one held transient at typ (schematic) took 1,152 time points and 3,523 Newton iterations, about 8.4 s, and its operating point 300 iterations, because plain Newton fails from zero and ngspice falls back to dynamic gmin stepping every time. Device evaluation was 86% of the analysis. The whole bench took 627 CPU s at typ (`signoff sim signoff/casel.toml driver --corner typ` on ef14cf9).

## What we tried

The de-emphasis rows need the two settled levels of every code, not its edges, so we looked for a cheaper way to reach each code's operating point.

| approach | cost for the 45 codes of one data state | result |
|---|---|---|
| `dc` sweep of a code source that sets the six bits | 16,616 iterations, 31 s | Newton from the last code fails at every code change, the bit logic swinging rail to rail, and each failure costs a full operating point with gmin stepping (about 400 iterations). Ramping the bits in quarter-code steps still failed 33 times. |
| one `op` per code, `.option noopiter` | 200 iterations, 0.5 s a code | works, 45 s for the two data states |
| stepped transient, backward Euler, trtol 1000 | 582 points, 2,563 iterations at typ | levels within 0.03 mV of the operating points at typ, but Newton failed 0.25 ns after the 31 to 32 step at slow_cold (time step too small, a bias follower's self-heating node), with a 1 ns step limit, trapezoidal or second-order Gear steps, or a 1 ns code ramp alike |
| stepped transient, trapezoidal, trtol 7 | 1,866 points, 7,008 iterations at slow_cold | converges, but the long steps ring on and the level still moved 1.7 mV in the last ns of a hold |
| stepped transient, backward Euler, trtol 50, 100 or 200 | 1,900, 1,490 and 1,306 points, 7,764, 6,410 and 5,740 iterations at slow_cold | converges, the level moves at most 0.04, 0.10 and 0.12 mV in the last ns of a hold |

All of these were hand runs of the bench circuit (schematic, transistors) on a machine shared with other simulations.

## The bench now

- First bit after an edge at codes 0 and 44, as before (post one UI behind main, 1.25 ns at 2 ps). Code 0 gives swing_mvppd from the same windows as the old FFE-off run, which had the same sources and code. The first-bit de-emphasis rose with the code at every corner in the old sweep, so code 44 gives deemph_first_bit_max_db.
- The driver disabled, as before.
- Two stepped transients with the data held, main and pre high and post low (transition level) or high (settled level). The code source steps from 0 to 44 every 4 ns through 100 ps ramps, each bit moving linearly between its values at adjacent codes, with backward Euler and trtol 100. The post script reads each level at the end of its hold and fails if it moved more than 0.25 mV in the last ns. De-emphasis is the transition level over the settled one at every code. The circuit is symmetric, so the low data levels are the negatives of the high ones (operating points at codes 0 and 44, typ, agree to ten digits).
- deemph_tie_pct compares the settled swing of the two first-bit transients with twice the sweep's settled level at codes 0 and 44, and the post script fails beyond 1%.
- The deck copies ngspice's /proc stat line at its end, because ngspice's own statistics give elapsed time only, and the post script prints ngspice_cpu_s and cpu_s, which no row binds.

At typ both sweeps end within 0.004 mV of operating points at codes 0, 16, 31, 32 and 44 (`op` at each code and data state, hand runs, schematic). The old held transients read the settled levels about 0.29 mV lower at every code. Their windows ended half a UI before main's next edge, which is half a UI after the pre tap's edge, and the pre tap's 10 uA keep-alive moves to the other pad there. That raised the old de-emphasis by 0.005 dB at code 0 and 0.019 dB at code 44 at typ, which is most of the difference in the table below.

## Accuracy each figure needs

| figure | row | value | accuracy needed | new against old bench |
|---|---|---|---|---|
| deemph_step_db | at most 1 dB | 0.42 dB | 0.05 dB | within 0.0014 dB |
| deemph_max_db | at least 9 dB | 10.1 dB | 0.1 dB | within 0.03 dB |
| deemph_zero_db | at most 0.1 dB | 0.01 dB | 0.02 dB | within 0.011 dB |
| deemph_reversals | at most 0 | 0 | any fall between adjacent codes, whose smallest rise is 0.14 dB (code 0 to 1) | 0 and 0 |
| swing_mvppd | at least 650 mVppd | 743 to 898 mVppd | 5 mVppd | the same transient |
| soa_warnings | at most 0 | 0 | every code | 0 and 0 |

The sweep's levels end within 0.004 mV of operating points at typ, and its guard lets a level move at most 0.25 mV in the last ns of its hold, 0.02 dB at code 44's settled level of 130 mV, so no fall of 0.14 dB can hide in it.

The planted fault that draws the post5 group with 16 units makes code 32 fall 4.0 dB below code 31, far above the sweep's error.

Operating-area warnings cover the sweep, which holds every code's own levels and passes through every code change, and the transients at codes 0 and 44. The old sweep, rerun by hand at slow with each code's lowest and highest Vce over all 18 npn13G2 logged (schematic), put every code's extremes between those at codes 0 and 44 in both the held and the first-bit transients: the lowest, 0.479 V, is the idle post pair at code 0, rising to 0.529 V at code 44, and the highest, 1.498 V, the main tap's off side at code 0, falling to 1.418 V at code 44.

## Before and after

`signoff sim signoff/casel.toml driver --corner C -j 1` on ef14cf9 (before) and on 5cdf52e (after), schematic, transistors. CPU s is the user time of the whole command for the old bench and the bench's own cpu_s for the new one. Both ran on a machine shared with other simulations (load about 9 on 8 cores for the new runs), so the CPU figures run high.

| corner | swing (mVppd) | deemph_max_db | deemph_step_db | deemph_zero_db | reversals | first bit at code 0, max (dB) | SOA warnings | CPU s |
|---|---|---|---|---|---|---|---|---|
| typ | 830.37, 830.37 | 10.149, 10.130 | 0.4253, 0.4243 | 0.0154, 0.0103 | 0, 0 | 1.925 and 11.729, same | 0, 0 | 627, 31.4 |
| slow | 897.94, 897.94 | 10.152, 10.123 | 0.4243, 0.4229 | 0.0196, 0.0096 | 0, 0 | 2.154 and 11.939, same | 0, 0 | 644, 34.8 |
| slow_cold | 765.96, 765.96 | 10.150, 10.125 | 0.4252, 0.4240 | 0.0162, 0.0088 | 0, 0 | 1.966 and 11.780, same | 0, 0 | 672, 32.7 |
| fast | 743.23, 743.23 | 10.150, 10.135 | 0.4256, 0.4249 | 0.0158, 0.0112 | 0, 0 | 1.535 and 11.399, same | 0, 0 | 659, 34.6 |

The disabled figures are unchanged to the last printed digit at every corner. deemph_tie_pct reads -0.24%, -0.27%, -0.28% and -0.18% at typ, slow, slow_cold and fast.

## Fault

With tests/faults/post5_group_half_units.patch applied to a copy of 5cdf52e, `signoff sim signoff/casel.toml driver --corner C -j 1` missed deemphasis_monotonic at every corner:

| corner | deemph_reversals | deemph_step_db | deemph_max_db | cpu_s |
|---|---|---|---|---|
| typ | 1 | 4.011 | 7.005 | 32.5 |
| slow | 1 | 3.998 | 7.001 | 44.6 |
| slow_cold | 1 | 3.998 | 6.997 | 42.6 |
| fast | 1 | 4.017 | 7.008 | 41.2 |

The one reversal is code 31 to 32 at every corner.
