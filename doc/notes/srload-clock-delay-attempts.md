# Delaying ck16 to re-centre the SR load window

The SR load window misses its hold side at fast (50 ps, failing at 100, with 78 ps of raw distance after the load edge) while the setup side has 174 to 181 ps of raw distance at slow and slowmos_fastpass_hot. Moving every stream later by the same time at every corner would meet both sides, because the 385 ps spread from c16 to the streams leaves 240 ps of the 625 ps bit. It needs about 27 ps more after the load edge at fastmos_slowpass_cold and fast and may spend no more than about 44 ps before it at slowmos_fastpass_hot (setup margins have come out up to 30 ps under their raw distance).

A CMOS delay does not do that, because it grows by about 1.8 from fastmos_slowpass_cold to slowmos_fastpass_hot, as the whole path does. We tried two delays in cml_to_cmos that we expected to spread less.

- A current-starved inverter in each chain after the first inverter (0.4 mA from a vbn copy in the pull-down and from a pmos mirror of a vbn copy in the pull-up, 38 fF of cap_cmim on its output), with both comparators and the first inverters doubled. The delay was meant to follow C V / I, which moves by under 10% over the corners.
- An rppd and cap_cmim section (884 ohm, 30 fF) before each output driver, with the stages before it doubled. At slowmos_fastpass_hot rppd and cap_cmim are both bcs, so the section was meant to be shortest where the stream is latest.

Both were run in a reduced copy of bench/srload.sp (divider A's side only: div5_hbt, cml_to_cmos, div5_cmos, div2_cmos, the ten registers and converters, each converter output loaded with 10 fF for the register input, kept outside the repository) from the working tree on commit 762ccd1, schematic, one ngspice thread. The unchanged cells in the same copy give 202 ps from c16 to ck16 and 223 to 263 ps from ck16 to the streams at fastmos_slowpass_cold, within 2 ps of the figures of doc/srload_window.md.

| cells | corner | c16 to ck16 (ps) | ck16 to stream (ps) | c16 to stream (ps) | CPU (s) |
|---|---|---|---|---|---|
| unchanged | fastmos_slowpass_cold | 202 | 223 to 263 | 425 to 464 | 324 |
| starved inverter | fastmos_slowpass_cold | 285 | 224 to 263 | 509 to 548 | 317 |
| starved inverter | slowmos_fastpass_hot | 447 | 398 to 478 | 846 to 926 | 389 (122 in a first attempt that stopped with "timestep too small" in divider A, then gear) |
| rppd section | slowmos_fastpass_hot | 394 | 407 to 488 | 801 to 882 | 288 (gear) |

The starved inverter added 83 ps at fastmos_slowpass_cold and 113 ps at slowmos_fastpass_hot (against 334 ps from c16 to ck16 there in doc/srload_window.md). Its slow ramp also slows the next inverter, whose delay follows the MOS corner, and at 1.14 V the pmos mirror has little headroom. The rppd section added 60 ps to c16 to ck16 at slowmos_fastpass_hot, although the section itself is shortest there, because the output driver now sees a slow edge and ck16 reaches the registers' clock buffer later and slower (ck16 to their local clock 148 ps). Either change would leave under 115 ps before the load edge at slowmos_fastpass_hot, so neither was kept, and the rppd section was not run at fastmos_slowpass_cold.

The remaining ways are those of the SR load phase note: fewer CMOS stages between c16 and the streams (the registers' local two-inverter clock buffer alone takes 73 ps at fastmos_slowpass_cold, and 139 ps at slowmos_fastpass_hot in the starved-inverter run, whose output drivers are unchanged), or a delay taken from the 8 GHz clock, which needs a port that the CMOS path's blocks do not have.

## Runs on the kept cells

With neither delay kept, the SR load table was remade from runs on the committed CMOS cells, on f9b1e68 (the same files as the earlier table), while the DAC runs took the other core. Each run is one ngspice thread.

| corner | command | shifts (ps) and CPU (s) | figures |
|---|---|---|---|
| fastmos_slowpass_cold | `python3 bench/srload.py search fastmos_slowpass_cold` | 0 (741), +100 (828), +50 (706) | hold 50 ps, 30 wrong bits in 70 at +100 ps |
| slowmos_fastpass_hot | `python3 bench/srload.py search slowmos_fastpass_hot` | 0 (613) | 174 and 371 ps of raw distance, neither side swept |
| fast | `SRLOAD_STEPS=1 python3 bench/srload.py search fast` | 0 (653), -477 (762), +100 (803) | 30 wrong bits in 70 at +100 ps, setup at least 477 ps |
| slow | `SRLOAD_STEPS=0 python3 bench/srload.py search slow` | 0 (605) | 181 and 363 ps of raw distance, neither side swept |

fast and slow ran shortened searches to fit the time left. The other six corners were not run on these files. `make srload SRLOAD_RUN="slow fast fastmos_slowpass_cold slowmos_fastpass_hot"` wrote doc/srload_window.md from these runs.

## Third attempt: CML buffers ahead of the level shift

A delay built from HBT CML stages should not follow the MOS corner. cml_to_cmos now takes c16 through two CML buffers before its level-shift followers, so its ports and the lane netlist are unchanged.

| device | size | reason |
|---|---|---|
| pair (each stage) | npn13G2, Nx=1 | 0.2 mA, base at C level |
| loads | rppd 1.5 kohm | 300 mV at 0.2 mA, C level as the divider's c16 gate |
| emitter resistor | rppd 4 kohm | keeps the lv tail drain under 1 V (0.66 to 0.94 V) |
| tail | sg13_lv_nmos 8 um / 0.5 um on vbn | 0.2 mA |
| capacitor | cap_cmim 1.2 um x 1.2 um across the outputs | 2.4 fF, sets about 16 ps a stage with 3 fF of wire a side |

The two stages draw 0.4 mA from vcc, 1.0 mW at typ or about 63 fJ a bit. Before these sizes we tried the variants below in a copy of the converter bench with the buffer nodes measured (bench/cml_to_cmos.sp with added measures, the cell copies kept outside the repository, schematic, on 747a4af's other cells). The added delay is the rise delay from c16 to ck16 against the committed converter table.

| variant | added at fast (ps) | fastmos_slowpass_cold | slowmos_fastpass_hot | slow |
|---|---|---|---|---|
| two stages, 0.3 mA into 1 kohm, no capacitor | 7 | 5 | 12 | not run |
| two stages, 0.3 mA into 1 kohm, 6.3 fF across | 31 | 38 | 36 | 43 |
| two stages, 0.3 mA into 1 kohm, 9.8 fF across | 42 | 54 | 47 | not run |
| two stages, 0.2 mA into 1.5 kohm, 4 fF across | 41 | 49 | 48 | 55 |
| one stage, 0.3 mA into 1 kohm, 20 fF across | 46 | 57 | 50 | 61 |
| two stages, 0.2 mA into 1.5 kohm, 2.4 fF across (kept) | 33 | 37 | 39 | 42 |

The buffers' own delay (c16 crossing to the second stage's crossing) grew about 1.4 times from fast to fastmos_slowpass_cold in every variant, as the RC of bcs and wcs rppd and cap_cmim does. That direction helps, because the hold side misses where the resistors are wcs (fastmos_slowpass_cold) and the setup side is shortest where they are bcs (slowmos_fastpass_hot). The single stage also gave 5 SOA warnings at fast and at fastmos_slowpass_cold, which we did not look into. We kept the 0.2 mA pair for its current, and the lowest Vce below stays over the 0.4 V floor.

### Delay from c16 to ck16

`make converter-duty` on f1e3d84 (bench/cml_to_cmos.sp, schematic, one ngspice thread, about 70 CPU s a corner) against the committed table before it (cml_to_cmos.sp 3bf287a9f6, reproduced at fast, fastmos_slowpass_cold and slowmos_fastpass_hot to the picosecond):

| corner | rise delay before (ps) | rise delay now (ps) | added (ps) | fall delay added (ps) | ck16 high now (ps) |
|---|---|---|---|---|---|
| typ | 255 | 291 | 36 | 36 | 292 |
| slow | 310 | 352 | 42 | 43 | 304 |
| slow_cold | 300 | 342 | 42 | 43 | 316 |
| fast | 222 | 255 | 33 | 32 | 281 |
| slow_cold_high | 261 | 298 | 37 | 39 | 298 |
| fast_hot_low | 247 | 283 | 36 | 36 | 287 |
| fastmos_slowpass_cold | 208 | 245 | 37 | 40 | 293 |
| fastmos_slowpass_hot | 234 | 276 | 42 | 44 | 298 |
| slowmos_fastpass_hot | 327 | 366 | 39 | 40 | 295 |
| slowmos_fastpass_cold | 283 | 319 | 36 | 36 | 283 |

The added delay moves by 9 ps over the corners, a little more than the 8 ps we aimed for, and it is smallest at fast, where the hold side needs it. The ck16 high time moves by at most 4 ps.

The lowest Vce of the new stages, read in a copy of the converter bench with the buffer nodes measured (same netlist, kept outside the repository), is 0.419 V at fastmos_slowpass_hot, 0.427 V at slow, 0.449 V at fast_hot_low, 0.456 V at slowmos_fastpass_hot, 0.504 V at fastmos_slowpass_cold and 0.542 V at fast, always in the second stage. The buffer output swings 297 mV (slowmos_fastpass_hot) to 366 mV (fastmos_slowpass_cold) at those corners.

### SR load runs

Each run is one ngspice thread on f1e3d84, with the folders in build/srload/CORNER/shiftN. fast and fastmos_slowpass_cold ran with one probe a side and slow with none, to fit the time.

| corner | command | shifts (ps) and CPU (s) | c16 to ck16 (ps) | raw distance before and after the load edge (ps) | figures |
|---|---|---|---|---|---|
| fast | `SRLOAD_STEPS=1 python3 bench/srload.py search fast` | 0 (617), -447 (746), +100 (671) | 256 | 477 and 106 | hold at least 100 ps, setup at least 447 ps, no wrong bit |
| fastmos_slowpass_cold | `SRLOAD_STEPS=1 python3 bench/srload.py search fastmos_slowpass_cold` | 0 (579), +100 (751) | 247 | 476 and 108 | hold at least 100 ps, no wrong bit |
| slowmos_fastpass_hot | `python3 bench/srload.py search slowmos_fastpass_hot` | 0 (492) | 371 | 143 and 391 | neither side swept, 130 ps or more |
| slow | `SRLOAD_STEPS=0 python3 bench/srload.py search slow` | 0 (555) | 358 | 143 and 394 | neither side swept, 130 ps or more |

`make srload SRLOAD_RUN="slow fast fastmos_slowpass_cold slowmos_fastpass_hot"` wrote doc/srload_window.md from these runs, and all four rows pass. The hold probes at +100 ps put the load edge 6 ps (fast) and 8 ps (fastmos_slowpass_cold) ahead of the nearest stream crossing, and both searches stopped there, so the hold margins are lower bounds. The setup sides at slow and slowmos_fastpass_hot keep 13 ps over the 130 ps that lets a side stand unswept.

div5_hbt, cml_sr5 and bench/srload.sp changed between the runs of the previous table and these (the ld followers and the shift registers' own clock followers), so we ran the centre of three corners again on the cells of 747a4af, the commit before the buffers, with the same bench (`SRLOAD_STEPS=0 python3 bench/srload.py search CORNER` in a plain export of 747a4af, schematic, one ngspice thread each).

| corner | c16 to ck16 on 747a4af and f1e3d84 (ps) | raw distance before the load edge (ps) | raw distance after the load edge (ps) | CPU on 747a4af (s) |
|---|---|---|---|---|
| fast | 222 and 256 | 513 and 477 | 71 and 106 | 759 |
| fastmos_slowpass_cold | 206 and 247 | 519 and 476 | 65 and 108 | 750 |
| slowmos_fastpass_hot | 335 and 371 | 180 and 143 | 366 and 391 | 637 |

Without the buffers the hold side is shorter than in the previous table (71 and 65 ps against 78 and 73 ps), and the buffers move it by 35 and 43 ps. The setup side at slowmos_fastpass_hot loses 37 ps. Every centre run loaded every bit right. The load enable now falls 4 to 10 ps after the load edge, against 15 to 23 ps in the previous table, on either commit, so that change comes from the divider and the bench.

We keep the buffers. The lane at fast first did not run, because the model's clock block found no operating point at fast on 747a4af as well (see the note on the model clock deck at fast). With that deck mended, `make lane CORNER=fast` and `make lane CORNER=slow` in clean clones of e003bfa (mux block extracted, the rest schematic) carried PRBS7 with no error in 274 and 276 bits, with eyes of 124.7 and 145.2 mVppd, 21.35 and 17.30 pJ/bit (21.28 and 17.24 without the buffers, on cb8d8f4 and 747a4af) and lane.npn_vce_min_v of 0.500 and 0.417 V, still set in the mux block. The buffers' own lowest Vce in the lane is 0.539 V at fast and 0.431 V at slow (xtoclk.xqd2p).

### The other six corners

The remaining corners were searched on e003bfa, whose cells for this bench are those of f1e3d84. typ and slow_cold ran with one probe a side (`SRLOAD_STEPS=1 python3 bench/srload.py search CORNER`), and the four crossed corners ran their centre only, because both raw distances there are 188 ps or more. Five of them ran at once, one ngspice thread each, which took about 12 minutes a centre run.

| corner | shifts (ps) | raw distance before and after the load edge (ps) | figures |
|---|---|---|---|
| typ | 0, -313, +194 | 343 and 224 | setup at least 313 ps, hold at least 194 ps |
| slow_cold | 0, -124, +353 | 154 and 383 | setup at least 124 ps, hold at least 353 ps |
| slow_cold_high | 0 | 307 and 256 | neither side swept |
| fast_hot_low | 0 | 389 and 188 | neither side swept |
| fastmos_slowpass_hot | 0 | 384 and 193 | neither side swept |
| slowmos_fastpass_cold | 0 | 297 and 265 | neither side swept |

`make srload` then wrote doc/srload_window.md with all ten corners, and every row passes: a swept side holds 100 ps or more, and an unswept side has 130 ps or more of raw distance. The smallest raw distances are 143 ps before the load edge at slow and slowmos_fastpass_hot, neither swept, and the smallest swept hold is the +100 ps probe at fast and fastmos_slowpass_cold.

The load enable falls only 4 to 10 ps after the load edge at every corner (15 to 23 ps in the table before the registers' own clock followers and ld lines). No bench moves ld against the SR clock, so that hold margin is not known, and it stays on the pending list.
