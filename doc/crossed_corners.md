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

- SR load: `python3 bench/srload.py search CROSSING` with SRLOAD_CELLS naming the same copy of bias.sp, cmos_to_cml.sp and mux_block.sp as the locked corners (doc/srload_window.md), one run at the centre. The setup margin is smaller than the raw distance before the load edge, so a raw distance under 100 ps there is a miss. The hold margin can exceed its raw distance, so the hold side stays open.
- CMOS side: bench/cmos_side.sp after the corner header, spice/tspc_sr5.sp, spice/div5_cmos.sp and spice/div2_cmos.sp, with the logic's image from tools/build_vvp.sh.
- CML core: bench/cmlcore.sp with sr_skew=0p, the wrapper of `make skew-sweep`.
- DCC DAC end points: bench/clockpath.sp with reset_sequence=0, codes 0, 128 and 255 at 1.5 ns each. The target is the loop's 25 ps either way.

| bench | crossing | figures | result | run |
|---|---|---|---|---|
| SR load, bench/srload.sp | slow_cold_high | 0 wrong in 70 bits; stream crossing 333 ps before and 233 ps after the load edge; c16 to ck16 269 ps; ck16 to stream 316 to 375 ps; 0 SOA warnings | not swept, raw distances over 100 ps | `python3 bench/srload.py search slow_cold_high`, build/srload/slow_cold_high/shift+0 |
| SR load, bench/srload.sp | fast_hot_low | the centre run did not finish: shift 0 ps, with trapezoidal, gear and gear with a 1 ns supply ramp, timestep too small at xmux.xpostcursor.xselectb | miss | `python3 bench/srload.py search fast_hot_low`, build/srload/jobs/srload_fast_hot_low*.out |
| SR load, bench/srload.sp | fastmos_slowpass_cold | 0 wrong in 70 bits; stream crossing 513 ps before and 73 ps after the load edge; c16 to ck16 204 ps; ck16 to stream 222 to 261 ps; 0 SOA warnings | hold not swept, raw distance under 100 ps | `python3 bench/srload.py search fastmos_slowpass_cold`, build/srload/fastmos_slowpass_cold/shift+0 |
| SR load, bench/srload.sp | fastmos_slowpass_hot | 0 wrong in 70 bits; stream crossing 402 ps before and 177 ps after the load edge; c16 to ck16 254 ps; ck16 to stream 273 to 319 ps; 0 SOA warnings | not swept, raw distances over 100 ps | `python3 bench/srload.py search fastmos_slowpass_hot`, build/srload/fastmos_slowpass_hot/shift+0 |
| SR load, bench/srload.sp | slowmos_fastpass_hot | the centre run did not finish: shift 0 ps, with trapezoidal, gear and gear with a 1 ns supply ramp | miss | `python3 bench/srload.py search slowmos_fastpass_hot`, build/srload/jobs/srload_slowmos_fastpass_hot*.out |
| SR load, bench/srload.sp | slowmos_fastpass_cold | 0 wrong in 70 bits; stream crossing 353 ps before and 212 ps after the load edge; c16 to ck16 262 ps; ck16 to stream 313 to 373 ps; 0 SOA warnings | not swept, raw distances over 100 ps | `python3 bench/srload.py search slowmos_fastpass_cold`, build/srload/slowmos_fastpass_cold/shift+0 |
| CMOS side, bench/cmos_side.sp | slow_cold_high | not run, stopped for time | not run | build/srload/crossed/cmos_side/slow_cold_high |
| CMOS side, bench/cmos_side.sp | fast_hot_low | 0 order errors in 350 stream bits; 0 PRBS7 errors in 350; ld320 rises 191 ps and falls 263 ps after ck; 0 SOA warnings | pass | build/srload/crossed/cmos_side/fast_hot_low |
| CMOS side, bench/cmos_side.sp | fastmos_slowpass_cold | not run, stopped for time | not run | build/srload/crossed/cmos_side/fastmos_slowpass_cold |
| CMOS side, bench/cmos_side.sp | fastmos_slowpass_hot | not run, stopped for time | not run | build/srload/crossed/cmos_side/fastmos_slowpass_hot |
| CMOS side, bench/cmos_side.sp | slowmos_fastpass_hot | not run, stopped for time | not run | build/srload/crossed/cmos_side/slowmos_fastpass_hot |
| CMOS side, bench/cmos_side.sp | slowmos_fastpass_cold | not run, stopped for time | not run | build/srload/crossed/cmos_side/slowmos_fastpass_cold |
| CML core, bench/cmlcore.sp, centre skew | slow_cold_high | wrong main, pre, post 0, 0, 0 in 100 UI each; smallest sample 293 mV; 0 SOA warnings | pass | build/srload/crossed/cmlcore/slow_cold_high |
| CML core, bench/cmlcore.sp, centre skew | fast_hot_low | not run, stopped for time | not run | build/srload/crossed/cmlcore/fast_hot_low |
| CML core, bench/cmlcore.sp, centre skew | fastmos_slowpass_cold | wrong main, pre, post 0, 0, 0 in 100 UI each; smallest sample 303 mV; 0 SOA warnings | pass | build/srload/crossed/cmlcore/fastmos_slowpass_cold |
| CML core, bench/cmlcore.sp, centre skew | fastmos_slowpass_hot | wrong main, pre, post 0, 0, 0 in 100 UI each; smallest sample 294 mV; 0 SOA warnings | pass | build/srload/crossed/cmlcore/fastmos_slowpass_hot |
| CML core, bench/cmlcore.sp, centre skew | slowmos_fastpass_hot | not run, stopped for time | not run | build/srload/crossed/cmlcore/slowmos_fastpass_hot |
| CML core, bench/cmlcore.sp, centre skew | slowmos_fastpass_cold | not run, stopped for time | not run | build/srload/crossed/cmlcore/slowmos_fastpass_cold |
| DCC DAC end points, bench/clockpath.sp | slow_cold_high | code 0 -29.79 ps, code 128 -1.13 ps, code 255 +26.85 ps; 0 SOA warnings | pass | build/srload/crossed/clockpath/slow_cold_high |
| DCC DAC end points, bench/clockpath.sp | fast_hot_low | not run, stopped for time | not run | build/srload/crossed/clockpath/fast_hot_low |
| DCC DAC end points, bench/clockpath.sp | fastmos_slowpass_cold | code 0 -45.86 ps, code 128 -1.17 ps, code 255 +42.24 ps; 0 SOA warnings | pass | build/srload/crossed/clockpath/fastmos_slowpass_cold |
| DCC DAC end points, bench/clockpath.sp | fastmos_slowpass_hot | run failed, no operating point with Sparse 1.3 or KLU | miss | build/srload/crossed/clockpath/fastmos_slowpass_hot |
| DCC DAC end points, bench/clockpath.sp | slowmos_fastpass_hot | not run, stopped for time | not run | build/srload/crossed/clockpath/slowmos_fastpass_hot |
| DCC DAC end points, bench/clockpath.sp | slowmos_fastpass_cold | not run, stopped for time | not run | build/srload/crossed/clockpath/slowmos_fastpass_cold |

## Bias and start-up

| bench | crossing | figures | result | run |
|---|---|---|---|---|
