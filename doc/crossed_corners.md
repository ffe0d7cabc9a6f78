# Crossed corners

The six crossings in tests/cases/crossed_corners.toml put the MOS process, the two supplies and the temperature against the resistor, capacitor and HBT corners in combinations that the locked corners do not reach. Each of our blocks' shortest benches runs once at each crossing, by hand and outside CI. Every figure comes from transistor runs. The cells column of the bench table, and the text of the start-up section, give the commit of the cells and say whether the mux block was extracted from its layout or taken from its schematic.

| crossing | MOS | vdd (V) | vcc (V) | temperature (C) | res, cap, hbt |
|---|---|---|---|---|---|
| slow_cold_high | ss | 1.26 | 2.625 | -20 | wcs, wcs, wcs |
| fast_hot_low | ff | 1.14 | 2.375 | 85 | bcs, bcs, bcs |
| fastmos_slowpass_cold | ff | 1.26 | 2.625 | -20 | wcs, wcs, wcs |
| fastmos_slowpass_hot | ff | 1.14 | 2.375 | 85 | wcs, wcs, wcs |
| slowmos_fastpass_hot | ss | 1.14 | 2.375 | 85 | bcs, bcs, bcs |
| slowmos_fastpass_cold | ss | 1.26 | 2.625 | -20 | bcs, bcs, bcs |

The SR load and CML core rows ran on the cells of commit 691c62a, with the mux block as extracted from its layout (build/extracted/mux_block.spice, `make extracted`) and every other block from its schematic. The cells of those two benches have not changed since. The SR load row of fastmos_slowpass_cold ran again on commit f9b1e68, with the same cells, to sweep its hold side. The CMOS side rows ran on the cells of commit b2a2c41, and their cells have not changed since. The DCC DAC end point rows ran on commit f9b1e68, with the mux block extracted, and cover the locked corners as well. spice/dcc_buffer.sp has changed since in its comments only.

The runs and what they take:

- SR load: `make -j2 srload`, which runs `python3 bench/srload.py search CORNER` at every locked corner and crossing and writes doc/srload_window.md. A crossing runs once at the centre (build/srload/CROSSING/shift+0), and a side whose raw distance there is under 130 ps is then swept as at a locked corner. A side left unswept passes only with 130 ps of raw distance, because swept margins have come out up to 30 ps under their raw distance. The rows below repeat the figures of that table.
- CMOS side: a wrapper deck.sp in build/crossed/cmos_side/CROSSING that includes the corner header from tools/prepare_run.py, spice/tspc_sr5.sp, spice/div5_cmos.sp, spice/div2_cmos.sp and bench/cmos_side.sp, run as `ngspice -b deck.sp` in that folder. The logic's image comes from `bash tools/build_vvp.sh build/crossed/casel_lane_cosim.vvp` (rtl/ as in commit 29d91f1), linked into each run folder as build/casel_lane_cosim.vvp. The bench holds no kit resistor, capacitor or HBT, so crossings that share the MOS corner, vdd and temperature give the same figures (fast_hot_low and fastmos_slowpass_hot, slow_cold_high and slowmos_fastpass_cold).
- CML core: `make -j2 crossed-cmlcore`, which runs the skew sweep's own rule at sr_skew=0p (corner header, spice/bias.sp, spice/cmos_to_cml.sp, spice/cml_sr5.sp, build/extracted/mux_block.spice, bench/cmlcore.sp) in build/crossed/cmlcore/CROSSING/skew0. The CPU figure is the user time of that run.
- DCC DAC end points: `python3 bench/dac_sweep.py ends build/dac/final_CORNER CORNER`, which runs bench/clockpath.sp with reset_sequence=0 and codes 0, 128 and 255 at 1.5 ns each from 4 ns. The mux branch drives the extracted mux block, with the predrivers and the detector after it, as in the lane. The target is the loop's 25 ps either way. The CPU figure is the user time of the whole command.

| bench | corner | cells | figures | result | run |
|---|---|---|---|---|---|
| SR load, bench/srload.sp | slow_cold_high | 691c62a, mux block extracted | 0 wrong in 70 bits; stream crossing 345 ps before and 219 ps after the load edge; c16 to ck16 257 ps; ck16 to stream 315 to 376 ps; 0 SOA warnings; 497 CPU s | not swept, raw distances over 130 ps | `make -j2 srload` (`python3 bench/srload.py search slow_cold_high`), build/srload/slow_cold_high/shift+0 |
| SR load, bench/srload.sp | fast_hot_low | 691c62a, mux block extracted | 0 wrong in 70 bits; stream crossing 416 ps before and 162 ps after the load edge; c16 to ck16 252 ps; ck16 to stream 269 to 315 ps; 0 SOA warnings; 508 CPU s | not swept, raw distances over 130 ps | `make -j2 srload` (`python3 bench/srload.py search fast_hot_low`), build/srload/fast_hot_low/shift+0 |
| SR load, bench/srload.sp | fastmos_slowpass_cold | f9b1e68 (cells as 691c62a), mux block extracted | 0 wrong in 70 bits at the centre; stream crossing 513 ps before and 73 ps after the load edge; c16 to ck16 204 ps; ck16 to stream 221 to 261 ps; hold margin 50 ps (30 wrong bits in 70 at +100 ps, 0 at +50 ps); 0 SOA warnings; 741, 828 and 706 CPU s | miss, hold 50 ps against 100 | `python3 bench/srload.py search fastmos_slowpass_cold`, build/srload/fastmos_slowpass_cold/shift+0, shift+100, shift+50 |
| SR load, bench/srload.sp | fastmos_slowpass_hot | 691c62a, mux block extracted | 0 wrong in 70 bits; stream crossing 419 ps before and 159 ps after the load edge; c16 to ck16 237 ps; ck16 to stream 271 to 318 ps; 0 SOA warnings; 524 CPU s | not swept, raw distances over 130 ps | `make -j2 srload` (`python3 bench/srload.py search fastmos_slowpass_hot`), build/srload/fastmos_slowpass_hot/shift+0 |
| SR load, bench/srload.sp | slowmos_fastpass_hot | 691c62a, mux block extracted | 0 wrong in 70 bits; stream crossing 174 ps before and 371 ps after the load edge; c16 to ck16 334 ps; ck16 to stream 397 to 476 ps; 0 SOA warnings; 545 CPU s | not swept, raw distances over 130 ps | `make -j2 srload` (`python3 bench/srload.py search slowmos_fastpass_hot`), build/srload/slowmos_fastpass_hot/shift+0 |
| SR load, bench/srload.sp | slowmos_fastpass_cold | 691c62a, mux block extracted | 0 wrong in 70 bits; stream crossing 331 ps before and 235 ps after the load edge; c16 to ck16 284 ps; ck16 to stream 312 to 372 ps; 0 SOA warnings; 633 CPU s | not swept, raw distances over 130 ps | `make -j2 srload` (`python3 bench/srload.py search slowmos_fastpass_cold`), build/srload/slowmos_fastpass_cold/shift+0 |
| CMOS side, bench/cmos_side.sp | slow_cold_high | b2a2c41, schematic | 0 order errors in 350 stream bits; 0 PRBS7 errors in 350; ld320 rises 220 ps and falls 299 ps after ck; ck to stream 343 ps; vdd current 3.44 mA; 0 SOA warnings | pass | `ngspice -b deck.sp` (wrapper: corner header, tspc_sr5, div5_cmos, div2_cmos, bench/cmos_side.sp), build/crossed/cmos_side/slow_cold_high |
| CMOS side, bench/cmos_side.sp | fast_hot_low | b2a2c41, schematic | 0 order errors in 350 stream bits; 0 PRBS7 errors in 350; ld320 rises 191 ps and falls 263 ps after ck; ck to stream 293 ps; vdd current 3.32 mA; 0 SOA warnings | pass | `ngspice -b deck.sp` (wrapper: corner header, tspc_sr5, div5_cmos, div2_cmos, bench/cmos_side.sp), build/crossed/cmos_side/fast_hot_low |
| CMOS side, bench/cmos_side.sp | fastmos_slowpass_cold | b2a2c41, schematic | 0 order errors in 350 stream bits; 0 PRBS7 errors in 350; ld320 rises 155 ps and falls 216 ps after ck; ck to stream 242 ps; vdd current 3.64 mA; 0 SOA warnings | pass | `ngspice -b deck.sp` (wrapper: corner header, tspc_sr5, div5_cmos, div2_cmos, bench/cmos_side.sp), build/crossed/cmos_side/fastmos_slowpass_cold |
| CMOS side, bench/cmos_side.sp | fastmos_slowpass_hot | b2a2c41, schematic | 0 order errors in 350 stream bits; 0 PRBS7 errors in 350; ld320 rises 191 ps and falls 263 ps after ck; ck to stream 293 ps; vdd current 3.32 mA; 0 SOA warnings | pass | `ngspice -b deck.sp` (wrapper: corner header, tspc_sr5, div5_cmos, div2_cmos, bench/cmos_side.sp), build/crossed/cmos_side/fastmos_slowpass_hot |
| CMOS side, bench/cmos_side.sp | slowmos_fastpass_hot | b2a2c41, schematic | 0 order errors in 350 stream bits; 0 PRBS7 errors in 350; ld320 rises 283 ps and falls 382 ps after ck; ck to stream 432 ps; vdd current 3.12 mA; 0 SOA warnings | pass | `ngspice -b deck.sp` (wrapper: corner header, tspc_sr5, div5_cmos, div2_cmos, bench/cmos_side.sp), build/crossed/cmos_side/slowmos_fastpass_hot |
| CMOS side, bench/cmos_side.sp | slowmos_fastpass_cold | b2a2c41, schematic | 0 order errors in 350 stream bits; 0 PRBS7 errors in 350; ld320 rises 220 ps and falls 299 ps after ck; ck to stream 343 ps; vdd current 3.44 mA; 0 SOA warnings | pass | `ngspice -b deck.sp` (wrapper: corner header, tspc_sr5, div5_cmos, div2_cmos, bench/cmos_side.sp), build/crossed/cmos_side/slowmos_fastpass_cold |
| CML core, bench/cmlcore.sp, centre skew | slow_cold_high | 691c62a, mux block extracted | wrong main, pre, post 0, 0, 0 in 100 UI each; smallest sample 145 mV; 0 SOA warnings; 117 CPU s | pass | `make -j2 crossed-cmlcore` (the skew sweep's rule, sr_skew=0p), build/crossed/cmlcore/slow_cold_high/skew0 |
| CML core, bench/cmlcore.sp, centre skew | fast_hot_low | 691c62a, mux block extracted | wrong main, pre, post 0, 0, 0 in 100 UI each; smallest sample 158 mV; 0 SOA warnings; 115 CPU s | pass | `make -j2 crossed-cmlcore` (the skew sweep's rule, sr_skew=0p), build/crossed/cmlcore/fast_hot_low/skew0 |
| CML core, bench/cmlcore.sp, centre skew | fastmos_slowpass_cold | 691c62a, mux block extracted | wrong main, pre, post 0, 0, 0 in 100 UI each; smallest sample 151 mV; 0 SOA warnings; 188 CPU s | pass | `make -j2 crossed-cmlcore` (the skew sweep's rule, sr_skew=0p), build/crossed/cmlcore/fastmos_slowpass_cold/skew0 |
| CML core, bench/cmlcore.sp, centre skew | fastmos_slowpass_hot | 691c62a, mux block extracted | wrong main, pre, post 0, 0, 0 in 100 UI each; smallest sample 117 mV; 0 SOA warnings; 157 CPU s | pass | `make -j2 crossed-cmlcore` (the skew sweep's rule, sr_skew=0p), build/crossed/cmlcore/fastmos_slowpass_hot/skew0 |
| CML core, bench/cmlcore.sp, centre skew | slowmos_fastpass_hot | 691c62a, mux block extracted | wrong main, pre, post 0, 0, 0 in 100 UI each; smallest sample 150 mV; 0 SOA warnings; 145 CPU s | pass | `make -j2 crossed-cmlcore` (the skew sweep's rule, sr_skew=0p), build/crossed/cmlcore/slowmos_fastpass_hot/skew0 |
| CML core, bench/cmlcore.sp, centre skew | slowmos_fastpass_cold | 691c62a, mux block extracted | wrong main, pre, post 0, 0, 0 in 100 UI each; smallest sample 176 mV; 0 SOA warnings; 288 CPU s | pass | `make -j2 crossed-cmlcore` (the skew sweep's rule, sr_skew=0p), build/crossed/cmlcore/slowmos_fastpass_cold/skew0 |
| DCC DAC end points, bench/clockpath.sp | typ | f9b1e68, mux block extracted | code 0 -37.08 ps, code 128 -0.05 ps, code 255 +36.70 ps; reach 36.70 ps; 0 SOA warnings; 413 CPU s | pass | `python3 bench/dac_sweep.py ends build/dac/final_typ typ`, build/dac/final_typ/ends |
| DCC DAC end points, bench/clockpath.sp | slow | f9b1e68, mux block extracted | code 0 -34.65 ps, code 128 -0.04 ps, code 255 +34.29 ps; reach 34.29 ps; 0 SOA warnings; 375 CPU s | pass | `python3 bench/dac_sweep.py ends build/dac/final_slow slow`, build/dac/final_slow/ends |
| DCC DAC end points, bench/clockpath.sp | slow_cold | f9b1e68, mux block extracted | code 0 -34.48 ps, code 128 -0.05 ps, code 255 +34.13 ps; reach 34.13 ps; 0 SOA warnings; 451 CPU s | pass | `python3 bench/dac_sweep.py ends build/dac/final_slow_cold slow_cold`, build/dac/final_slow_cold/ends |
| DCC DAC end points, bench/clockpath.sp | fast | f9b1e68, mux block extracted | code 0 -41.66 ps, code 128 -0.05 ps, code 255 +41.22 ps; reach 41.22 ps; 0 SOA warnings; 504 CPU s | pass | `python3 bench/dac_sweep.py ends build/dac/final_fast fast`, build/dac/final_fast/ends |
| DCC DAC end points, bench/clockpath.sp | slow_cold_high | f9b1e68, mux block extracted | code 0 -40.69 ps, code 128 -0.05 ps, code 255 +40.25 ps; reach 40.25 ps; 0 SOA warnings; 466 CPU s | pass | `python3 bench/dac_sweep.py ends build/dac/final_slow_cold_high slow_cold_high`, build/dac/final_slow_cold_high/ends |
| DCC DAC end points, bench/clockpath.sp | fast_hot_low | f9b1e68, mux block extracted | code 0 -33.20 ps, code 128 -0.05 ps, code 255 +32.87 ps; reach 32.87 ps; 0 SOA warnings; 379 CPU s | pass | `python3 bench/dac_sweep.py ends build/dac/final_fast_hot_low fast_hot_low`, build/dac/final_fast_hot_low/ends |
| DCC DAC end points, bench/clockpath.sp | fastmos_slowpass_cold | f9b1e68, mux block extracted | code 0 -50.57 ps, code 128 -0.06 ps, code 255 +50.00 ps; reach 50.00 ps; 0 SOA warnings; 393 CPU s | pass | `python3 bench/dac_sweep.py ends build/dac/final_fastmos_slowpass_cold fastmos_slowpass_cold`, build/dac/final_fastmos_slowpass_cold/ends |
| DCC DAC end points, bench/clockpath.sp | fastmos_slowpass_hot | f9b1e68, mux block extracted | code 0 -41.50 ps, code 128 -0.05 ps, code 255 +41.06 ps; reach 41.06 ps; 0 SOA warnings; 336 CPU s | pass | `python3 bench/dac_sweep.py ends build/dac/final_fastmos_slowpass_hot fastmos_slowpass_hot`, build/dac/final_fastmos_slowpass_hot/ends |
| DCC DAC end points, bench/clockpath.sp | slowmos_fastpass_hot | f9b1e68, mux block extracted | code 0 -27.68 ps, code 128 -0.04 ps, code 255 +27.41 ps; reach 27.41 ps; 0 SOA warnings; 358 CPU s | pass | `python3 bench/dac_sweep.py ends build/dac/mend3_slowmos_fastpass_hot slowmos_fastpass_hot`, build/dac/mend3_slowmos_fastpass_hot/ends |
| DCC DAC end points, bench/clockpath.sp | slowmos_fastpass_cold | f9b1e68, mux block extracted | code 0 -33.48 ps, code 128 -0.04 ps, code 255 +33.15 ps; reach 33.15 ps; 0 SOA warnings; 391 CPU s | pass | `python3 bench/dac_sweep.py ends build/dac/final_slowmos_fastpass_cold slowmos_fastpass_cold`, build/dac/final_slowmos_fastpass_cold/ends |

Every CMOS side and CML core run passes. The SR load's centre figures at the crossings agree within 1 ps with the runs on the schematic mux block of b2a2c41, because the mux block is only the shift registers' load in that bench. At every crossing the centre run loads every bit right with more than 100 ps between the last stream crossing and the load edge. At fastmos_slowpass_cold the next stream crossing comes only 73 ps after the load edge, and the hold sweep there gives 50 ps, with 30 wrong bits in 70 at 100 ps, as at fast. That crossing misses its hold side.

The CML core's smallest sample fell from 263 to 302 mV on the schematic mux block of b2a2c41 to 117 to 176 mV on the extracted block, with no wrong bit. The skew sweep on the extracted block shows the same fall at fast and slow_cold (doc/skew_sweep.md). The bench samples the mux outputs at a fixed phase of the mux clock (1,590 ps plus whole UI), which was set on the first mux block. We have not checked where that phase falls in the mended block's eye, so the smallest sample says little about the eye's opening.

With the lane's clock load and its elements on a bias of their own (f9b1e68), the DAC reaches 25 ps either way at every locked corner and crossing, from 27.41 ps at slowmos_fastpass_hot to 50.00 ps at fastmos_slowpass_cold. The old rows, with the copy of the mux block's clock buffer from before its mend, gave 23.57 ps at slowmos_fastpass_hot. The reach is still smallest with bcs resistors and capacitors and ss MOS at 85 C, but slow now reaches 1.25 times as far as slowmos_fastpass_hot, against 1.46 with the elements on vbn (doc/notes/clock-dac-reach-spread.md). The reach now grows with vcc and with cap_cmim, and fastmos_slowpass_cold, which has both high, reaches furthest. The range at slow is 68.94 ps, against 71.56 ps in the sweep of every code at slow before the change, whose largest step was 0.367 ps. A sweep of every code at slow on these cells (747a4af) gives a largest step of 0.324 ps, monotonic (doc/notes/clock-dac-reach-spread.md).

## Bias and start-up

`make -j2 startup-corners` runs bench/startup.py at every locked corner and crossing, once with rst_n held for the whole 4 ns (held_CORNER) and once with rst_n released at 2 ns (released_CORNER). The whole lane is the load of the bias, with the driver enabled on tx_en and the detector's strobe and swap held low. The bench takes every block from its schematic, the mended mux block and the detector included, because it places its current probes by device name and the extracted mux block keeps no device names. These runs are on the cells of commit 751a145 and ran in an export of that commit (git archive into build/long/head751), so every run folder below lies under build/long/head751/.

Every probed tail must stay within 2% of its final current from 2 ns after the 100 ps supply ramp on. The settling times come from the held runs, where only the bias moves, and the cascode bases of the CMOS-to-CML converter and of the reset synchroniser settle to 1%. Vce is read on every npn of the lane from the end of the ramp on (devices named below the lane instance), SOA warnings are ngspice's operating-area lines after the ramp, and vbn and the currents are means over the last 8 GHz period. A row passes when every tail settles in time and neither run has a warning. CPU is the bench's own figure for each ngspice run.

Locked corners:

| corner | worst tail settle (ns) | converter base settle (ns) | reset-sync base settle (ns) | vbn (mV) | lowest Vce, held and released (V) | highest Vce, held and released (V) | SOA warnings after the ramp, held and released | vcc current, held and released (mA) | vdd current, held and released (mA) | CPU, held and released (s) | result | run |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 0.77 (predriver) | 0.11 | 0.11 | 545 | -0.007 (xdetector.xstraightb), -0.007 (xdetector.xstraightb) | 1.425 (xdcc.xqcn), 1.425 (xdcc.xqcn) | 0, 0 | 115.7, 115.6 | 0.33, 7.40 | 188, 196 | pass | build/startup/held_typ, released_typ |
| slow | 1.77 (mux latch) | 0.75 | 0.10 | 597 | -0.011 (xdetector.xstraightb), -0.011 (xdetector.xstraightb) | 1.330 (xdcc.xqcn), 1.330 (xdcc.xqcn) | 0, 0 | 110.0, 110.0 | 0.25, 2.05 | 160, 160 | pass | build/startup/held_slow, released_slow |
| slow_cold | 1.43 (driver main) | 0.11 | 0.11 | 593 | -0.228 (xdetector.xstraightb), -0.228 (xdetector.xstraightb) | 1.549 (xpdpost.xqn), 1.549 (xpdpost.xqn) | 0, 0 | 106.6, 106.5 | 0.18, 2.26 | 200, 193 | pass | build/startup/held_slow_cold, released_slow_cold |
| fast | 1.66 (driver main) | 0.11 | 0.11 | 496 | -0.005 (xdetector.xstraightb), -0.005 (xdetector.xstraightb) | 1.508 (xdcc.xqcn), 1.508 (xdcc.xqcn) | 0, 0 | 120.9, 121.1 | 0.40, 8.15 | 242, 248 | pass | build/startup/held_fast, released_fast |

Crossings:

| corner | worst tail settle (ns) | converter base settle (ns) | reset-sync base settle (ns) | vbn (mV) | lowest Vce, held and released (V) | highest Vce, held and released (V) | SOA warnings after the ramp, held and released | vcc current, held and released (mA) | vdd current, held and released (mA) | CPU, held and released (s) | result | run |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| slow_cold_high | 1.07 (driver main) | 0.10 | 0.11 | 595 | -0.013 (xdetector.xstraightb), -0.013 (xdetector.xstraightb) | 1.515 (xpdmain.xqn), 1.515 (xpdmain.xqn) | 0, 0 | 115.1, 115.0 | 0.30, 6.42 | 220, 226 | pass | build/startup/held_slow_cold_high, released_slow_cold_high |
| fast_hot_low | 1.09 (mux latch) | 0.11 | 0.11 | 500 | -0.001 (xdetector.xstraightb), -0.001 (xdetector.xstraightb) | 1.334 (xdcc.xqcn), 1.334 (xdcc.xqcn) | 0, 0 | 117.8, 117.7 | 0.36, 8.48 | 185, 177 | pass | build/startup/held_fast_hot_low, released_fast_hot_low |
| fastmos_slowpass_cold | 0.60 (reset synchroniser) | 0.10 | 0.11 | 496 | -0.015 (xdetector.xstraightb), -0.015 (xdetector.xstraightb) | 1.564 (xbias.xsupply), 1.564 (xbias.xsupply) | 0, 0 | 118.6, 118.5 | 0.34, 8.76 | 217, 226 | pass | build/startup/held_fastmos_slowpass_cold, released_fastmos_slowpass_cold |
| fastmos_slowpass_hot | 1.68 (mux latch) | 0.81 | 0.10 | 497 | -0.012 (xdetector.xstraightb), -0.012 (xdetector.xstraightb) | 1.381 (xbias.xsupply), 1.381 (xbias.xsupply) | 0, 0 | 114.0, 114.0 | 0.32, 8.22 | 179, 179 | pass | build/startup/held_fastmos_slowpass_hot, released_fastmos_slowpass_hot |
| slowmos_fastpass_hot | 1.06 (CMOS-to-CML converter) | 0.11 | 0.11 | 599 | -0.001 (xdetector.xstraightb), -0.001 (xdetector.xstraightb) | 1.331 (xdcc.xqcn), 1.331 (xdcc.xqcn) | 0, 0 | 113.7, 113.6 | 0.32, 2.14 | 195, 196 | pass | build/startup/held_slowmos_fastpass_hot, released_slowmos_fastpass_hot |
| slowmos_fastpass_cold | 1.36 (driver main) | 0.11 | 0.11 | 596 | -0.004 (xdetector.xstraightb), -0.004 (xdetector.xstraightb) | 1.545 (xpdpre.xqn), 1.545 (xpdpre.xqn) | 0, 0 | 117.6, 117.5 | 0.34, 6.37 | 278, 290 | pass | build/startup/held_slowmos_fastpass_cold, released_slowmos_fastpass_cold |

Every tail settles within the 2 ns at every corner, and no run has an operating-area warning after the ramp, held or released. The slowest are the mux latch tail at slow (1.77 ns) and at fastmos_slowpass_hot (1.68 ns), and the driver's main tail at fast (1.66 ns), where every tail had settled within 1.01 ns on the cells of b2a2c41. Those three corners keep only 0.23 to 0.34 ns in hand. The converter cascode base is slowest at slow and fastmos_slowpass_hot (0.75 and 0.81 ns). The highest Vce stays under the 1.6 V of the npn model at every corner.

The lowest Vce after the ramp is now on the detector's limiter (xdetector.xstraightb), from -0.228 V at slow_cold to -0.001 V, at the end of the ramp itself (0.10 ns). Its collector comes up through the 5 kohm feed and the 3 kohm load while its base follows the mux block's tap, so for 5 to 21 ps the collector sits below the emitter. In the held runs at slow_cold, typ and fast it passes 0 V by 0.12 ns and 0.4 V by 0.35 ns, and it stays above 0.62 V from 0.5 ns on (v(xlane.xdetector.limitp) less v(xlane.xdetector.straight) in startup.raw).

From 2 ns on, the lowest Vce over every npn of the lane is on an SR select pair (xsrodd.xselect0.xparalleln or xparallelp) at every corner, from 0.241 V (fastmos_slowpass_hot, held) to 0.395 V (slow_cold, released). These figures were read from the same runs' startup.raw with the bench's own Vce reader (bench/measure/netlist.py) started at 2 ns. The main mux data pairs, which sat as low on the cells of b2a2c41, no longer set the lowest Vce. The SR select stage still needs a change of levels to reach the 0.4 V floor.
