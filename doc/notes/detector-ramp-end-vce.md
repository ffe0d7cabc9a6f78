# Detector: Vce at the end of the supply ramp

The lane's lowest Vce was set by the detector's limiter at the end of the 100 ps supply ramp, where its input pairs (xstraighta, xstraightb, xswappeda, xswappedb) stood at -0.228 V of Vce at slow_cold and at -0.011 to -0.003 V at typ, slow and fast. They stayed under 0.4 V until 0.31 to 0.47 ns into the run (start-up bench, rst_n released at 2 ns, commit 1140357, schematic). At slow_cold the collectors (limitp, limitn) reach only 0.52 V at the end of the ramp and 1.03 V at 0.3 ns, against 1.88 V settled, while the emitters follow the tap up to 0.75 V. The preamplifier's collectors were held back on purpose by their 0.36 ns feed, so that they did not see more than 1.6 V while the average lagged the tap.

## Fix

The limiter's collectors hung on top, whose 30 fF went to vss, and every capacitor of the RC average sat across the pair. The common mode of the collectors and of the average therefore had only capacitance to ground behind 5 to 30 kohm, and it lagged the ramp by about 1.4 V at the collectors. The preamplifier's feed held its collectors back on purpose to match.

We now give each node its capacitance to vcc and vss, split about as the node's voltage divides the supply at rest, so the node follows the ramp at its settled share of vcc:

- top has 25 fF to vcc and 6 fF to vss, 0.8 of the 31 fF to vcc as top sits at 0.8 of vcc.
- Each collector (limitp, limitn) has 69 fF to vcc and 23 fF to vss, and each node of the first section 34 fF and 11 fF, three quarters to vcc. The second and last sections have 21 fF and 4 fF to vcc alone, which makes up for the rppd's substrate capacitance and the preamplifier's input.
- Each side carries twice the capacitor that sat across the pair, perimeter included, so the differential network is the one we had. The common mode is all that moves.
- pretop has 176 fF to vcc and 7 fF to vss, and each preamplifier collector (amplifiedp, amplifiedn) has 8 fF to vcc, so the preamplifier's collectors come up with its bases.

The bias currents, the resistors and the ramp are unchanged, so the operating point is the same. A hand AC run at typ (bias and detector only, the tap held level at vcc less 1.04 V, 1 uA of differential current into the collectors, schematic) put the collectors' response within 0.1% of the old one from 1 MHz to 8 GHz, and the average's within 0.4% up to 300 MHz. At 1 GHz, where the average is already 23 dB down, it is 3.5% lower. The preamplifier's gain is the same at 1 MHz and 0.3% lower at 100 MHz. Its 8 fF collector capacitors take 25% off the 1 GHz difference at its output and 38% off the 8 GHz ripple there, which reaches only the StrongARM. The detector bench reads the ripple at the average, where it does not change.

## Start-up runs

Each run is `make startup CORNER=...` (rst_n held, mux block extracted, the other blocks schematic), and the last one `python3 bench/startup.py build/startup/released_slow_cold slow_cold --release-ns 2`. The detector's Vce is read from the run's raw file over its six npn13G2 from the end of the 100 ps ramp to the end of the 4 ns run. The bench itself names only the lane's lowest device.

| corner | commit | lowest detector Vce | device, time | highest detector Vce | operating-area warnings after the ramp | lane's lowest Vce, device | CPU s |
|---|---|---|---|---|---|---|---|
| slow_cold | 14db7b3, before | -0.319 V | xstraightb, 0.100 ns | 1.405 V | 0 | -0.319 V, xdetector.xstraightb | 289 |
| slow_cold | c1db9e6 | 0.732 V | xstraightb, 0.163 ns | 1.355 V | 0 | 0.515 V, xsrodd.xslave4.xdatan | 293 |
| slow_cold | 5c1607e | 0.726 V | xstraightb, 0.163 ns | 1.354 V | 0 | 0.515 V, xsrodd.xslave4.xdatan | 313 |
| typ | 5c1607e | 0.766 V | xstraighta, 0.128 ns | 1.163 V (xprea) | 0 | 0.475 V, xmux.xmain_xan | 273 |
| slow | 5c1607e | 0.690 V | xstraightb, 0.146 ns | 1.131 V | 0 | 0.422 V, xmux.xmain_xan | 264 |
| fast | 5c1607e | 0.845 V | xstraightb, 0.117 ns | 1.243 V (xprea) | 0 | 0.517 V, xmux.xmain_xan | 340 |
| slow_cold, rst_n released at 2 ns | 5c1607e | 0.726 V | xstraightb, 0.163 ns | 1.353 V | 0 | 0.515 V, xsrodd.xslave4.xdatan | 370 |

The before run was made on the merged main of this work, 14db7b3. Commit c1db9e6 had capacitor sizes that matched the old ones to within 2%, and 5c1607e matches them to within 0.4%. At the end of the ramp the collectors now stand at 1.68 to 1.86 V against 1.75 to 1.99 V at the end of the run, and the preamplifier's collectors at 1.36 to 1.51 V. The limiter pairs keep 0.69 V of Vce or more and the preamplifier 0.74 V or more, and no device of the detector exceeds 1.36 V. With rst_n released at 2 ns the detector's figures at slow_cold do not change. The released runs at typ, slow and fast were not repeated.

## Detector and clock-path benches

All three runs are on commit 5c1607e with the detector schematic. The detector bench ran as `signoff sim signoff/casel.toml detector --corner typ --samples 8 -j 1` and once more with `--samples 0`. Beside them stand the figures before this change, from the README's results table and doc/clockpath.md (both on 5cdf52e, after which the detector, its bench and the bias did not change until now).

| figure | nominal at typ, before | nominal at typ, 5c1607e | 8 samples at typ, before | 8 samples at typ, 5c1607e |
|---|---|---|---|---|
| error_ps (row detector_error, at most 2 ps) | | 0.020 ps | 0.020 to 0.098 ps | 0.020 to 0.098 ps |
| trip_straight_ps, trip_swapped_ps | +0.031, +0.008 ps | +0.031, +0.008 ps | -0.97 to +2.53, -2.49 to +0.93 ps | -4.03 to +2.78, -2.74 to +3.99 ps |
| level_offset_ps | 4.58 ps | 4.58 ps | 4.52 to 4.77 ps | 4.58 to 4.73 ps |
| level_offset_crossings_ps | 3.491 ps | 3.491 ps | 3.489 to 3.493 ps | 3.490 to 3.492 ps |
| gain_mv_per_ps | 2.454 | 2.454 | 2.40 to 2.51 | 2.33 to 2.55 |
| settle_ns | 4.42 ns | 4.39 ns | 4.22 to 4.53 ns | 4.22 to 4.59 ns |
| ripple_mv | 0.0731 mV | 0.0731 mV | 0.069 to 0.078 mV | 0.068 to 0.078 mV |
| supply_ma | 0.1460 mA | 0.1461 mA | 0.142 to 0.150 mA | 0.139 to 0.151 mA |
| cpu_s | 114 s | 95 s | 101 to 113 s | 80 to 99 s |

The nominal detector is unchanged. Over the samples the error stays where it was, while the trips and the gain spread further. Two causes are possible. The new capacitors are new instances in the kit's mismatch draws, so each sample's transistors may draw other values than before, and the per-side capacitors' own mismatch turns the common-mode ramp into a difference that the average has to settle out. We did not separate the two. The swap cancels what either adds, as error_ps shows.

The clock-path loop at typ with a 45% bench clock and no mismatch ran by hand (`make clockpath-deck CORNER=typ DUTY=0.45`, then the deck with ngspice and `python3 bench/clockpath_loop.py measure` as `make clockpath-hand` does, extracted mux block, 597 CPU s of ngspice). It ended at codes 181 straight, 181 swapped and 182 final, with ui_mismatch_ps 0.381 ps and no operating-area warning, against 181, 181, 182 and 0.377 ps on the current main. The detector gain it read was 2.333 mV/ps, and two of its 16 decisions were unsteady over their four samples, both in the last two trial bits.

## Trials

The first two trials were start-up runs at slow_cold with rst_n released at 2 ns, on a scratch copy of commit 809c85c with only spice/detector.sp changed and the mux block extracted. The last two were hand runs of the bias and the detector alone from the 100 ps ramp at slow_cold, with the tap driven as in the detector bench (schematic, about 4 CPU s each). None was adopted.

| trial | change | lowest detector Vce | device | operating-area warnings after the ramp | CPU s |
|---|---|---|---|---|---|
| X1 | the limiter feed's 30 fF to vcc instead of vss | 0.046 V at 0.100 ns | xprea, xpreb | 0 | 289 |
| X2 | X1, and the preamplifier feed's 180 fF to vcc | 0.327 V at 0.100 ns | xstraightb | 214, xprea up to 1.70 V | 282 |
| X3 | feed split 24 and 6 fF, the collector and first-section capacitors split three to one, the second section's split three to one (15 and 5 fF) and the last capacitor left across the pair, pretop split 173 and 7 fF | 0.426 V at 0.100 ns | xprea, xpreb | 0 | 4 |
| X4 | X3, with 4 fF a side to vcc in place of the last section's 2 fF across the pair | 0.296 V at 0.100 ns | xprea, xpreb | 0 | 4 |

With X1 the limiter pairs start at 0.322 V and pass 0.4 V soon after, but the preamplifier's input pair then starts at 0.046 V, because its bases follow the faster average while its collectors still lag. X2 lets the preamplifier's collectors follow the ramp and puts its pair above the model's 1.6 V. In X3 and X4 the limiter kept 0.82 V, but the preamplifier's collectors still lagged pretop through their 10.4 kohm loads, to 0.75 V at the end of the ramp in X3. The 8 fF from each collector to vcc brought them to 1.36 V or more in the lane.
