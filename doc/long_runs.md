# Long runs

These runs go further than CI: the transistor lane over a thousand PRBS7 bits at typ and slow, the link model's bathtub at every locked corner, and the crossed corners again on the mended mux block. Each figure below names its make target and run folder, and says whether it comes from the model, the schematic or an extracted layout. Every transistor run is single-threaded, at most two at a time.

## Lane over a thousand bits

`make -j2 lane-long-corners` (or `make lane-long CORNER=slow`) runs the lane bench as CI does, but to 80 ns (LONG_STOP) in place of 30.5 ns. The model bench of each corner runs first, one corner after the other, and finds the codes that the logic holds at ready around that corner's model (`python3 bench/lane.py long-model`, build/long/lane_CORNER/model.json). The lanes then run side by side (`python3 bench/lane.py long`), each with a length.spice in its folder that sets the later stop. CI's folders get a length.spice that keeps the deck's own stop, so CI runs and measures as before.

The lane is the whole transistor lane of commit 691c62a with the mux block extracted (build/extracted/mux_block.spice) and every other block from its schematic, the logic's word path in Icarus, the package, the twinax and the receiver. The 80 ns hold 1,280 UI, of which 1,068 are compared PRBS7 bits after the first load edge.

| corner | codes at ready (dcc_code, ffe_pre, ffe_post) | bits compared | bit errors | far-end eye height (mVppd) | far-end eye width (UI) | first bit after the clk320 load edge (ns) | energy (pJ/bit) | SOA warnings | CPU s per simulated bit | ngspice CPU (s) | whole run CPU (s) | run |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 183, 5, 43 | 1,068 | 0 | 128.3 | 0.776 | 0.562 | 18.45 | 0 | 1.20 | 1,539 | 1,922 | build/long/lane_typ |
| slow | 178, 6, 44 | 1,068 | 0 | 125.6 | 0.760 | 0.409 | 16.58 | 0 | 1.12 | 1,438 | 1,857 | build/long/lane_slow |

The whole run's CPU includes the model bench (381 s at typ, 417 s at slow). The lane took 20,160 time points and 100,074 Newton iterations at typ, and 20,181 and 92,148 at slow.

Both corners carry every bit, and the codes are the ones CI's lane reached. A thousand bits with no error prove no low error rate, because ngspice's devices carry no noise in a transient run. CI's 276 bits gave 128.6 mVppd and 0.784 UI at typ and 126.2 mVppd and 0.760 UI at slow (the README's figures, extracted, from the clean-clone run of ca2c305), so four times the bits cost 0.3 to 0.6 mV and 0.008 UI at typ. The model's PRBS7 eye over the same 1,068 bits is 116.7 mV at typ and 114.7 mV at slow, 9.1% and 8.6% under the lane's. doc/eye_slow_long.png shows the far-end eye at slow (`make eye-slow-long`, extracted).

## Model eye at 1e-12

`make bathtub-corners` evaluates the model at typ, slow, slow_cold and fast (model/evaluate.py, one transistor run of the clock path a corner, build/model/evaluate/CORNER) and writes doc/bathtub.md and a bathtub plot for each corner (doc/bathtub_CORNER.png). These are model figures, and the error rate is an estimate. It assumes 0.5 ps rms of Gaussian random jitter, the DCD that the clock-path run leaves at the balance code (mux block extracted), and no voltage noise. doc/bathtub.md gives the codes, the DCD and both eyes for each corner. The eye at 1e-12 is 0.631 to 0.645 UI wide and 97.3 to 101.6 mV high, narrowest at slow_cold. The run was on commit 751a145, whose parameter files were remade with the new detector, and took 54 to 62 CPU s a corner. The same target on the cells and parameter files of 691c62a (an export in build/long/head) gave the same figures to the last digit shown.

## Crossed corners

doc/crossed_corners.md holds the crossed-corner table, now with the SR load, the CML core and the start-up on the mended mux block, and doc/srload_window.md the SR load window at every corner. The text of the latter, which bench/srload.py writes, still calls every cell a schematic, and the blob it gives for spice/mux_block.sp (5ac9b27b2c) is that of build/extracted/mux_block.spice.

- SR load (`make -j2 srload`, build/srload/CORNER, cells of 691c62a, mux block extracted): every centre run loads all 70 bits right. The margins are those of the schematic mux block to the picosecond: setup 151 ps at slow and 162 ps or more at the other locked corners, hold 50 ps at fast and at least 193 ps at the others. The 26 runs took 12,978 CPU s, 346 to 633 s a run.
- CML core at the six crossings (`make -j2 crossed-cmlcore`, build/crossed/cmlcore/CROSSING/skew0, cells of 691c62a, mux block extracted): no wrong bit, smallest sample 117 to 176 mV, no SOA warning, 115 to 288 CPU s a run.
- Start-up at every locked corner and crossing (`make -j2 startup-corners` in an export of 751a145, build/long/head751/build/startup, schematic): every tail settles by 1.77 ns and no run has an SOA warning. The 20 runs took 4,155 CPU s, 160 to 290 s a run.
- The CMOS side and the DCC DAC end points did not change and keep their runs on b2a2c41.

## What failed

- SR load hold margin at fast: 50 ps, the run at 100 ps fails (miss against 100 ps), as before the mux block was drawn. `make srload` exits with an error for it.
- SR load at fastmos_slowpass_cold: the next stream crossing comes 73 ps after the load edge, and no hold sweep has been run there.
- DCC DAC reach at slowmos_fastpass_hot: 23.57 ps against 25 ps (run on b2a2c41, not repeated).
- Lowest Vce on the signal path from 2 ns on: 0.241 to 0.395 V on the SR select pairs, under the 0.4 V floor at every corner (start-up runs, schematic).
- No simulation failed. At slow the four SR load runs away from the centre stopped with "timestep too small" and finished at the search's second attempt (gear), as they did before.

The long lanes ran on the cells and logic of commit 691c62a. Commit 751a145, made after they ran, changed the detector (spice/detector.sp), which sits on the mux block's tap in the lane with strobe and swap held low, and the encoder and PRBS checker in rtl/. The lanes predate both changes.
