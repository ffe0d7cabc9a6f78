# HBT divider and reset synchroniser: Vce floor

The HBT divide-by-5 and the 8 GHz half of the reset synchroniser are CML master-slave flops on 0.6 mA tails, clocked at E level from the clock tree's divider followers. The divider's first and load flops take single-ended OR gates in place of a track pair, with two or three inputs and a reference on one emitter node. Every npn of both blocks must keep 0.4 V of Vce at every locked corner.

## Fault

With 300 mV swings the divider's gates fell to 0.348 V of Vce at typ and 0.280 V at slow (xqm4g0, the load flop's gate), and the reset synchroniser's hold pairs to 0.380 and 0.320 V (xqs2h1). Nearly every other pair of the divider sat between 0.36 and 0.38 V at typ. These figures come from the start-up bench with rst_n released at 2 ns (`python3 bench/startup.py build/startup/base_CORNER CORNER --release-ns 2` on commit 34e2ca8, schematic, 262 CPU s at typ and 248 at slow).

## Cause

A pair whose base sits at vcc has its emitter one Vbe lower, and its collector at vcc less the swing when its output is low. With 300 mV that leaves Vbe less 0.3 V, about 0.48 V at slow (85 C, worst-case rppd), before anything moves. Two effects take the rest.

- The pair that has no current floats its emitter node up to a leakage Vbe below its higher base. At typ the idle hold node sat 0.69 V under its base while the track pair held the output 0.31 V low.
- At each clock hand-over the low output dips about 0.1 V below its level.

In a ring of equal flops a common drop in the loads cancels, because the emitter nodes fall with the inputs, so only the swing and the idle node can be changed.

## Fix

- The flops and the reset OR swing 225 mV (375 ohm at 0.6 mA). The gate reference moved to 0.11 V under vcc (1.84 kohm over 39 kohm), the middle of the new swing.
- A 1.2 kohm keep resistor joins each latch's track and hold emitter nodes, as in the mux block's latches, so the idle node stays within about 0.1 V of the active one.
- The c16 gate keeps 300 mV, so the CMOS clock converter sees the levels it had. Its own pairs keep 0.442 V at slow.
- No tail current changed.

We tried four variants at slow, each on a working tree of commit 34e2ca8 with only these two cells changed (start-up bench as above, build/startup/vX_slow, rst_n released at 2 ns, schematic). Time shifts are against the first rising edge of c16 and of ld in the unchanged run.

| variant | swing | keep resistor | divider lowest Vce | reset lowest Vce | c16 shift | ld shift | CPU s |
|---|---|---|---|---|---|---|---|
| before | 300 mV | none | 0.280 V (xqm4g0) | 0.320 V (xqs2h1) | | | 248 |
| A | 250 mV | 1.2 kohm | 0.404 V (xqs4h2) | 0.418 V (xqs2h1) | -3.4 ps | -5.4 ps | 246 |
| B | 200 mV | none | 0.411 V (xqm4g0) | 0.438 V (xqs2d2) | -3.1 ps | -3.6 ps | 232 |
| C | 200 mV | 1.2 kohm | 0.448 V (xqcg1) | 0.480 V (xqs2h1) | -5.1 ps | -7.1 ps | 237 |
| D | 225 mV | 1.2 kohm | 0.434 V (xqm4g0) | 0.448 V (xqs2h1) | -4.4 ps | -6.3 ps | 244 |

D was kept. A and B leave less than 15 mV at slow, and C gives the gates only 100 mV of single-ended margin and moves ld by 7 ps.

## Result

Commit 1140357, start-up bench with rst_n released at 2 ns, schematic, lowest Vce from the end of the supply ramp to 4 ns:

| corner | divider | device | reset synchroniser | device | CPU s |
|---|---|---|---|---|---|
| typ | 0.488 V | xqs4h2 | 0.495 V | xqs2h1 | 273 |
| slow | 0.434 V | xqm4g0 | 0.448 V | xqs2h1 | 244 |
| slow_cold | 0.526 V | xqs4h2 | 0.537 V | xqs2h1 | 322 |
| fast | 0.523 V | xqm1g0 | 0.532 V | xqs2h1 | 331 |

The slow, slow_cold and fast runs were made on the working tree that became commit 1140357, with the same netlists.

With the ld followers sized for the shift registers' load lines (commit 4f0068a, see the note on the ld followers) the same bench, now with the mux block extracted, gives:

| corner | divider | device | reset synchroniser | device | ld followers | CPU s |
|---|---|---|---|---|---|---|
| typ | 0.489 V | xqs4h2 | 0.496 V | xqs2h1 | 0.798 V | 269 |
| slow | 0.434 V | xqm4g0 | 0.450 V | xqs2h1 | 0.739 V | 286 |
| slow_cold | 0.528 V | xqcg0 | 0.539 V | xqs2h1 | 0.809 V | 319 |
| fast | 0.525 V | xqm1g0 | 0.534 V | xqs2h1 | 0.833 V | 339 |

No run printed an operating-area warning after the ramp. The hand run of the lane at slow on that commit gave 0.431 V in the divider (xqs4h2) and 0.447 V in the reset synchroniser (xqs2h2) over the whole PRBS run (see the note on the lane's lowest Vce).

The divider still divides by five. c16 repeats every 625 ps and ld is high for one 8 GHz cycle in five at every corner. The release and the divider's outputs move a little earlier, because the smaller swing is reached sooner:

| edge at typ | before (ns) | after (ns) | shift |
|---|---|---|---|
| rst8 falls (HBT divider leaves reset) | 2.2159 | 2.2102 | -5.7 ps |
| c16 first rise | 2.3406 | 2.3369 | -3.7 ps |
| ld first rise | 2.5905 | 2.5854 | -5.1 ps |
| ld first fall | 2.7154 | 2.7102 | -5.2 ps |

On commit 4f0068a the stronger followers move ld's first rise at typ to 2.5818 ns on the lumped load of this branch, 8.7 ps before the first design. On the registers' load lines of branch srclock it reaches the farthest select at 2.5851 ns, 5.4 ps before the first design's ld at the followers.

The SR clock does not move, so ld reaches the load selects about 5 ps earlier in its 125 ps pulse. The streams move with c16 and ck16, 3.7 ps earlier, which takes 3.7 ps from the SR load's hold side and gives it to setup. The SR load window itself (make srload) was not rerun.

The smaller ld swing also raised the shift registers' select pairs, whose Vce the floor still fails on: 0.327 to 0.369 V at typ and 0.265 to 0.325 V at slow (xselect0.xparalleln, same runs). Those pairs are mended in their own block, and their owner needs to know that ld now leaves at E level with 225 mV.
