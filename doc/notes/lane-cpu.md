# Lane CPU time

The lane bench simulates the whole transistor lane (1,392 sg13_lv MOS, 416 npn13G2 and 237 kit resistors in the blocks of the g runs below) with the logic's word path in Icarus, the pads, the twinax model and the receiver. The first lane cost 4.34 CPU s per simulated bit at typ, and it sets the length of CI. Every run below is at typ, schematic, in its own folder under build/lane/. CPU is the user time of the ngspice process. The machine was shared with other benches while these ran, so we compare time points and Newton iterations as well, which do not depend on the load.

## Where the time goes

The first lane's deck (run before_typ, 32 ns, Sparse, every node saved) took 19,158 time points and 73,458 Newton iterations, so each point needed 3.8 iterations. Device evaluation (the load) took 74% of the analysis, factoring 14% and solving 6%. The step never exceeded 2 ps, because `.tran 2p` with no maximum step sets the maximum to 2 ps, and three quarters of the steps sat at that limit (run f0_klu_5n).

We timed one Newton iteration of 200 copies of each kit device (folder micro) and counted the devices of each block:

| block | MOS | npn | resistors | device time per iteration (ms) | share |
|---|---|---|---|---|---|
| TSPC 5:1 registers (10) | 940 | 0 | 0 | 12.05 | 57% |
| CML SR5 (2) | 30 | 180 | 60 | 1.85 | 9% |
| driver | 103 | 6 | 2 | 1.34 | 6% |
| reset chain | 76 | 29 | 19 | 1.22 | 6% |
| CMOS divide-by-5 | 76 | 0 | 0 | 0.97 | 5% |
| mux block | 10 | 86 | 18 | 0.81 | 4% |
| CMOS-to-CML converters (10) | 30 | 20 | 60 | 0.63 | 3% |
| HBT divide-by-5 | 11 | 56 | 23 | 0.60 | 3% |
| DCC buffer | 44 | 4 | 7 | 0.59 | 3% |
| other blocks | 72 | 35 | 48 | 1.26 | 6% |

An sg13_lv MOS (PSP 103 through OSDI) costs 12 to 14 us per iteration, an npn13G2 7.7 us and a resistor 1.8 us. The ten TSPC registers alone took 11.8 ms per iteration (folder tspc_alone) against 17.7 ms for the whole lane (run f0_klu_5n), so they carry two thirds of the device time. The logic in d_cosim with its bridges took 1.5 CPU s for 28 ns on its own (folder cosim_alone), which is nothing. Its one effect is that ngspice lowers trtol from 7 to 1 for the whole circuit, and at a 2 ps maximum step that changes nothing (run f1_klu_trtol7_5n, with `set xtrtol=7` to keep trtol at 7, took 2,978 time points against 3,005).

## Settings tried

Each short run covers the first 5 ns of the lane bench (start-up, reset release at 2 ns and the dividers starting). Runs e0 to e2 still had the bench precharge of vbn, and the f and h runs the bias block's own start-up.

| run | settings | time points | iterations | CPU (s) | result |
|---|---|---|---|---|---|
| e0_default_5n | Sparse, 2 ps | 3,004 | 11,882 | 344 | reference |
| e1_klu_5n | KLU, 2 ps | 3,004 | 11,882 | 262 | same steps, factor and solve 22.7 s against 70.6 s |
| e2_klu_tmax5_5n | KLU, 5 ps, trtol 1 | 2,744 | 11,751 | 259 | 509 steps rejected |
| f0_klu_5n | KLU, 2 ps | 3,005 | 11,751 | 251 | reference for the f runs |
| f2_klu_trtol7_tmax5_5n | KLU, 5 ps, trtol 7 | 1,504 | 6,981 | 166 | half the points |
| f3_klu_trtol7_tmax10_5n | KLU, 10 ps, trtol 7 | | | | nan at 2.07 ns |
| f4_klu_trtol7_tmax5_gear_5n | as f2, gear | | | | nan at 0.70 ns |
| f6_klu_trtol7_tmax5_bclock_5n | as f2, clock without breakpoints | | | | nan at 2.82 ns |
| f7_sparse_trtol7_tmax5_bclock_5n | as f6, Sparse | | | | nan at 2.82 ns |
| f5_klu_saveall_5n | as f0, every node saved | 3,005 | 11,751 | 315 | 422 MB against 228 MB |
| h0_klu_bclock_5n | KLU, 2 ps, clock without breakpoints | 2,550 | 10,556 | 263 | 15% fewer points |

Every failure is the same. The self-heating node of the driver's pre tap (xqpren) gets a nan, ngspice reports "The temperature limiting function received NaN", and the step collapses to 1e-23 s. KLU and Sparse fail at the same instant, so the solver is not the cause. A whole run at the f2 settings (g1_klu_trtol7_tmax5_28n) failed the same way at 5.32 ns. Giving the twinax's T lines an initial state, which brings the pads to their common mode from 0.2 ns, did not stop it either (k0_lineic_klu_trtol7_tmax5_12n, nan at 2.20 ns). We kept the 2 ps maximum step until the runs below.

The bench clock's pulse sources made ngspice restart with a short step at each of their four corners per period, a quarter of all steps. A function of time gives the same trapezoid (within 1e-15 V of the pulse over 1 ns, in a deck of the source alone) with no breakpoints.

## Steps of 3 and 4 ps

With the channel started at its DC state (see the note on the lane operating point) we tried the step once more. Every run below is at typ on one copy of the blocks (build/integration/snap1), with the codes that the logic held at ready around the typ model (dcc_code 185, pre 4, post 44). The 5 ns runs are in build/integration/t3_*, the whole runs in build/integration/w_*.

| run | settings | time points | rejected | iterations | CPU (s) | result |
|---|---|---|---|---|---|---|
| t3_2p_5n | KLU, 2 ps, trtol 1 | 2,540 | 7 | 10,401 | 231 | reference |
| t3_3p_5n | KLU, 3 ps, trtol 1 | 2,233 | 361 | 9,819 | 237 | no gain, pad within 8 mV of the reference |
| t3_4p_5n | KLU, 4 ps, trtol 1 | 2,351 | 622 | 10,436 | 243 | no gain |
| t3_3p_trtol7_5n | KLU, 3 ps, trtol 7 | 1,693 | 0 | 7,807 | 174 | pad within 12 mV of the reference |
| t3_4p_trtol7_5n | KLU, 4 ps, trtol 7 | 1,279 | 1 | 6,351 | 155 | |
| p4_slow_cold_5n, p4_fast_5n | as t3_4p_trtol7_5n at slow_cold and fast | 1,278, 1,281 | | 7,527, 8,095 | 141, 162 | no nan |
| nan_10p_trtol7_3n | KLU, 10 ps, trtol 7 | | | | | nan at 0.32 ns |

With trtol left at 1 a longer step is rejected as often as it is taken, so only trtol 7 gains. Three whole runs of 30 ns then compared the settings:

| run | bit errors | bits compared | eye height (mV) | eye width (UI) | energy (pJ/bit) | time points | iterations | CPU s per bit |
|---|---|---|---|---|---|---|---|---|
| w_2p_30n | 0 | 268 | 128.36 | 0.80 | 18.83 | 15,668 | 65,607 | 3.20 |
| w_3p_trtol7_30n | 0 | 268 | 128.40 | 0.80 | 18.83 | 10,070 | 48,007 | 2.16 |
| w_4p_trtol7_30n | 0 | 268 | 128.45 | 0.80 | 18.83 | 7,602 | 38,741 | 1.90 |

Both longer steps compared the same 268 bits as the 2 ps run, with the same decision on every bit, and moved the eye height by 0.04% and 0.07%. Every far-end sample stayed within 1.0 mV of the 2 ps run. The lane deck therefore runs a 4 ps maximum step with `set xtrtol=7`. At 4 ps the Icarus shim printed "Error: time reversal" six times, each 0.15 ns after a rising clk320 edge from 7.97 to 29.85 ns, after ngspice had rejected a step that the logic had already been advanced through. The shim carries on, and the logic's inputs then lag by less than one step (1.9 ps in the first case), which its 3.1 ns word timing does not notice. The 3 ps setting gave no such message and is the one to fall back to if another corner meets the nan.

The nan was looked at once, in two 1 ns runs at 10 ps and trtol 7 that saved the pre tap's nodes (nan2_pre4 with pre 4, nan2_pre0 with pre 0). Both failed at 0.32 and 0.36 ns, while vbn was still rising (0.48 V against 0.545 V). At the last accepted point xqpren was the off side of its pair, with 1.2 uA of collector current, a base current of -9 uA (the falling base discharging its junctions), Vbe of 0.57 V, Vce of 0.82 V and a temperature rise of only 0.039 K. The nan is therefore not a state the device reaches. It comes from a Newton iterate of a long trial step, on the smallest device (Nx = 2) while it is nearly off and its emitter node (10 fF of wire) is held only by its partner. The keep-alive sink does not cause it, because the run at pre 4, where the tail carries 0.51 mA, failed as the run at pre 0 did, where it carries only the 10 uA.

## Comparison over a whole run

We kept KLU and the clock without breakpoints, and compared them with the default settings over a whole run of the new deck on the same copy of the blocks:

| run | settings | bit errors | bits compared | eye height (mV) | eye width (UI) | first bit (ns) | energy (pJ/bit) | time points | iterations | CPU s per bit |
|---|---|---|---|---|---|---|---|---|---|---|
| g0_default_28n | Sparse, pulse clock | 0 | 210 | 107.13 | 0.60 | 0.549 | 19.37 | 17,233 | 68,130 | 4.32 |
| g2_klu_bclock_28n | KLU, clock function | 0 | 210 | 107.22 | 0.60 | 0.549 | 19.37 | 14,576 | 61,095 | 3.17 |

Both sets of figures come from the bench's final measurement, which compares only the bits sent after the pads settle. Both runs compare the same bits with no error, and the eye height moves by 0.08%. Both runs are 28 ns long, which gives 210 compared bits, so the deck now runs 32 ns (doc/notes/lane-run-length.md). Saving only the nets the bench reads cut the memory from 1.44 GB to 0.23 GB but not the CPU (4.32 s per bit in g0 against 4.34 in before_typ).

## Result

| run | deck and blocks | simulated (ns) | time points | iterations | peak memory | CPU s per simulated bit |
|---|---|---|---|---|---|---|
| before_typ | first deck, Sparse, every node saved, committed blocks with the 8-bit DCC DAC | 32 | 19,158 | 73,458 | 1.44 GB | 4.34 |
| after_typ | bench/lane.sp, KLU, clock function, blocks as they stood at the run | 32 | 16,885 | 70,234 | 0.23 GB | 3.01 |
| signoff sim, typ | the same, run by `signoff sim signoff/casel.toml lane --corner typ` | 32 | 16,839 | 70,136 | | 2.89 |
| signoff sim, typ, 4 ps | bench/lane.sp with the channel at its DC state, 4 ps and trtol 7, codes from the logic at ready | 30.5 | 7,727 | 39,381 | 0.15 GB | 1.76 |

Run after_typ (`python3 bench/lane.py lane`, typ, schematic) carried PRBS7 with no error in 271 compared bits, with a far-end eye of 100.3 mV and 0.62 UI, the first bit 0.548 ns after the load edge and 19.07 pJ/bit. The signoff sim run (folder build/signoff/casel.sim.lane/spec/lane/typ) gave 272 bits, no error, 99.7 mV, 0.61 UI, 0.548 ns and 19.10 pJ/bit. Several blocks had changed since the g runs (bias start-up, clock input and tree, converters, driver, predrivers, mux block, reset chain), so only the g runs compare settings on one circuit.

With a 2 ps step the lane cost 2.9 to 3.2 CPU s per simulated bit at typ against 4.3. The device evaluation of the TSPC registers at that step set the floor. The 4 ps step with trtol 7 brings a whole typ run to 1.90 CPU s per bit (w_4p_trtol7_30n) and 1.76 under signoff sim (857 CPU s of ngspice for 30.5 ns, folder build/signoff/casel.sim.lane/spec/lane/typ), under the 2.0 aimed for. The whole lane bench, with its block runs, bring-up and measurement, took 1,064 CPU s and 16 min 52 s of wall time there. Only typ has been run whole with it, and slow_cold and fast only for their first 5 ns.

## After the driver enable, the equal-element DAC and the converter's level shift

The clean-clone CI run of commit c02b291 ran the lane whole at every corner with the 4 ps step:
1.22 CPU s per simulated bit at typ, 1.14 at slow, 1.38 at slow_cold and 1.42 at fast (761 to
882 CPU s of ngspice a corner), against 3.0 to 4.3 for the first lane. The DCC cascodes no longer
see a Vce excursion after the ramp, and every corner compares 276 or 277 PRBS7 bits. That CI run took 29.0 minutes of wall time on 8 cores shared with eight
other ngspice runs.
A second clean-clone run, of commit ea9faba on an otherwise idle machine, gave the same figures at 1.06, 1.00, 1.26 and 1.33 CPU s per bit (653 to 792 CPU s a corner), and the whole .ci/run took 13.6 minutes.
A third, of commit 331c48b, ran the same 7,708 time points at typ (7,722 at fast) with the same figures, but at 1.24 to 1.69 CPU s per bit and 17.3 minutes in all, so the machine's speed varies by about a quarter between runs.

## Where the time goes on commit ef14cf9

We ran the lane deck of commit ef14cf9 by hand at typ (`make lane-deck CORNER=typ`, then `ngspice -b bench/lane.sp` in the run folder, mux block extracted, every other block schematic, the logic's codes at ready: dcc_code 183, ffe_pre 5, ffe_post 43). The machine carried 7 to 11 runnable processes on its 8 cores throughout, so CPU seconds run high: the signoff sim run in the result table above took 21.8 ms per Newton iteration against the 28 ms here. Time points and iterations do not depend on the load.

| run | simulated (ns) | time points | rejected | Newton iterations | per point | CPU (s) | CPU per iteration (ms) |
|---|---|---|---|---|---|---|---|
| whole run, deck as on ef14cf9 | 30.5 | 7,699 | 8 | 38,187 | 4.96 | 1,060 | 27.8 |
| first 8 ns, 0 to 2 ns (rst_n held) | 2 | 522 | 0 | 2,476 | 4.74 | 65 | 26 |
| first 8 ns, 2 to 5 ns (dividers start) | 3 | 756 | 0 | 3,739 | 4.95 | 98 | 26 |
| first 8 ns, 5 to 8 ns (words loading) | 3 | 758 | 1 | 3,775 | 4.98 | 115 | 30 |

The whole run is 34.8 CPU s per simulated ns and 2.17 per simulated bit. Device evaluation takes 86.5% of the analysis, factoring 6.7%, solving 1.9% and the truncation error 2.2%. The 4 ps maximum step sets every step (3.97 ps on average), and nearly every point needs about five Newton iterations, whether the dividers run or not. The 8 GHz CML clock path, which switches from the start, keeps the count there even while rst_n holds the dividers and the registers still.

The run is therefore priced at about 1,250 iterations per simulated ns, and only fewer simulated ns or fewer iterations per point can make it cheaper. Its phases at typ are:

| phase | from (ns) | to (ns) | share of the run |
|---|---|---|---|
| supply ramp and bias start, rst_n held | 0 | 2.0 | 7% |
| dividers start, rst_lane_n, the logic's first load edge | 2.0 | 7.82 | 19% |
| PRBS7 sent that reaches the far end before the stop | 7.82 | 25.8 | 59% |
| last flight time (twinax 4.71 ns) | 25.8 | 30.5 | 15% |

The first two phases are the bias's 2 ns and the latency of the reset chain and the logic, and the 254 compared bits with their flight time need the rest. The stop of 30.5 ns leaves 22 bits more than 254 at typ for the slower corners (see the note on the run length).

## Settings tried on the lane of ef14cf9

Every run below is at typ on the run folder above, with the deck of ef14cf9 and one change. The 8 ns runs report the iterations of their first 8 ns.

| run | change | simulated (ns) | time points | Newton iterations | result |
|---|---|---|---|---|---|
| reference | none | 8 | 2,036 | 9,990 | |
| step 5 ps | `.tran 2p {stop} 0 5p uic` | | | | nan at 2.57 ns in the detector's xpreb |
| step 6 ps | 6 ps | | | | nan at 0.76 ns, xpreb |
| step 6 ps, gmin | 6 ps, `.option gmin=1e-10` | | | | nan at 0.76 ns, xpreb |
| step 6 ps, rshunt | 6 ps, `.option rshunt=1e10` | | | | nan at 0.88 ns, xpreb |
| step 6 and 8 ps, governed | a capacitor node driven at 40 GHz, beside the lane until 8 ns, holds the step at 3.0 to 4.2 ps there | | | | nan at 0.50 and 0.57 ns, xpreb |
| Gear | `.option method=gear` | 8 | 2,049 | 10,008 | no gain |
| reltol | `.option reltol=2e-3` | 8 | 2,035 | 9,782 | 2.1% fewer |
| absolute tolerances | `.option abstol=1e-9 vntol=1e-4` | 8 | 2,036 | 9,609 | 3.8% fewer |
| clock held from 5 ns | bench clock held low from 5 ns | 8 | 2,030 | 8,516 | 3.06 iterations a point from 5 to 8 ns |

No maximum step above 4 ps survives start-up, even where a governing node keeps the steps themselves near 4 ps, so the step stays at 4 ps. Gear and a looser reltol buy nothing worth their risk to accuracy. The absolute tolerances are far below every current and level the bench reads, and we keep them. A lane whose clock stands still costs 3 iterations a point against 5.

## The bench clock stops for the last flight time

The far end at time t depends on the pads only up to t less the twinax's flight time, because the channel is its fitted port networks followed by lossless lines of 4.71 ns. Whatever the lane does in the last 4.71 ns of a run therefore reaches the receiver after the run has ended. The bench clock now stops at the first clock period boundary after the stop less 4.7 ns (25.875 ns for the 30.5 ns run, clock low), and the lane, the logic and the pads stand still from there while the channel carries the last bits to the far end. The far-end eye is measured as before. The pad eye, the first-bit latency, the energy and the pads' common mode are read up to the clock stop, and a run whose clk320 still toggles 1 ns after it fails. The bench prints the clock stop and the CPU time of the transistor lane (lane_cpu_s).

| run, typ, hand | bit errors | bits compared | eye height (mV) | eye width (UI) | first bit (ns) | energy (pJ/bit) | soa warnings | time points | iterations | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| deck of ef14cf9 | 0 | 276 | 128.454 | 0.784 | 0.562 | 18.455 | 0 | 7,699 | 38,187 | 1,060 |
| clock stop | 0 | 276 | 128.453 | 0.784 | 0.562 | 18.460 | 0 | 7,688 | 35,855 | 926 |
| clock stop and absolute tolerances | 0 | 276 | 128.453 | 0.784 | 0.562 | 18.460 | 0 | 7,688 | 34,736 | 899 |

Both runs compare the same 276 bits with no error, and the eye height moves by 0.001 mV. The energy moves by 0.03% because its window now ends at the clock stop. The two runs with the clock stop ran side by side at a load of 9 to 11, the reference alone at about 7, so their CPU seconds flatter the change less than the 9% fewer iterations.

## Folded tail fingers

The extracted mux block draws each tail current source as separate 4 um fingers, and the deck now includes the leaf blocks with each MOS's parallel fingers folded into one instance with m (cells_folded.spice, 190 fingers fewer, written by `bench/lane.py prepare` through bench/measure/netlist.py, as the clock-path bench does). We ran the deck both ways in one typ run folder (codes 180, 5, 43 from the model's block runs on 27220e2, mux block extracted, every other block schematic), side by side at a load of 1 to 4:

| deck | bit errors | bits compared | eye height (mV) | eye width (UI) | first bit (ns) | time points | iterations | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| every finger | 0 | 276 | 127.658 | 0.776 | 0.561475 | 7,686 | 34,779 | 931.7 |
| folded | 0 | 276 | 127.660 | 0.776 | 0.561533 | 7,696 | 34,825 | 853.4 |

The two runs agree to 1e-11 V over their first 2,019 points, to 7.976 ns. There ngspice rejects a step that the Icarus shim had already advanced through ("time reversal"), and the retried step differs in its last bit, so every later step differs. That moves the eye height by 0.002 mV and the first bit by 0.06 ps, far under what the 4 ps step itself moves, and a repeat of either deck gives its own figures exactly. Folding saves about 8% of the CPU time (8.4 and 7.6% in two pairs), 2.3 ms an iteration.

## Reading the lowest Vce cheaply

The lane's 428 npn13G2 have 373 distinct collector and emitter nets. Saving all of them and writing them as a binary raw file at the end left the CPU time of a 4 ns piece unchanged (96.1 s against 96.0 s, same points and iterations, run side by side) and added 9 MB of memory. A whole run writes about 27 MB, which the bench can read, take the lowest Vce of each device from the end of the supply ramp to the clock stop, and delete. bench/startup.py already finds the nets (bench/measure/netlist.py, npn_terminals).

## Every corner with the clock stop

We ran the deck of ef14cf9 and the deck with the clock stop and the absolute tolerances in copies of one run folder per corner (`make lane-deck CORNER=...` on this branch, mux block extracted, every other block schematic), each with the codes that the logic reached there. At slow, slow_cold and fast the two decks ran side by side, and the typ pair is the one above.

| corner | codes (dcc, pre, post) | deck | bit errors | bits compared | eye height (mV) | eye width (UI) | first bit (ns) | energy (pJ/bit) | time points | iterations | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 183, 5, 43 | ef14cf9 | 0 | 276 | 128.454 | 0.784 | 0.562 | 18.455 | 7,699 | 38,187 | 1,060 |
| typ | | clock stop | 0 | 276 | 128.453 | 0.784 | 0.562 | 18.460 | 7,688 | 34,736 | 899 |
| slow | 179, 6, 44 | ef14cf9 | 0 | 276 | 126.466 | 0.768 | 0.409 | 16.547 | 7,698 | 35,105 | 985 |
| slow | | clock stop | 0 | 276 | 126.468 | 0.768 | 0.409 | 16.536 | 7,686 | 31,217 | 896 |
| slow_cold | 177, 5, 41 | ef14cf9 | 0 | 276 | 126.916 | 0.800 | 0.424 | 16.078 | 7,693 | 45,977 | 1,233 |
| slow_cold | | clock stop | 0 | 276 | 126.913 | 0.800 | 0.424 | 16.080 | 7,682 | 41,522 | 1,130 |
| fast | 186, 6, 39 | ef14cf9 | 0 | 277 | 126.648 | 0.808 | 0.663 | 20.336 | 7,706 | 48,359 | 1,296 |
| fast | | clock stop | 0 | 277 | 126.645 | 0.808 | 0.663 | 20.344 | 7,692 | 43,313 | 1,179 |

Every corner compares the same bits with no error and no operating-area warning, and no eye height moves by more than 0.003 mV. The iterations fall by 9.0 to 11.1%, and the CPU time of the side-by-side pairs by 8.4 to 9.1%. slow_cold and fast need about six iterations a point against five at typ and slow, so they cost the most.

The lane is still far from 600 CPU s a corner. At about 1,250 iterations per simulated ns the 25.9 ns in which the lane must run cost about 30,000 iterations before the clock stops, and the bias's 2 ns and the latency from rst_n to the first load edge take 7.8 ns of them. The step cannot grow, no solver setting cut the iterations by more than 4%, and only the last flight time could be made cheap. At the 21.8 ms per iteration of the signoff sim run in the result table above, 600 s is about 27,500 iterations, and at the 26 to 28 ms of these runs about 22,000. Getting there needs fewer simulated ns before the first load edge or a cheaper device evaluation, which no bench setting gives.

`signoff sim signoff/casel.toml lane --corner typ` on commit ff0b546 (block runs and bring-up as on ef14cf9, mux block extracted) printed the same figures as the hand run: no error in 276 bits, 128.453 mV, 0.784 UI, 0.562 ns, 18.46 pJ/bit, no operating-area warning and a model error of 9.17%, with 7,688 time points and 34,736 iterations. The transistor lane took 983 CPU s (lane_cpu_s) and the model bench before it 764 s, 1,748 s and 25.9 minutes of wall time in all, on the machine at a load of about 9.
