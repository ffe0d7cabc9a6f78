# Detector bench cost

The detector bench (bench/detector.sp with bench/measure/detector.py) took 6 to 7 minutes a sample in the clean-clone CI run, and the row detector_error runs it for 8 samples at typ. It now takes 101 to 114 CPU s a run on a machine loaded with other simulations, against 390 to 443 CPU s for the old bench on the same machine, with the same searches, level offsets, settling step and tap crossings. The trip points are known to about 0.1 ps where they were known to about 0.03 ps, which the figures' uses allow (see the last section).

## Where the time went

Each trial of a search runs from the supply ramp, strobes at 4.5 ns and reads the decision at 6.4 ns. The old bench ran 48 trials of 6.5 ns (10 steps in each search without offset, 7 in each with an offset), three tap runs of 3 ns at 1 ps and a settling run of 26 ns at 2 ps, 347 ns in all. `tran 2p 6.5n` limits the step to 2 ps, and every step sat at that limit. A hand run of one trial at typ (schematic, mismatch 0.5 ps) took 3,267 time points and 9,594 Newton iterations, 8.5 CPU s on the loaded machine, and the tap and settling runs together took 53 CPU s, so the trials were nearly 90% of the bench. At that load three of the 8 samples of `signoff sim signoff/casel.toml detector --corner typ --samples 8 -j 1` on ef14cf9 ran past the bench's 10 minutes and gave no value.

## Step length and accuracy

The average at the strobe is what the decision reads, so we compared its value at 4.5 ns across step limits, in hand runs of one trial at typ (schematic):

| step limit | nominal, +0.5 ps | sample 3, 0 ps |
|---|---|---|
| 1 ps | | 1,156 uV |
| 2 ps | 1,218 uV | 1,116 uV |
| 4 ps | 1,219 uV | 1,053 uV |
| 6 ps | | 983 uV |
| 8 ps | 1,210 uV | 861 uV |
| 10 ps | 1,041 uV | |
| 12 ps | 1,170 uV | |
| 16 ps | 1,256 uV | |

The average reads about 2.4 mV/ps. Up to 8 ps the nominal circuit hardly moves, but with mismatch the average moves about 30 uV for each ps of step, 0.1 ps of trip at 8 ps. The limiter's pair steers its tail within about 0.4 ps of the tap's crossing, far shorter than any of these steps, so where a step lands against that instant probably decides how much charge each side gets. A clock source with breakpoints at its corners (a pulse source in place of the function of time) was worse for sample 3, 668 uV at 8 ps and 5 uV at 16 ps. A tighter truncation tolerance (trtol 1) or reltol 1e-4 moved sample 3's values at 8 and 16 ps erratically, between 894 and 1,568 uV, and Gear integration, tried at nominal only, came no closer at 12 and 16 ps. A trial at 2 ps costs about 6 to 7 CPU s on the loaded machine and one at 8 ps about 2.3 s, and only 8 ps fits the searches into 120 s.

## What changed

| change | check |
|---|---|
| trials at `tran 8p 6.5n` | see above |
| a trial stops 0.2 ns after the StrongARM pulls one of the latch's set nodes under 0.3 V, and reads the decision there | trials end at 5.2 to 5.7 ns, with the same decisions as trials run to 6.5 ns; one that has not decided still runs to 6.5 ns and is read at 6.4 ns |
| later searches centred on earlier trips | see below |
| tap runs of 2 ns at 4 ps | crossing shift 3.4906 ps against 3.4903 ps at typ |
| settling run of 21 ns at 5 ps | at typ gain 2.4537 against 2.4541 mV/ps, settling 4.415 against 4.444 ns, ripple 0.0731 against 0.0744 mV; at 8 ps the ripple read 16% high |

The searches now take 34 trials:

| search | centre | span (ps) | steps | resolution (ps) |
|---|---|---|---|---|
| straight, no offset | 0 | ±16 | 9 | 0.0625 |
| swapped, no offset | minus the straight trip | ±5 | 7 | 0.078 |
| straight, +20 mV | the straight trip | ±8 | 6 | 0.25 |
| swapped, +20 mV | the swapped trip moved as the straight one moved at +20 mV | ±1.5 | 4 | 0.1875 |
| straight, -20 mV | the straight trip moved opposite to its move at +20 mV | ±1.5 | 4 | 0.1875 |
| swapped, -20 mV | the swapped trip moved as the straight one moved at -20 mV | ±1.5 | 4 | 0.1875 |

The swapped trip leaves the mirror of the straight one only by twice the error, so its search rails only beyond about 2.5 ps of error, which fails detector_error anyway. A railed search still gives error_ps = 16. None of the 8 samples or the four corners railed.

The deck copies ngspice's /proc stat line at its end, because ngspice's own statistics give elapsed time only, and the post script prints ngspice_cpu_s and cpu_s, which no row binds. On the loaded machine the searches took 79 CPU s of a run at typ (2.3 s a trial), the tap runs about 4 s and the settling run about 12 s.

## Accuracy each figure needs

| figure | use | accuracy needed | new against old bench, 8 samples and 4 corners |
|---|---|---|---|
| error_ps | detector_error, at most 2 ps | 0.1 ps, 5% of the row | within 0.09 ps |
| trip_straight_ps, trip_swapped_ps | the model's detector, nominal at each corner | 0.15 ps, about half a DAC code | within 0.14 ps, 0.05 ps at the nominal corners |
| level_offset_ps and its two signs | the residual budget, no row | 0.15 ps, 3% | within 0.11 ps |
| gain_mv_per_ps, settle_ns, ripple_mv | the model's loop settling, and the 0.2 mV of ripple the design allows | 1%, 0.1 ns, 5% | within 0.07%, 0.09 ns, 2.4% |
| level_offset_crossings_ps | the move the loop should make | 0.01 ps | within 0.001 ps |
| supply_ma | the power budget | 1% | within 0.02% |

The old bench's own step of 2 ps put sample 3's average 40 uV (0.017 ps) from a 1 ps run, so its figures carried about 0.03 ps of error besides the 1/32 ps of its searches.
