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
