# Crossed corners

The six crossings in tests/cases/crossed_corners.toml put the MOS process, the two supplies and the temperature against the resistor, capacitor and HBT corners in combinations that the locked corners do not reach. Each of our blocks' shortest benches ran once at each crossing, by hand and outside CI. Every figure comes from the schematic (transistors).

| crossing | MOS | vdd (V) | vcc (V) | temperature (C) | res, cap, hbt |
|---|---|---|---|---|---|
| slow_cold_high | ss | 1.26 | 2.625 | -20 | wcs, wcs, wcs |
| fast_hot_low | ff | 1.14 | 2.375 | 85 | bcs, bcs, bcs |
| fastmos_slowpass_cold | ff | 1.26 | 2.625 | -20 | wcs, wcs, wcs |
| fastmos_slowpass_hot | ff | 1.14 | 2.375 | 85 | wcs, wcs, wcs |
| slowmos_fastpass_hot | ss | 1.14 | 2.375 | 85 | bcs, bcs, bcs |
| slowmos_fastpass_cold | ss | 1.26 | 2.625 | -20 | bcs, bcs, bcs |

The runs and what they take:

- SR load: `make -j4 srload` with SRLOAD_CELLS unset, which runs `python3 bench/srload.py search CROSSING` once at the centre of each crossing (build/srload/CROSSING/shift+0) and writes doc/srload_window.md. The setup margin is smaller than the raw distance before the load edge, so a raw distance under 100 ps there is a miss. The hold margin can exceed its raw distance, so the hold side stays open. The rows below repeat the centre figures of that table, whose text names the schematics' blobs.
- CMOS side: a wrapper deck.sp in build/crossed/cmos_side/CROSSING that includes the corner header from tools/prepare_run.py, spice/tspc_sr5.sp, spice/div5_cmos.sp, spice/div2_cmos.sp and bench/cmos_side.sp, run as `ngspice -b deck.sp` in that folder. The logic's image comes from `bash tools/build_vvp.sh build/crossed/casel_lane_cosim.vvp`, linked into each run folder as build/casel_lane_cosim.vvp. The bench holds no kit resistor, capacitor or HBT, so crossings that share the MOS corner, vdd and temperature give the same figures (fast_hot_low and fastmos_slowpass_hot, slow_cold_high and slowmos_fastpass_cold).
- CML core: the wrapper of `make skew-sweep` (corner header, spice/bias.sp, spice/cmos_to_cml.sp, spice/cml_sr5.sp, spice/mux_block.sp, sr_skew=0p, bench/cmlcore.sp) in build/crossed/cmlcore/CROSSING, run as `ngspice -b deck.sp` there. The three rows run earlier (slow_cold_high, fastmos_slowpass_cold and fastmos_slowpass_hot) ran again on the current bias, converter and mux block.
- DCC DAC end points: `python3 bench/dac_sweep.py ends build/crossed/dac_CROSSING CROSSING`, which runs bench/clockpath.sp with reset_sequence=0 and codes 0, 128 and 255 at 1.5 ns each from 4 ns. The target is the loop's 25 ps either way.

Every run used the cells of spice/ as in commit b2a2c41 (git blob names of the cells changed since the previous table: spice/cml_to_cmos.sp 3bf287a9f6, spice/dcc_buffer.sp 397ad443cd, spice/driver.sp 52a3e2ccb9, spice/lane.sp 868c902c7c, spice/div5_hbt.sp d674f5abd3). The later changes, to spice/div5_hbt.sp and spice/dcc_buffer.sp, are in their comments only. The logic image was compiled from rtl/ as in commit 29d91f1.

| bench | crossing | figures | result | run |
|---|---|---|---|---|
| SR load, bench/srload.sp | slow_cold_high | 0 wrong in 70 bits; stream crossing 345 ps before and 219 ps after the load edge; c16 to ck16 257 ps; ck16 to stream 315 to 376 ps; 0 SOA warnings | not swept, raw distances over 100 ps | `make -j4 srload` (`python3 bench/srload.py search slow_cold_high`), build/srload/slow_cold_high/shift+0 |
| SR load, bench/srload.sp | fast_hot_low | 0 wrong in 70 bits; stream crossing 416 ps before and 162 ps after the load edge; c16 to ck16 252 ps; ck16 to stream 269 to 315 ps; 0 SOA warnings | not swept, raw distances over 100 ps | `make -j4 srload` (`python3 bench/srload.py search fast_hot_low`), build/srload/fast_hot_low/shift+0 |
| SR load, bench/srload.sp | fastmos_slowpass_cold | 0 wrong in 70 bits; stream crossing 513 ps before and 73 ps after the load edge; c16 to ck16 204 ps; ck16 to stream 222 to 261 ps; 0 SOA warnings | hold not swept, raw distance under 100 ps | `make -j4 srload` (`python3 bench/srload.py search fastmos_slowpass_cold`), build/srload/fastmos_slowpass_cold/shift+0 |
| SR load, bench/srload.sp | fastmos_slowpass_hot | 0 wrong in 70 bits; stream crossing 419 ps before and 159 ps after the load edge; c16 to ck16 237 ps; ck16 to stream 271 to 318 ps; 0 SOA warnings | not swept, raw distances over 100 ps | `make -j4 srload` (`python3 bench/srload.py search fastmos_slowpass_hot`), build/srload/fastmos_slowpass_hot/shift+0 |
| SR load, bench/srload.sp | slowmos_fastpass_hot | 0 wrong in 70 bits; stream crossing 174 ps before and 371 ps after the load edge; c16 to ck16 334 ps; ck16 to stream 397 to 476 ps; 0 SOA warnings | not swept, raw distances over 100 ps | `make -j4 srload` (`python3 bench/srload.py search slowmos_fastpass_hot`), build/srload/slowmos_fastpass_hot/shift+0 |
| SR load, bench/srload.sp | slowmos_fastpass_cold | 0 wrong in 70 bits; stream crossing 331 ps before and 235 ps after the load edge; c16 to ck16 284 ps; ck16 to stream 312 to 372 ps; 0 SOA warnings | not swept, raw distances over 100 ps | `make -j4 srload` (`python3 bench/srload.py search slowmos_fastpass_cold`), build/srload/slowmos_fastpass_cold/shift+0 |
| CMOS side, bench/cmos_side.sp | slow_cold_high | 0 order errors in 350 stream bits; 0 PRBS7 errors in 350; ld320 rises 220 ps and falls 299 ps after ck; ck to stream 343 ps; vdd current 3.44 mA; 0 SOA warnings | pass | `ngspice -b deck.sp` (wrapper: corner header, tspc_sr5, div5_cmos, div2_cmos, bench/cmos_side.sp), build/crossed/cmos_side/slow_cold_high |
| CMOS side, bench/cmos_side.sp | fast_hot_low | 0 order errors in 350 stream bits; 0 PRBS7 errors in 350; ld320 rises 191 ps and falls 263 ps after ck; ck to stream 293 ps; vdd current 3.32 mA; 0 SOA warnings | pass | `ngspice -b deck.sp` (wrapper: corner header, tspc_sr5, div5_cmos, div2_cmos, bench/cmos_side.sp), build/crossed/cmos_side/fast_hot_low |
| CMOS side, bench/cmos_side.sp | fastmos_slowpass_cold | 0 order errors in 350 stream bits; 0 PRBS7 errors in 350; ld320 rises 155 ps and falls 216 ps after ck; ck to stream 242 ps; vdd current 3.64 mA; 0 SOA warnings | pass | `ngspice -b deck.sp` (wrapper: corner header, tspc_sr5, div5_cmos, div2_cmos, bench/cmos_side.sp), build/crossed/cmos_side/fastmos_slowpass_cold |
| CMOS side, bench/cmos_side.sp | fastmos_slowpass_hot | 0 order errors in 350 stream bits; 0 PRBS7 errors in 350; ld320 rises 191 ps and falls 263 ps after ck; ck to stream 293 ps; vdd current 3.32 mA; 0 SOA warnings | pass | `ngspice -b deck.sp` (wrapper: corner header, tspc_sr5, div5_cmos, div2_cmos, bench/cmos_side.sp), build/crossed/cmos_side/fastmos_slowpass_hot |
| CMOS side, bench/cmos_side.sp | slowmos_fastpass_hot | 0 order errors in 350 stream bits; 0 PRBS7 errors in 350; ld320 rises 283 ps and falls 382 ps after ck; ck to stream 432 ps; vdd current 3.12 mA; 0 SOA warnings | pass | `ngspice -b deck.sp` (wrapper: corner header, tspc_sr5, div5_cmos, div2_cmos, bench/cmos_side.sp), build/crossed/cmos_side/slowmos_fastpass_hot |
| CMOS side, bench/cmos_side.sp | slowmos_fastpass_cold | 0 order errors in 350 stream bits; 0 PRBS7 errors in 350; ld320 rises 220 ps and falls 299 ps after ck; ck to stream 343 ps; vdd current 3.44 mA; 0 SOA warnings | pass | `ngspice -b deck.sp` (wrapper: corner header, tspc_sr5, div5_cmos, div2_cmos, bench/cmos_side.sp), build/crossed/cmos_side/slowmos_fastpass_cold |
| CML core, bench/cmlcore.sp, centre skew | slow_cold_high | wrong main, pre, post 0, 0, 0 in 100 UI each; smallest sample 292 mV; 0 SOA warnings | pass | `ngspice -b deck.sp` (wrapper of `make skew-sweep`, sr_skew=0p), build/crossed/cmlcore/slow_cold_high |
| CML core, bench/cmlcore.sp, centre skew | fast_hot_low | wrong main, pre, post 0, 0, 0 in 100 UI each; smallest sample 273 mV; 0 SOA warnings | pass | `ngspice -b deck.sp` (wrapper of `make skew-sweep`, sr_skew=0p), build/crossed/cmlcore/fast_hot_low |
| CML core, bench/cmlcore.sp, centre skew | fastmos_slowpass_cold | wrong main, pre, post 0, 0, 0 in 100 UI each; smallest sample 302 mV; 0 SOA warnings | pass | `ngspice -b deck.sp` (wrapper of `make skew-sweep`, sr_skew=0p), build/crossed/cmlcore/fastmos_slowpass_cold |
| CML core, bench/cmlcore.sp, centre skew | fastmos_slowpass_hot | wrong main, pre, post 0, 0, 0 in 100 UI each; smallest sample 292 mV; 0 SOA warnings | pass | `ngspice -b deck.sp` (wrapper of `make skew-sweep`, sr_skew=0p), build/crossed/cmlcore/fastmos_slowpass_hot |
| CML core, bench/cmlcore.sp, centre skew | slowmos_fastpass_hot | wrong main, pre, post 0, 0, 0 in 100 UI each; smallest sample 263 mV; 0 SOA warnings | pass | `ngspice -b deck.sp` (wrapper of `make skew-sweep`, sr_skew=0p), build/crossed/cmlcore/slowmos_fastpass_hot |
| CML core, bench/cmlcore.sp, centre skew | slowmos_fastpass_cold | wrong main, pre, post 0, 0, 0 in 100 UI each; smallest sample 270 mV; 0 SOA warnings | pass | `ngspice -b deck.sp` (wrapper of `make skew-sweep`, sr_skew=0p), build/crossed/cmlcore/slowmos_fastpass_cold |
| DCC DAC end points, bench/clockpath.sp | slow_cold_high | code 0 -37.71 ps, code 128 -0.12 ps, code 255 +37.31 ps; reach 37.31 ps; 0 SOA warnings | pass | `python3 bench/dac_sweep.py ends build/crossed/dac_slow_cold_high slow_cold_high`, build/crossed/dac_slow_cold_high/ends |
| DCC DAC end points, bench/clockpath.sp | fast_hot_low | code 0 -26.47 ps, code 128 -0.02 ps, code 255 +26.25 ps; reach 26.25 ps; 0 SOA warnings | pass | `python3 bench/dac_sweep.py ends build/crossed/dac_fast_hot_low fast_hot_low`, build/crossed/dac_fast_hot_low/ends |
| DCC DAC end points, bench/clockpath.sp | fastmos_slowpass_cold | code 0 -43.32 ps, code 128 -0.12 ps, code 255 +42.85 ps; reach 42.85 ps; 0 SOA warnings | pass | `python3 bench/dac_sweep.py ends build/crossed/dac_fastmos_slowpass_cold fastmos_slowpass_cold`, build/crossed/dac_fastmos_slowpass_cold/ends |
| DCC DAC end points, bench/clockpath.sp | fastmos_slowpass_hot | code 0 -39.57 ps, code 128 -0.14 ps, code 255 +39.13 ps; reach 39.13 ps; 0 SOA warnings | pass | `python3 bench/dac_sweep.py ends build/crossed/dac_fastmos_slowpass_hot fastmos_slowpass_hot`, build/crossed/dac_fastmos_slowpass_hot/ends |
| DCC DAC end points, bench/clockpath.sp | slowmos_fastpass_hot | code 0 -23.79 ps, code 128 -0.05 ps, code 255 +23.57 ps; reach 23.57 ps; 0 SOA warnings | miss, reach under 25 ps | `python3 bench/dac_sweep.py ends build/crossed/dac_slowmos_fastpass_hot slowmos_fastpass_hot`, build/crossed/dac_slowmos_fastpass_hot/ends |
| DCC DAC end points, bench/clockpath.sp | slowmos_fastpass_cold | code 0 -25.25 ps, code 128 +0.01 ps, code 255 +25.05 ps; reach 25.05 ps; 0 SOA warnings | pass | `python3 bench/dac_sweep.py ends build/crossed/dac_slowmos_fastpass_cold slowmos_fastpass_cold`, build/crossed/dac_slowmos_fastpass_cold/ends |

Every CMOS side and CML core run passes. At every crossing the SR load's centre run loads every bit right with more than 100 ps between the last stream crossing and the load edge. At fastmos_slowpass_cold the next stream crossing comes only 73 ps after the load edge. At fast, with 78 ps there, the hold margin is 50 ps and the run at 100 ps fails, so the hold side of fastmos_slowpass_cold may miss as well. Only a hold sweep at that crossing can settle it.

The DAC reaches 25 ps either way at every crossing except slowmos_fastpass_hot (23.57 ps). Its reach is smallest at the three crossings with bcs HBTs and resistors (23.6 to 26.3 ps, against 37.3 to 42.9 ps at wcs) and lowest with ss MOS at 85 C.

## Bias and start-up

`make -j4 startup-corners` runs bench/startup.py at every locked corner and crossing, once with rst_n held for the whole 4 ns (build/startup/held_CORNER) and once with rst_n released at 2 ns (build/startup/released_CORNER). The whole lane, as now in spice/, is the load of the bias, with the driver enabled on tx_en. Every figure comes from the schematic.

Every probed tail must stay within 2% of its final current from 2 ns after the 100 ps supply ramp on. The settling times come from the held runs, where only the bias moves, and the cascode bases of the CMOS-to-CML converter and of the reset synchroniser settle to 1%. Vce is read on every npn of the lane from the end of the ramp on (devices named below the lane instance), SOA warnings are ngspice's operating-area lines after the ramp, and vbn and the currents are means over the last 8 GHz period. A row passes when every tail settles in time and neither run has a warning.

Locked corners:

| corner | worst tail settle (ns) | converter base settle (ns) | reset-sync base settle (ns) | vbn (mV) | lowest Vce, held and released (V) | highest Vce, held and released (V) | SOA warnings after the ramp, held and released | vcc current, held and released (mA) | vdd current, held and released (mA) | result | run |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 0.79 (mux latch) | 0.11 | 0.11 | 545 | 0.314 (xsreven.xselect0.xparalleln), 0.321 (xmux.xmain.xan) | 1.425 (xdcc.xqcn), 1.425 (xdcc.xqcn) | 0, 0 | 118.2, 118.1 | 0.33, 7.40 | pass | build/startup/held_typ, released_typ |
| slow | 1.80 (mux latch) | 0.76 | 0.10 | 597 | 0.249 (xsrodd.xselect0.xparalleln), 0.262 (xmux.xmain.xan) | 1.330 (xdcc.xqcn), 1.330 (xdcc.xqcn) | 0, 0 | 112.2, 112.2 | 0.25, 2.05 | pass | build/startup/held_slow, released_slow |
| slow_cold | 1.43 (driver main) | 0.11 | 0.11 | 593 | 0.361 (xmux.xmain.xap), 0.361 (xmux.xmain.xap) | 1.556 (xpdpost.xqn), 1.556 (xpdpost.xqn) | 0, 0 | 108.7, 108.7 | 0.18, 2.26 | pass | build/startup/held_slow_cold, released_slow_cold |
| fast | 1.01 (CMOS-to-CML converter) | 0.11 | 0.11 | 497 | 0.368 (xmux.xmain.xan), 0.368 (xmux.xmain.xan) | 1.508 (xdcc.xqcn), 1.508 (xdcc.xqcn) | 0, 0 | 123.6, 123.5 | 0.37, 8.15 | pass | build/startup/held_fast, released_fast |

Crossings:

| corner | worst tail settle (ns) | converter base settle (ns) | reset-sync base settle (ns) | vbn (mV) | lowest Vce, held and released (V) | highest Vce, held and released (V) | SOA warnings after the ramp, held and released | vcc current, held and released (mA) | vdd current, held and released (mA) | result | run |
|---|---|---|---|---|---|---|---|---|---|---|---|
| slow_cold_high | 0.74 (CMOS-to-CML converter) | 0.10 | 0.11 | 595 | 0.331 (xmux.xmain.xap), 0.331 (xmux.xmain.xap) | 1.522 (xpdmain.xqn), 1.522 (xpdmain.xqn) | 0, 0 | 117.4, 117.3 | 0.31, 6.43 | pass | build/startup/held_slow_cold_high, released_slow_cold_high |
| fast_hot_low | 1.12 (mux latch) | 0.11 | 0.11 | 500 | 0.281 (xsrodd.xselect0.xparalleln), 0.284 (xsrodd.xselect0.xparalleln) | 1.334 (xdcc.xqcn), 1.334 (xdcc.xqcn) | 0, 0 | 120.3, 120.3 | 0.36, 8.48 | pass | build/startup/held_fast_hot_low, released_fast_hot_low |
| fastmos_slowpass_cold | 0.62 (CML-to-CMOS converter) | 0.10 | 0.11 | 496 | 0.322 (xmux.xmain.xan), 0.322 (xmux.xmain.xan) | 1.565 (xbias.xsupply), 1.565 (xbias.xsupply) | 0, 0 | 121.0, 120.9 | 0.34, 8.76 | pass | build/startup/held_fastmos_slowpass_cold, released_fastmos_slowpass_cold |
| fastmos_slowpass_hot | 1.72 (mux latch) | 0.82 | 0.10 | 497 | 0.239 (xsrodd.xselect0.xparalleln), 0.247 (xmux.xmain.xan) | 1.381 (xbias.xsupply), 1.381 (xbias.xsupply) | 0, 0 | 116.3, 116.3 | 0.32, 8.22 | pass | build/startup/held_fastmos_slowpass_hot, released_fastmos_slowpass_hot |
| slowmos_fastpass_hot | 1.06 (CMOS-to-CML converter) | 0.11 | 0.11 | 599 | 0.292 (xsrodd.xselect0.xparalleln), 0.293 (xsrodd.xselect0.xparalleln) | 1.331 (xdcc.xqcn), 1.331 (xdcc.xqcn) | 0, 0 | 116.2, 116.1 | 0.32, 2.14 | pass | build/startup/held_slowmos_fastpass_hot, released_slowmos_fastpass_hot |
| slowmos_fastpass_cold | 1.36 (driver main) | 0.11 | 0.11 | 596 | 0.366 (xmux.xmain.xap), 0.366 (xmux.xmain.xap) | 1.544 (xpdmain.xqn), 1.544 (xpdmain.xqn) | 0, 0 | 120.0, 119.9 | 0.34, 6.37 | pass | build/startup/held_slowmos_fastpass_cold, released_slowmos_fastpass_cold |

Every tail settles within the 2 ns at every corner. The slowest is the mux latch tail at slow (1.80 ns) and at fastmos_slowpass_hot (1.72 ns), so the hot corners with wcs HBTs keep only about 0.2 ns in hand. The converter cascode base is slowest at the same two corners (0.76 and 0.82 ns). No run has an operating-area warning after the ramp, held or released, and the highest Vce stays under the 1.6 V of the npn model at every corner.

The lowest Vce is under the 0.4 V floor at every corner, from 0.239 V (xsrodd.xselect0.xparalleln, fastmos_slowpass_hot) to 0.368 V (fast). It is not a start-up effect. In the last nanosecond of every run, with the 8 GHz clock running, the SR select pairs and the data pairs of the main mux still sit between 0.239 and 0.391 V (the same runs), as the note on the bias start-up found before. The floor needs a change of levels in those stages.
