# Block runs of the link model

The link model takes its parameters at every corner from transistor runs of three decks, made by `measure()` in model/blocks.py through the corner's header and the netlist of every leaf cell:

| deck | runs a corner | what the model takes |
|---|---|---|
| bench/model_clockpath.sp | 1, stepping through six cases | DCC skew at codes 0, 64, 192 and 255 (50% duty), the share of the bench duty that reaches the mux clock (45% at code 192, 55% at code 64), the tap's swing |
| bench/detector.sp | 1 | gain, trips with swap low and high, settling, ripple, current |
| bench/model_driver.sp | 3, one a tap | pulse response of main, pre and post at the receiver pins from each tap's output mux, its tail law, mux-to-pad delay |

The model and lane benches make these runs at their corner, and then one more clock-path run at the logic's code and the bench duty after the bring-up, whose mismatch is the residual DCD of the model's eye. `make model-params` makes the first three for the committed parameter files. The model bench prints the CPU time of the block runs as block_cpu_s and that of the residual run as residual_cpu_s, and no row binds either.

`measure()` runs `jobs` ngspice processes at a time: with two or more the detector run goes on one and the clock-path and driver runs follow each other on the rest, and with one all run in turn. The model and lane benches pass three, so the detector, the clock-path run and the three driver runs in turn go side by side and the detector run sets the wall time, and `make model-params` passes MODEL_JOBS, two by default.

## Clock-path run

The bench clock starts from its common mode at 100 ps with the code at 128, so the operating point has every pair balanced. The run then steps through the cases in this order:

| case | code | duty | step | periods before the windows |
|---|---|---|---|---|
| 1 | 0 | 50% | code from 128 at 20 ps, clock from 100 ps | 14 |
| 2 | 64 | 50% | code | 4 |
| 3 | 64 | 55% | duty | 3 |
| 4 | 192 | 50% | code and duty | 4 |
| 5 | 192 | 45% | duty | 3 |
| 6 | 255 | 50% | code | 4 |

Each case is read in two windows of two periods at the tap (the mux block's local clock). The high minus low time of each period comes from crossings through the cubic on the four samples about each, and the later window is carried to the settled value along a 6 ns exponential, the drift of the devices' self-heating. A new code moves from 12.5 ps before the second period of its case, once the first period's rising edge has passed the tap, because a code step reaches the tap at once through the bias line. A new duty moves the falling edge of the second period. The residual run is a single case of the first kind. The run stops with an error when a window ends after the next step's change, when a window period is more than 0.05 ps from 125 ps, or when the two windows of a case differ by more than 0.1 ps.

The first case waits longest, because the bias line settles for about 1 ns after the clock starts and the DAC cascodes' base for about 2 ns after the code leaves 128, and both set the DAC's current. The earlier runs read their windows inside that settling (see the note on bias settling read as heat).

The step ceiling is 2.5 ps, 50 steps a period. The clock sources are functions of time, because a piecewise-linear clock, whose corners ngspice steps short at, took 18% more time points in the same run at a 2 ps step.

## Accuracy

The references are single runs of each case with the deck of ef14cf9 and a 1 ps step, 2.6 ns long and read in two windows of two periods from 2.1 ns. At code 0 the reference at typ (-38.61 ps) lies 0.10 ps below the settled value of a 16 ns run at a 2 ps step (-38.51 ps), and that step read the same run's periods 0.08 to 0.10 ps less negative than a 1 ps step over its first 4 ns. At slow_cold the reference (-45.22 ps) lies 0.06 ps below a 12 ns run at 2 ps (-45.16 ps).

| figure | accuracy | largest difference from the reference |
|---|---|---|
| DAC skew at the four codes | 0.2 ps, less than one DAC code near the balance (0.25 to 0.37 ps) | 0.12 ps, fast |
| mismatch of the duty runs | 0.2 ps | 0.18 ps, fast at 45% |
| duty share | 0.01 | 0.0095, fast at 55% |
| residual at the logic's code | 0.2 ps | 0.04 ps |
| tap swing | 1% | against the previous runs, 0.7% |

Most of the difference at fast is the 2.5 ps step: a case of 192 and 45% run on for a further 8 ns at 2.5 ps settles at +2.26 ps both after the other cases and alone, against +2.45 ps for the reference with a 1 ps step. The detector and driver decks are unchanged apart from what the driver run saves, so their figures are compared for identity.

## Comparison at every corner

The previous parameters are the committed model/params files of ef14cf9. A fresh run of that version at typ (`python3 model/blocks.py typ --jobs 1` on ef14cf9, which ran the detector beside one other run) reproduced every figure of the committed typ file except the CPU time, so the committed files stand for the previous version at every corner. This version's parameters come from `make model-params` on 67c7956 (two ngspice runs at a time). All runs are on the schematic with the mux block as extracted.

### DAC skew at 50% duty

| corner | code | previous (ps) | this version (ps) | reference (ps) | this version less reference (ps) |
|---|---|---|---|---|---|
| typ | 0 | -36.21 | -38.54 | -38.61 | +0.069 |
| typ | 64 | -17.08 | -18.00 | -18.09 | +0.083 |
| typ | 192 | +17.11 | +18.04 | +18.08 | -0.033 |
| typ | 255 | +36.08 | +38.34 | +38.38 | -0.041 |
| slow | 0 | -40.43 | -41.80 | -41.91 | +0.106 |
| slow | 64 | -19.79 | -20.62 | -20.68 | +0.051 |
| slow | 192 | +19.90 | +20.81 | +20.74 | +0.066 |
| slow | 255 | +40.02 | +41.77 | +41.71 | +0.060 |
| slow_cold | 0 | -41.67 | -45.23 | -45.22 | -0.004 |
| slow_cold | 64 | -20.40 | -22.07 | -22.10 | +0.034 |
| slow_cold | 192 | +20.52 | +22.18 | +22.17 | +0.009 |
| slow_cold | 255 | +41.78 | +45.05 | +45.08 | -0.025 |
| fast | 0 | -32.93 | -35.04 | -35.15 | +0.112 |
| fast | 64 | -15.30 | -16.05 | -16.16 | +0.111 |
| fast | 192 | +15.35 | +16.12 | +16.24 | -0.118 |
| fast | 255 | +32.75 | +34.67 | +34.78 | -0.108 |

### Duty runs and shares

| corner | duty, code | previous (ps) | this version (ps) | reference (ps) | share: previous, this version, reference |
|---|---|---|---|---|---|
| typ | 45%, 192 | +2.54 | +3.54 | +3.59 | 1.1653, 1.1603, 1.1592 |
| typ | 55%, 64 | -2.60 | -3.52 | -3.59 | 1.1586, 1.1586, 1.1601 |
| slow | 45%, 192 | +4.33 | +5.21 | +5.23 | 1.2454, 1.2478, 1.2410 |
| slow | 55%, 64 | -4.29 | -5.20 | -5.21 | 1.2406, 1.2344, 1.2375 |
| slow_cold | 45%, 192 | +5.05 | +6.54 | +6.59 | 1.2379, 1.2512, 1.2463 |
| slow_cold | 55%, 64 | -5.06 | -6.65 | -6.64 | 1.2274, 1.2333, 1.2370 |
| fast | 45%, 192 | +1.60 | +2.27 | +2.45 | 1.0999, 1.1081, 1.1029 |
| fast | 55%, 64 | -1.48 | -2.32 | -2.31 | 1.1058, 1.0982, 1.1077 |

The previous skews were short by 3.5 to 8% and the duty runs by 0.8 to 1.6 ps, which the note on bias settling explains. The shares moved by less than 0.014, because both runs of a pair were short alike.

### Residual at the balance code

The residual runs are at the code where this version's clock-path model balances at 45% duty, and at typ also at code 184. They are this version's `residual_dcd_ps()` on 67c7956, the previous version's `clock_run()` on ef14cf9 and a reference run at a 1 ps step, all at 45%:

| corner | code | previous (ps) | this version (ps) | reference (ps) |
|---|---|---|---|---|
| typ | 179 | -0.95 | -0.19 | -0.20 |
| typ | 184 | +0.40 | +1.22 | +1.22 |
| slow | 176 | -0.80 | -0.14 | -0.13 |
| slow_cold | 173 | -1.25 | -0.21 | -0.18 |
| fast | 183 | -0.65 | +0.06 | +0.09 |

### Detector, pulses and swing

| corner | detector figures | largest difference of the pulses (mV), main peak (mV) | mux to pad, previous and this version (ps) | swing, previous and this version (mV) |
|---|---|---|---|---|
| typ | identical | 0.0000, 113.1 | 18.58, 18.58 | 293.9, 292.6 |
| slow | identical | 0.0000, 125.3 | 22.15, 22.15 | 298.1, 296.0 |
| slow_cold | identical | 0.0000, 104.3 | 19.63, 19.63 | 286.1, 285.5 |
| fast | identical | 0.0000, 98.4 | 15.62, 15.62 | 285.1, 283.6 |

## Model bench at typ

`signoff sim signoff/casel.toml model --corner typ` on 4aac9bc made its block runs again (the same parameters as the committed typ file, to every printed digit) and gave the figures below. For the previous column the same model bench steps of bench/lane.py ran on 4aac9bc with the committed typ file of ef14cf9 in place of the block runs and the residual run of ef14cf9.

| figure | previous | this version |
|---|---|---|
| model's balance code at 45% and the DCD it predicts there | 182, -0.128 ps | 179, -0.120 ps |
| codes proposed by the model | pre 5, post 43 | pre 5, post 43 |
| codes at ready | dcc_code 183, ffe_pre 5, ffe_post 43, tx_en 1 | dcc_code 180, ffe_pre 5, ffe_post 43, tx_en 1 |
| residual DCD at that code | +0.116 ps | +0.085 ps |
| eye width at 1e-12 (model_eye_width, at least 0.3 UI) | 0.6456 UI | 0.6461 UI |
| eye height at 1e-12 | 100.81 mV | 100.79 mV |
| latency spread over 20 resets (latency_repeat, at most 0) | 0 UI | 0 UI |
| block_cpu_s, residual_cpu_s, cpu_s of the bench | | 521.5 s, 31.9 s, 623.3 s (9 min 14 s of wall time) |

The eye rates are estimates with 0.5 ps rms random jitter and no other noise. The previous version's residual run carried the same error as its DAC skews, so each version's loop ends where its own residual is small. Near code 183 the settled DAC moves by about 0.28 ps a code, so the previous version's code would leave about +0.9 ps of DCD on the settled clock path. The logic's bench (`signoff sim signoff/casel.toml logic`), which reads the committed parameter files, passed with the remade files (0 failures, 0 unknown outputs after reset).

## CPU

Every CPU figure here was taken on the 8-core machine while other simulations ran on it (load average 7 to 11), so it runs high and varies by a quarter or more from run to run. Time points and Newton iterations do not depend on the load.

Both versions' clock-path, driver and residual runs, one after the other at typ with the load near 9.5 (the residual at code 179):

| runs | previous: simulated, time points, CPU | this version: simulated, time points, CPU |
|---|---|---|
| clock path | 6 runs of 1.52 ns, 9,988 points, 32,273 iterations, 225.0 s | 1 run of 7.35 ns, 2,973 points, 11,991 iterations, 89.3 s |
| driver | 3 runs of 10 ns, 6,063 points, 52.1 s | the same runs, 55.4 s |
| residual | 1.52 ns, 1,672 points, 5,404 iterations, 44.2 s | 2.6 ns, 1,055 points, 4,273 iterations, 33.9 s |
| total | 321.3 s | 178.6 s |

The clock-path run takes 11,580 to 15,663 Newton iterations at the four corners. Each point takes 4 to 5 iterations at the 2.5 ps step against 3.2 at 1 ps, so the CPU falls by less than the time points. The driver runs cost the same whether every node is saved or only the pads and receiver pins (three pairs of runs side by side, 16 to 19 s each), and KLU did not speed them up either (two pairs).

`make model-params` on 67c7956, two ngspice runs at a time, 28 minutes of wall time in all:

| corner | clock path (CPU s) | driver, three runs (CPU s) | detector (CPU s) | block_cpu_s |
|---|---|---|---|---|
| typ | 67.6 | 50.9 | 422.2 | 540.7 |
| slow | 73.3 | 41.8 | 428.8 | 543.9 |
| slow_cold | 77.5 | 43.3 | 393.1 | 513.9 |
| fast | 101.0 | 48.8 | 409.9 | 559.7 |

With the cheaper detector deck (the detector bench's own change) the block runs come to 221 to 239 CPU s a corner, within the 250 s aimed for. These are `make model-params` on 4db0f87, two ngspice runs at a time, at a load of 3 to 5 on 8 cores, 8.6 minutes of wall time for the four corners, and they made the committed parameter files:

| corner | clock path (CPU s) | driver, three runs (CPU s) | detector (CPU s) | block_cpu_s |
|---|---|---|---|---|
| typ | 77.1 | 46.3 | 97.9 | 221.3 |
| slow | 74.6 | 45.0 | 105.4 | 225.0 |
| slow_cold | 90.0 | 42.3 | 107.0 | 239.3 |
| fast | 91.5 | 42.6 | 96.5 | 230.6 |

Against the parameters above, only the detector's figures move: its trips by 0.016 to 0.047 ps, its settling by up to 0.085 ns and its ripple by up to 2%.

The detector run sets the wall time: the clock-path and driver runs end about 2 minutes into the 7 minutes of the detector run, so a bench runs two ngspice processes for about 2 minutes and one for the rest, and one more for the residual run after the bring-up. With the detector run of today (the deck of ef14cf9) the block runs and the residual come to 545 to 605 CPU s a corner under this load. With a detector run of 120 s they would come to 270 to 315 s under this load. When the committed parameters of ef14cf9 were made, the previous version's clock-path, driver and residual runs took about 224 s (164.5 s, 29.1 s and 25 to 35 s) against 321 s in the pair above, and at that speed this version's would take about 125 s, or about 245 s with a detector run of 120 s.

## Clock-path runs with the tail fingers folded

The extracted mux block draws each tail current source as separate 4 um fingers, 201 sg13_lv instances in 11 groups. The clock-path run and the residual run now take the cells with the parallel fingers of each MOS folded into one instance with m, written into their run folder, as the clock-path bench does (see the note on the clock-path bench cost, cost of a simulated nanosecond). The netlist that signoff gives stays as it is. The detector and driver decks hold no mux block and take the netlist as given.

We ran `python3 model/blocks.py typ --jobs 2` on 27220e2 and on 4933f37 into two folders, one after the other, on the schematic cells with the mux block extracted, at a load of 1.9 to 3.6 on 8 cores. In each folder we then made the residual run at code 180 and 45% duty as the model bench does after the bring-up, the two side by side.

- Every parameter agrees to the last digit of the parameter file, and both runs agree with the committed typ file apart from the CPU times.
- The clock-path run took 2,973 time points and 11,991 Newton iterations in both, and its tap waveforms agree to 1e-10 V, the last digit that ngspice writes. The driver pulses are identical.
- The residual run took 1,055 time points and 4,262 iterations in both. Its DCD is 0.0848496 ps against 0.0848495 ps, a difference of 3e-8 ps that comes from that last written digit.

| version | clock path (CPU s) | driver, three runs (CPU s) | detector (CPU s) | block_cpu_s | wall time | residual (CPU s) |
|---|---|---|---|---|---|---|
| 27220e2, fingers as extracted | 70.8 | 43.8 | 92.6 | 207.2 | 1 min 56 s | 31.3 |
| 4933f37, fingers folded | 42.8 | 42.9 | 94.1 | 179.8 | 1 min 35 s | 17.9 |

A Newton iteration of the clock-path run costs 3.6 ms against 5.9 ms. The 2.3 ms saved come to 12 us for each of the 190 instances folded away, near the 13 us that an sg13_lv PSP instance costs. The block runs come to 13% less CPU, because the detector and driver runs do not change. Before, the clock-path and driver runs in turn outlasted the detector run, and now the detector run sets the wall time.

## Driver runs from the output muxes

Each driver run now takes its taps from copies of the output muxes of the schematic mux block (spice/mux_block.sp), the main mux for main and the tap mux for pre and post, in place of the ideal CML sources of before. The extracted netlist of the mux block is flat, so its output stage cannot be instanced alone, and the schematic block has the same stage. model/blocks.py copies the three nested cells out of the schematic into each run folder under the names stage_mux_main, stage_mux_tap and stage_mux_clockside. Each copy has its select held on its a side from a static source one Vbe below the clock buffer's levels behind 10 ohm, and its a input comes from a latch-like source: 250 ohm from vcc less 25 mV, a 250 mV swing and 15 ps 20-80 edges. The b inputs stay low. The tap under test goes high for one UI, the others stay low. The parameter files say so in their source line.

The copies bring two changes that the ideal sources hid. The tap muxes load their outputs with 200 ohm where the old sources had 110 ohm, and the real stage's output crosses its midpoint about 8.5 ps after its input on the rising edge and 5 ps after it on the falling one, so its pulse is 3.5 ps shorter than the UI (a hand run of the three driver runs of a05758a's deck at typ). Each tap's slot now starts where its own mux output crosses half its pulse height, so the three taps stay lined up at the mux outputs as the clock lines them, and the mux-to-pad delay is read from the main mux's output.

## Tail law

The pulses are kept to 9.3 ns into the run, about 68 UI after the main cursor's peak (see the note on the driver tail for why not to 10 ns). Beyond that each tap's pulse follows

    h(t) = A ((t - t_peak) / UI)^-p exp(-(t - t_end) / T)

with t from the slot start, t_peak the main cursor's peak and t_end the end of the kept pulse. A and p are a least-squares fit of log |h| against log k over the last 1.5 ns kept (44 to 68 UI after the peak). The cutoff T is then set so that the law's pulse, summed at whole UI beyond t_end, takes the step from its value at t_end to its final value. The fit stops the run with an error when the part starts less than 40 UI after the peak, changes sign, scatters by more than 0.05 in log about the power law, falls outside k^-1.05 to k^-4, or when the final value lies behind the step or beyond what the uncut power law carries.

The final value is the step at t_end divided by one minus the share of the fitted channel's step still to come at t_end. That share comes from the fitted channel's SDD21 (the passive fit and the lossless lines of model/channel.py) by an inverse FFT on a 1 MHz grid to 40 GHz, with the channel's step laid on the main tap's step where each reaches half its final value. At every corner it is 6.56%. The operating point of the same deck with the tap under test's input held high was tried first as the anchor and failed, because the limiting stages' DC step lies 9 to 13% above the final value that their 1-UI pulses sum to (see the note on the driver tail). Each parameter file keeps that operating point beside the law as `operating_point`.

The model extends each step along the law and adds the cursors of the 4,000 bits before its table to the ISI as a Gaussian of their variance (see the link model).

## Check against the fitted channel

`python3 model/tail.py model/params/*.json` compares each tap's law with the fitted channel's step from t_end to 3 us. The channel's share still to come, on a 200 kHz grid, is scaled to the step's distance from its final value at t_end, and the table gives the largest difference between the two steps as a share of the final value. The figures are from the parameter files that `make model-params` made on b4c7ca3 (schematic cells, the mux block extracted).

| corner | tap | p | T (ns) | largest difference (% of the final value) |
|---|---|---|---|---|
| typ | main, pre, post | 1.496, 1.496, 1.495 | 270.8, 268.2, 271.4 | 0.127, 0.125, 0.128 |
| slow | main, pre, post | 1.526, 1.214, 1.378 | 575.2, 22.6, 62.5 | 0.288, 1.164, 0.535 |
| slow_cold | main, pre, post | 1.495, 1.493, 1.494 | 272.4, 263.5, 269.7 | 0.129, 0.122, 0.128 |
| fast | main, pre, post | 1.495, 1.495, 1.495 | 264.4, 261.2, 264.0 | 0.122, 0.119, 0.122 |

What the law leaves out stays under 1% of the step everywhere except pre at slow, at 1.16%. At slow every driver run carries a drift that does not depend on the pulse: the pads move by about 63 uV between 3 and 9 ns into the run, and the receiver pins bend from 9.4 ns. The ideal-source deck of d637bda shows the same drift at slow (one run of its main tap by hand, 46 uV at the pads at 5 ns and 63 uV at 9 ns). It is small against main's tail, but pre's tail at the end of the fit is about 20 uV, so its fitted exponent falls to 1.21. We did not find its cause.

## Parameters at every corner

The previous parameters are the committed files of d637bda (ideal sources, runs to 10 ns, no tail law). This version's are from `make model-params` on b4c7ca3, two ngspice runs at a time. The clock-path and detector figures are the same in both to the last digit, and only their CPU times differ. The previous step is taken at the 10 ns end of its runs, this version's at 9.3 ns.

| corner | main peak, previous and this version (mV) | pre and post peaks, previous; this version (mV) | main step at the run's end, previous and this version (mV) | main final value (mV) | main operating point (mV) | mux to pad, previous and this version (ps) | load_to_pad_ui, previous and this version |
|---|---|---|---|---|---|---|---|
| typ | 113.1, 108.8 | -9.20 and -25.33; -8.70 and -24.01 | 283.2, 266.6 | 285.3 | 311.7 | 18.58, 17.34 | 16.977, 16.957 |
| slow | 125.3, 118.9 | -10.28 and -28.24; -9.62 and -26.54 | 308.2, 285.3 | 305.4 | 338.4 | 22.15, 21.45 | 17.034, 17.023 |
| slow_cold | 104.3, 100.2 | -8.45 and -23.34; -7.97 and -22.06 | 260.6, 245.2 | 262.4 | 287.5 | 19.63, 18.38 | 16.994, 16.974 |
| fast | 98.4, 95.1 | -7.99 and -22.01; -7.63 and -21.03 | 251.1, 237.8 | 254.5 | 278.3 | 15.62, 13.97 | 16.930, 16.904 |

The real stage lowers the main peak by 3.4 to 5.1% and the taps' peaks by 4.5 to 6.4%. The mux-to-pad delay is now read from the mux output rather than from the ideal source's ramp, which takes 0.7 to 1.7 ps off it.

The parameter files were remade on cb8d8f4 (`python3 model/blocks.py CORNER --jobs 2` at typ and
fast, `--jobs 1` at slow and slow_cold, beside other runs), after the DCC DAC's elements got a
bias of their own (f9b1e68) and the clock tree's SR trim went to 14 fF (224c48e). The pulses,
the detector's gain and trips and the tail laws are unchanged. The DAC's code 0 and code 255 now
give -39.70 and +39.08 ps at typ, -37.13 and +36.94 at slow, -36.94 and +36.25 at slow_cold and
-44.58 and +44.24 at fast (schematic, mux block extracted), against -35.04 to -45.23 and +34.67
to +45.05 ps before, so the range no longer follows the rppd corner. The model clock deck runs
on Sparse since that commit. KLU found no operating point at fast once each lumped flop clock
pair hung from an npn, and at typ the two solvers give the same parameters to every printed
digit (block runs of `signoff sim signoff/casel.toml lane --corner typ` on 747a4af, KLU,
against the remade file). block_cpu_s was 181.6 s at typ, 168.5 at slow, 159.4 at slow_cold
and 190.6 at fast.

## CPU of the driver runs

`make model-params` on b4c7ca3, two ngspice runs at a time, at a load of 4.4 to 6 on 8 cores, 9 minutes of wall time for the four corners:

| corner | clock path (CPU s) | driver, three runs (CPU s) | detector (CPU s) | block_cpu_s |
|---|---|---|---|---|
| typ | 46.2 | 63.8 | 98.4 | 208.4 |
| slow | 50.5 | 93.9 | 124.1 | 268.5 |
| slow_cold | 57.5 | 75.9 | 117.0 | 250.4 |
| fast | 62.6 | 69.9 | 119.4 | 251.9 |

The block runs in that run are over the 250 s aimed for at slow, slow_cold and fast, while the model bench at slow gave 181.1 s (below). The output mux copies add 56 npn to each run, 40 of them the main mux's clock emitters, and the operating point adds about 760 Newton iterations. A main-tap run at slow took 28.3 CPU s against 16.3 s for the ideal-source deck of d637bda, the two side by side, both with 2,021 time points. We tried two cheaper copies and kept neither. With each clock side of the main mux as one npn with m=20 the run took 18.1 s, but the pulse's sum moved by 0.5%, and with only the idle side folded (in a 9.4 ns run without the operating point) the level of every slow run after 4 ns moved by 79 uV, which stopped the main tap's fit.


## Eye with the new pulses and the tail law

The statistical eye at 1e-12 with 0.5 ps rms random jitter, at pre 6 and post 44 and no DCD, from `statistical_eye()` in model/link.py on 3fa5596 with each corner's parameter files: the previous files of d637bda, this version's with the tail laws set to nothing (the step held at its value at 9.3 ns), and this version's as committed. These are model figures.

| corner | previous (UI, mV) | this version without the tail law (UI, mV) | this version (UI, mV) |
|---|---|---|---|
| typ | 0.6548, 95.76 | 0.6553, 93.58 | 0.6546, 93.27 |
| slow | 0.6369, 101.71 | 0.6364, 98.79 | 0.6363, 98.55 |
| slow_cold | 0.6521, 86.42 | 0.6515, 86.73 | 0.6508, 86.47 |
| fast | 0.6643, 86.22 | 0.6706, 83.68 | 0.6700, 83.48 |

The tail law takes 0.2 to 0.3 mV and at most 0.0007 UI off the eye. At these codes the pre and post taps' tails cancel most of main's, so the far cursors' sum has a sigma of 0.28 mV at typ, against 1.23 mV with main alone at 128 units. Most of the change from the previous files comes from the real output muxes.

## Model bench at slow

`signoff sim signoff/casel.toml model --corner slow` on 3fa5596 (folder build/signoff/casel.sim.model/spec/model/slow, schematic cells with the mux block as signoff gives it) made its block runs again, with the same pulses as the committed slow file to every digit, and gave:

| figure | value |
|---|---|
| model's balance code at 45% and the DCD it predicts there | 176, +0.032 ps |
| codes proposed by the model | pre 6, post 44 |
| codes at ready | dcc_code 176, ffe_pre 6, ffe_post 44, tx_en 1 |
| residual DCD at that code | -0.143 ps |
| eye width at 1e-12 (model_eye_width, at least 0.3 UI) | 0.6348 UI, met |
| eye height at 1e-12 | 98.52 mV |
| latency spread over 20 resets (latency_repeat, at most 0) | 0 UI, met |
| block_cpu_s (clock path, detector, driver runs), residual_cpu_s, cpu_s of the bench | 181.1 s (34.9, 80.7, 65.5 s), 18.1 s, 269.5 s (2 min 54 s of wall time, load 5.3 to 5.9) |

The bench's block runs at slow came to 181.1 CPU s against 268.5 s in `make model-params` a quarter of an hour earlier, with the same decks, so the CPU figures of this document vary with the machine's load by half or more.
