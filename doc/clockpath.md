# Clock-path bench

The clock-path bench closes the logic's duty-cycle loop around the transistor clock path. The real `casel_logic` runs in Icarus through d_cosim, drives the DCC buffer's 8-bit DAC, the detector's strobe and swap, and takes the detector's decision back, while ngspice simulates the clock from the bench source to the muxes' clock pairs. After the two searches the bench measures the even and odd UI at the main mux output, which is the quantity the rows dcc_ui_mismatch and dcc_ui_mismatch_samples bound at 3 ps.

The bench is `python3 bench/clockpath_loop.py` (command bench `clockpath`) around the deck bench/clockpath_loop.sp. `signoff sim signoff/casel.toml clockpath --corner slow --samples 0 --at duty=0.55` runs one nominal point (`make clockpath CORNER=slow DUTY=0.55`), `--corner typ --samples 4` runs the nominal point and the four mismatch samples that dcc_ui_mismatch_samples asks for, and `make clockpath-hand CORNER=slow DUTY=0.55` runs the deck by hand in build/clockpath/hand/.

## Deck

| part | in the deck |
|---|---|
| supplies and bias | vcc and vdd ramp from zero in 100 ps, bias.sp from the 100 uA reference |
| bench clock | 8 GHz at the row's duty, +-0.3 V on each side from 50 ohm, 15 ps 20-80 edges, 100 fF of pad on each pin |
| clock path | clock_input, dcc_buffer with its DAC, clock_tree, with the lane's wire estimates |
| mux branch | the mux block as extracted (capacitance only), e0 held high, o0 low and en high, each from 300 ohm at 0 or 300 mV below vcc with 15 fF of wire, so main toggles every UI |
| mux outputs | a predriver (spice/predriver.sp) on each of main, pre and post, its outputs loaded by 20 fF of wire |
| shift register branch | ten two-emitter clock pairs under cascodes for the twenty 0.9 mA latch pairs, 40 fF of wire |
| divider branch | six two-emitter clock pairs for the twelve 0.6 mA pairs of the HBT divider and the reset flops, 15 fF of wire |
| detector | detector.sp on the mux block's lckp and lckn |

The extraction draws each tail current source of the mux block as separate 4 um fingers. The script folds the parallel fingers of every MOS into one instance with m before the run, which gives the same currents, charges and waveforms at 38% less CPU time a point (see the note on the bench's cost). The step is held at 4 ps with trtol at 7, as in the lane. The run saves the main output, the tap, the strobe pin and the detector's averaged difference, and nothing else.

## Detector

The detector limits the tap before it averages it, so the loop balances the tap's zero crossings rather than its levels. It draws 0.142 to 0.150 mA from vcc at typ over the detector bench's 8 samples (supply_ma), about 60 uA less than the detector it replaced (0.207 mA).

| stage | built from | current |
|---|---|---|
| swap and limiter | two npn13G2 pairs with their bases on the tap, the second crossed over, of which the swap turns one pair's tail on through lv gate switches, with 3 kohm rppd loads from a feed 0.5 V below vcc | 100 uA |
| RC average | the loads with 45 fF across the collectors, then three rppd sections of 2.8, 4.5 and 20 kohm with 22, 10 and 2 fF across the pair, nothing to ground | none |
| preamplifier | one npn13G2 pair with 10.4 kohm loads, gain about 10, 2 fF neutralising capacitors | 50 uA |
| StrongARM and latch | sg13_hv nmos StrongARM on vcc, clocked through the strobe's level shifter, with hv setters into an lv NAND latch that strobe low precharges | switching only |

The offsets of the average, the preamplifier and the StrongARM sit behind the swap and leave the mean of the two searches. The input pairs' own offsets do not, but they are read at the tap's slope of about 24 to 31 mV/ps, about 0.2 ps sigma in the mean. At typ the DAC draws 0.84 mA from vcc with its cascodes' keep-alive and their divider, and the bias 0.93 mA with its reference (build/limiter/budget_typ, a hand operating point). Detector, DAC and bias come to about 1.92 mA against the 2 mA of the power budget, with the level shifters' switching current on top.

The detector bench (bench/detector.sp) searches the trip with swap low and high, as the logic does, then again with the tap's level lifted by +20 mV and by -20 mV with no duty error. Each trial runs from the supply ramp with steps of at most 8 ps and ends once the decision latch has set, and each search after the first is centred on the trips found before it (see the note on the detector bench's cost). Its figures at typ over 8 samples, before and after that change (`signoff sim signoff/casel.toml detector --corner typ --samples 8 -j 1` on ef14cf9 and on 5cdf52e, schematic):

| figure | meaning | 8 samples at typ, before | after |
|---|---|---|---|
| error_ps | mean of the two trips, the row detector_error (at most 2 ps) | 0 to 0.141 ps | 0.020 to 0.098 ps |
| trip_straight_ps, trip_swapped_ps | the two trips as tap high less low time | -0.95 to +2.58 ps, -2.55 to +0.83 ps | -0.97 to +2.53 ps, -2.49 to +0.93 ps |
| level_offset_ps | larger move of the mean trip for ±20 mV of level offset, our own figure, no row | 4.50 to 4.78 ps | 4.52 to 4.77 ps |
| level_offset_crossings_ps | how far the same offsets move the tap's own zero crossings, the move the loop should make | 3.489 to 3.492 ps | 3.489 to 3.493 ps |
| gain_mv_per_ps, settle_ns, ripple_mv | averaged difference per ps, settling to 0.1 ps of a 10 ps step, ripple | 2.40 to 2.51, 4.24 to 4.55 ns, 0.070 to 0.080 mV | 2.40 to 2.51, 4.22 to 4.53 ns, 0.069 to 0.078 mV |
| supply_ma | detector current from vcc | 0.142 to 0.150 mA | 0.142 to 0.150 mA |
| cpu_s | CPU time of ngspice and the post script | 390 to 439 s (samples 4 to 6) | 101 to 113 s |

Sample by sample the new error_ps lies within 0.09 ps of the old, each trip within 0.14 ps and level_offset_ps within 0.11 ps, because trials at 8 ps read a mismatched detector's average up to about 0.1 ps off. That is a twentieth of the row. On that loaded machine three of the old runs (samples 4 to 6) went past the bench's 10 minutes and gave no value, so their figures and every old CPU time above come from the same decks run by hand with ngspice.

The RC average of the levels that the detector replaced would move its mean trip by about 8.3 ps for the same offsets (20 mV at 2.4 mV/ps). Nominal figures at the four corners, each pair before and after (`signoff sim signoff/casel.toml detector --corner C --samples 0 -j 1` on 5cdf52e, and the deck of ef14cf9 with the same corner settings run by hand with ngspice, schematic; CPU s as above):

| corner | trip_straight_ps | trip_swapped_ps | level_offset_ps | level_offset_crossings_ps | gain (mV/ps) | settle_ns | ripple_mv | supply_ma | CPU s |
|---|---|---|---|---|---|---|---|---|---|
| typ | -0.016, +0.031 | -0.016, +0.008 | 4.59, 4.58 | 3.490, 3.491 | 2.454, 2.454 | 4.44, 4.42 | 0.0744, 0.0731 | 0.1460, 0.1460 | 417, 114 |
| slow | +0.016, +0.031 | +0.016, +0.008 | 4.97, 4.92 | 3.492, 3.493 | 2.520, 2.519 | 5.25, 5.21 | 0.0392, 0.0389 | 0.1402, 0.1402 | 443, 107 |
| slow_cold | +0.016, +0.031 | +0.016, +0.008 | 5.53, 5.52 | 3.492, 3.493 | 2.421, 2.420 | 5.26, 5.17 | 0.0402, 0.0398 | 0.1316, 0.1316 | 423, 111 |
| fast | -0.016, -0.031 | -0.016, -0.008 | 4.59, 4.52 | 3.488, 3.488 | 2.321, 2.320 | 3.69, 3.67 | 0.1446, 0.1419 | 0.1519, 0.1519 | 403, 104 |

The model's block runs read trip_straight_ps, trip_swapped_ps, search_failures, supply_ma, gain_mv_per_ps, settle_ns and ripple_mv from the same deck at each corner. The ripple stays within the 0.2 mV allowed at fast. From a step of 10 ps well after the start-up the average settles to 1/320 in 5.5 ns at typ, 4.7 ns at fast and 6.6 ns at slow_cold (build/limiter/rc/n_final). All the CPU times above were taken on a machine loaded with other simulations (a load of about 9 on 8 cores), so they run high. The old ones are the user and system time of ngspice, the new ones the bench's own cpu_s.

## Logic in the loop

`casel_clockpath_cosim` (rtl/casel_clockpath_cosim.sv) holds `casel_logic` unchanged with one input and one output vector. A small host inside it writes SEARCH_WAIT (from `+search_wait=N` in the d_cosim model line) and the start bit four reg_clk cycles after rst_n rises, so the sequencer goes on to ready once the calibration passes. It then reads STATUS, DCC_SEARCHES and DCC_CODE over the bus and prints them, with one line for each decision.

| signal | path | delays |
|---|---|---|
| clk160, reg_clk, rst_n (also rst_lane_n), dcd_decision | adc_bridge at vdd/2 | 10 ps |
| the logic | d_cosim, simulation="ivlng" | 50 ps |
| dcc_code, dcd_strobe, dcd_swap | dac_bridge from 0 to vdd, then 1 kohm to the pin | 50 ps edges |
| dcd_decision | 5 fF of logic input and wire | |

## Bench timing against the chip

The chip's loop takes about 1.3 us after a 1.6 us clock wait, which no transistor run can afford. The bench keeps every logic clock locked to ckin and changes only the rates and the settling time, through the clocks and the register port.

| item | chip | bench |
|---|---|---|
| clk160 | ckin/50, 6.25 ns | eight times ckin (15.6 ps) for the clock wait, then in each decision ckin/5, ckin/6 or ckin/7 while the detector settles, ckin/7 for the first two strobe cycles and ckin/3 for the last two, eight times ckin after the last strobe |
| reg_clk | host clock, 40 MHz | 31.25 ps in the clock wait, 1.75 ns while the searches run, 31.25 ps after the last strobe |
| clock wait | 256 clk160 cycles, 1.6 us | 4.1 ns, while the bias and the self-heating settle |
| SEARCH_WAIT | 8 at reset, 56 ns of settling before each strobe | 7, written by the host, 8 cycles of settling: 5 ns at typ and fast, 6 ns at slow, 7 ns at slow_cold and at any other corner |
| decision taken by the loop | 12.5 ns after the strobe rises | 1.75 ns after the strobe rises, 1.64 ns after it reaches the detector |
| one decision | 13 clk160 cycles, 81 ns | 12 cycles, 7.5, 8.5 or 9.5 ns |
| calibration time-out | 8 SEARCH_WAIT + 128 reg_clk cycles, 4.8 us | 184 reg_clk cycles, 322 ns, against 120 to 152 ns of searches |
| rst_lane_n | rst_n after the divider chain | the bench's rst_n itself, released at 1 ns |
| clk320 and the word path | running from the dividers | clk320 held low, the word path idle |
| start bit | set by the host after it has written the FFE codes | set with SEARCH_WAIT, before the calibration ends |

The settling at each corner brings the averaged difference at the strobe at least as close to its settled value as 7 ns did at slow_cold. Over the last ten decisions of runs with 7 ns throughout, the average at 5 ns was within 0.037 ps of tap mismatch of its value 3 ns after the strobe at typ, at 6 ns within 0.044 ps at slow, and at 7 ns within 0.093 ps at slow_cold. At slow_cold the swap sets it, because the limiter tail it turns on takes several nanoseconds to reach its current there (see the note on the swap's settling). The detector decides in 1.24 ns at slow, its slowest corner, for 0.1 ps of tap mismatch, so the 1.64 ns leave room for inputs down to about 0.001 ps (see the note on the decision time), and the last two strobe cycles give the host 0.75 ns after the decision is taken to see it move. The schedule repeats every twelve clk160 cycles from the third slow edge, where the loop leaves idle, and the script fails a run whose decisions do not end where the schedule ends them. reg_clk must stay at most half as fast as clk160 while the searches run, or the calibration time-out fires first, and after the searches clk160 must run fast with it, or the watchdog reports a stopped clock before ready.

## Figures

| figure | meaning |
|---|---|
| ui_mismatch_ps, ui_signed_ps | main output, UIs that begin at a rising crossing less those that begin at a falling one, over at least 16 UIs from 1.5 ns after the frozen code reached the DAC (bench/measure/ui_mismatch.py) |
| tap_signed_ps | the same at the tap, high less low time of lckp - lckn |
| tap_mid_mv | halfway between the tap's highest and lowest value over the same window, its level offset |
| code_straight, code_swapped, code_final | the two searches' end codes and the frozen code, read over the register bus |
| ready, error, dac_saturated | the logic's status when it finished |
| detector_gain_mv_per_ps | averaged difference at the strobe per ps of tap mismatch, fitted over the 16 decisions |
| ripple_ps | largest averaged-difference ripple sampled at a strobe edge, over the gain |
| cpu_s, ngspice_cpu_s, sim_ns, settle_ns | CPU time of the whole command and of ngspice, simulated time, settling before each strobe |
| unsteady_decisions, soa_warnings, finished_ns, measure_start_ns, time_points, newton_iterations | decisions whose detector output moved during the strobe (settling late but before the loop took it), operating-area warnings after the ramp, when the logic finished, where the window starts, the run's statistics |

The script checks the trace against the searches of the logic note: each decision moves only its own search, `decision ^ dcd_swap` set clears the trial bit, the codes read back are the end codes and the frozen code is their rounded mean. It fails when a decision changed after the loop took it, when a decision did not end where the clock's schedule ends it, when ngspice fails, when the loop never finishes, when a figure is missing, and when the logic ends in error.

## Results

Every figure below is from the extracted mux block (capacitance only, as signoff extracts it for signoff/casel.toml) with the limiting detector. The points at slow, slow_cold and fast are `signoff sim signoff/casel.toml clockpath --corner CORNER --samples 0 --at duty=DUTY`, and the typ points are `signoff sim signoff/casel.toml clockpath --corner typ --samples 4 --at duty=DUTY`, each the nominal run and the kit's four mismatch samples. The slow_cold points ran on 4c3185e, whose script did not yet print tap_mid_mv, so their mid levels were read afterwards from the same run folders with `python3 bench/clockpath_loop.py measure`; every other point ran on 64631cc, whose deck and cell folding are those of 4c3185e. "Before" gives the points of record with the deck as it was before (ef14cf9 and its forerunners): `signoff sim` at typ, hand runs at slow_cold and fast whose CPU s is that of ngspice alone, and for slow and for slow_cold at 55% the clean-clone CI run of 751a145 as the README gives it, to two decimals and with one CPU range for each corner. Every CPU figure comes from a machine shared with other simulations.

| corner | duty | sample | codes before | codes (straight, swapped, frozen) | main signed (ps) | ui_mismatch_ps before | ui_mismatch_ps | tap signed (ps) | main less mirrored tap (ps) | tap mid level (mV) | ripple (ps) | unsteady | simulated ns | CPU s before | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 0.45 | nominal | 181, 181, 182 | 181, 181, 182 | -0.201 | 0.203 | 0.201 | +0.537 | +0.335 | -1.3 | 0.0050 | 1 | 130.5 | 859 | 719 |
| typ | 0.45 | 1 | 186, 178, 183 | 189, 194, 192 | -0.551 | 0.348 | 0.551 | +1.438 | +0.886 | -10.1 | 0.0045 | 1 | 130.5 | 848 | 714 |
| typ | 0.45 | 2 | 177, 188, 183 | 165, 167, 167 | +0.285 | 0.692 | 0.285 | -0.636 | -0.351 | +10.8 | 0.0053 | 2 | 130.5 | 828 | 701 |
| typ | 0.45 | 3 | 200, 193, 197 | 165, 188, 177 | +0.336 | 0.316 | 0.336 | +0.368 | +0.704 | -0.6 | 0.0074 | 1 | 130.5 | 840 | 729 |
| typ | 0.45 | 4 | 169, 181, 176 | 169, 162, 166 | -0.076 | 0.692 | 0.076 | +0.129 | +0.052 | +6.2 | 0.0078 | 1 | 130.5 | 854 | 761 |
| typ | 0.55 | nominal | 74, 74, 75 | 74, 74, 75 | +0.200 | 0.203 | 0.200 | -0.347 | -0.147 | +1.5 | 0.0040 | 2 | 130.5 | 855 | 707 |
| typ | 0.55 | 1 | 82, 75, 79 | 85, 90, 88 | +0.120 | 0.310 | 0.120 | +0.289 | +0.409 | -6.9 | 0.0025 | 2 | 130.5 | 867 | 718 |
| typ | 0.55 | 2 | 72, 84, 79 | 61, 63, 63 | +0.910 | 0.413 | 0.910 | -1.734 | -0.824 | +13.5 | 0.0049 | 2 | 130.5 | 879 | 701 |
| typ | 0.55 | 3 | 92, 85, 89 | 56, 80, 69 | +0.926 | 0.124 | 0.926 | -0.688 | +0.238 | +1.9 | 0.0047 | 4 | 130.5 | 863 | 738 |
| typ | 0.55 | 4 | 65, 77, 72 | 63, 57, 61 | +0.521 | 0.361 | 0.521 | -0.919 | -0.398 | +8.6 | 0.0062 | 2 | 130.5 | 895 | 762 |
| slow | 0.45 | nominal |  | 178, 178, 179 | -0.445 | 0.45 | 0.445 | +0.845 | +0.400 | -1.2 | 0.0024 | 9 | 146.875 | 902 to 951 | 803 |
| slow | 0.55 | nominal |  | 77, 77, 78 | +0.266 | 0.27 | 0.266 | -0.438 | -0.172 | +1.6 | 0.0046 | 10 | 146.875 | 902 to 951 | 809 |
| slow_cold | 0.45 | nominal | 175, 175, 176 | 175, 175, 176 | -0.491 | 0.481 | 0.491 | +0.837 | +0.345 | -0.8 | 0.0010 | 6 | 163.25 | 1,232 | 1,013 |
| slow_cold | 0.55 | nominal |  | 81, 81, 82 | +0.051 | 0.05 | 0.051 | -0.192 | -0.141 | +1.1 | 0.0029 | 6 | 163.25 | 1,059 to 1,232 | 1,012 |
| fast | 0.45 | nominal | 185, 185, 186 | 185, 185, 186 | -0.273 | 0.264 | 0.273 | +0.521 | +0.248 | +0.4 | 0.0232 | 0 | 130.5 | 1,278 | 935 |
| fast | 0.55 | nominal |  | 69, 69, 70 | +0.287 |  | 0.287 | -0.389 | -0.102 | -0.5 | 0.0217 | 0 | 130.5 |  | 915 |

Every point reaches ready without error or dac_saturated, no decision changed after the loop took it, every decision ended where the clock's schedule ends it, and no run printed an operating-area line after the supply ramp. The nominal points keep the codes of every earlier point, and their ui_mismatch_ps moves by 0.010 ps at most (slow_cold, 45%), so dcc_ui_mismatch is met at every corner and duty with 0.49 ps at most. At typ and slow_cold, 45%, the decision traces repeat the earlier ones decision by decision. The tap before each strobe differs by up to 0.06 ps in the first decisions, where the shorter clock wait leaves the self-heating less settled, and by 0.011 ps at most from decision 7 on. "Unsteady" counts decisions that reached the detector's output after the first clk160 edge of the strobe but before the loop took them.

The kit draws each mismatch value as the netlist is read, instance by instance, so the folded tails, which draw fewer values, give every instance after them other values from the same seed. The samples are therefore four new draws of the same statistics and are not comparable one by one with the samples before. Over the eight samples main is left with 0.08 to 0.93 ps (typ, 55%, sample 3), against 0.12 to 0.69 ps over the eight before, so dcc_ui_mismatch_samples is met at typ on the extracted block. The searches split by up to 24 codes (sample 3), which the mean removes, against 12 codes before. The tap's mid level lies between -10.1 and +13.5 mV, and the sample with the largest offset (sample 2, +10.8 and +13.5 mV) leaves the tap 1.2 and 1.4 ps short of its nominal high less low time, while the mux block after the tap moves main about half as far the other way.

In the clean-clone CI run of 95d0e3a (shift registers with their own clock followers, the DAC on its own bias, the clock tree's SR trim at 14 fF, extracted mux block) the nominal runs leave 0.08 to 0.36 ps at main and freeze codes 175 to 187 at 45% and 70 to 82 at 55%. The four samples leave 0.02 to 1.09 ps at 45% and 0.04 to 1.45 ps at 55%, the largest with sample 1, whose searches end 28 codes apart (53 and 81). That is inside the 2.78 ps of the budget below, but above the 0.93 ps of the samples before, and the terms of sample 1 were not split.

## Senses

Each run prints its decision trace: the code and swap the detector saw, the raw decision at the four strobe edges, the tap's high less low time over the nanosecond before the strobe, and the code the search moves to. The nominal typ runs of the results table follow the logic note step by step:

- At 45% the tap's high half is 14.4 ps short at code 128. The straight decision reads zero, the trial bit stays and the code rises to 192. The swapped decision at 128 reads one, because the detector's inputs are exchanged, and `decision ^ dcd_swap` again says the high half is the shorter, so the swapped search also moves to 192.
- At 192 the high half is 3.3 to 3.4 ps long. The straight decision reads one and the swapped decision zero, and both searches clear bit 6 and try 160.
- The searches then close in: 176, 184, 180, 182, 181 at 45%, with the tap between -5.6 and +3.4 ps, and 96, 80, 72, 76, 74, 75 at 55%, each step the mirror image about code 128 of the 45% run. Both searches end on the same code, 181 at 45% and 74 at 55%, and the frozen code is the next one up, 182 and 75.
- Every decision that found the high half longer cleared the bit, and every one that found it shorter kept it, at both duties and in both searches.

At typ the detector's zero lies between +0.27 and +0.55 ps of tap high-minus-low time at 45% and between -0.63 and -0.36 ps at 55%, on the side of the bench's duty error in both searches alike, as it did with the detector that averaged levels (0.36 to 0.44 ps). Over the four corners it lies 0.20 to 0.85 ps from the tap's balance on that side, farthest at slow (between +0.53 and +0.85 ps at 45%). The main output sits 0.10 to 0.40 ps from the tap's mirror image in the nominal runs, the part the mux block adds after the tap.

## Residual budget

The worst nominal point is slow_cold at 45%, with 0.49 ps at the main output. There the tap's high half is 0.84 ps long at the frozen code 176, and the mux block turns that into 0.49 ps at main. We take the architecture's terms one by one from the runs of the results table.

| residual term | budget (worst corner) | measured | from |
|---|---|---|---|
| detector error after the two searches | 2.0 ps (row), 1.5 ps target | the detector's zero lies 0.20 to 0.85 ps of tap mismatch on the side of the duty error at every corner, in both searches alike, and with mismatch the searches split by up to 24 codes, which the mean removes | decision traces of the nominal runs, and the detector bench's detector_error of 0.14 ps at most over its 8 samples at typ |
| quantisation, one code at slow | 0.375 ps | 0.25 ps a code at fast near the balance (codes 184 to 188), 0.32 to 0.34 ps at slow (codes 178 to 180 and 76 to 78) | decision traces from before the DAC's elements got a bias of their own (f9b1e68), and a largest step of 0.324 ps at slow from bench/dac_sweep.py on that DAC (747a4af, every code, carries again at 1.5 ns a code, doc/notes/clock-dac-reach-spread.md) |
| ripple at the strobe | 0.1 ps | 0.001 to 0.008 ps at typ, slow and slow_cold, 0.022 to 0.023 ps at fast | ripple_ps of every run |
| main mux clock-pair offset, 3 sigma | 0.5 ps | 0.25 to 0.69 ps over 8 samples against the nominal run of the same duty, above 0.5 ps in samples 1 and 2 at both duties | main less the mirrored tap in each sample, which holds the rest of the mux block's mismatch after the tap as well |
| mux block drawing after the tap | 0.3 ps (row mux_ui_mismatch) | 0.10 to 0.40 ps between the tap's mirror image and main over the eight nominal runs, extracted | main less the mirrored tap in each nominal run |
| tap level offset ahead of the swap | no term | mid levels from -10.1 to +13.5 mV over 8 samples, and against the nominal run the loop leaves the tap 0.2 to 1.4 ps off, the most in sample 2 at +10.8 and +13.5 mV | the tap's mid level and high less low time at the end of each sample |
| total | 2.78 ps against the 3 ps row | 0.49 ps without mismatch (slow_cold, 45%), 0.93 ps with mismatch (typ, 55%, sample 3); 0.36 and 1.45 ps in the CI run of 95d0e3a (slow, 45%; typ, 55%, sample 1) | main output, ui_mismatch_ps |

The detector bench drives the tap from a trapezoid whose crossings and area agree, so its figure holds the offsets behind the swap and those of the input pairs, but not the 0.20 to 0.85 ps by which the detector's zero on the mux block's real tap differs from the tap's crossings. That part has the sign of the bench's duty error at every corner, so it acts like a gain error rather than an offset, and it is most of the tap's 0.84 ps at slow_cold.

The part after the tap carries more of the mismatch than its 0.5 ps line allows in two of the four draws, and in each of them it moves main against the tap's own shift, which the level offset sets in sample 2. The mux block's clock pairs are CML pairs on the same tap, so they are likely to respond to its level offset as the detector's input pairs do, but the runs here do not separate the two.

## Cost

A run simulates 1 ns of reset, the 4.1 ns clock wait at eight times ckin, three settling cycles, 16 decisions and 3.6 ns for the frozen code to settle and be measured: 130.5 ns at typ and fast, 146.9 ns at slow and 163.3 ns at slow_cold, against 183.9 ns before. Each decision is 5, 6 or 7 ns of settling and 2.5 ns of strobe, of which 1.75 ns until the decision is taken. The folded tails cut the device time of an iteration by 43% and the CPU time of a point by 38%, at the same 4 ps step and the same Newton iterations.

In the runs of the results table the whole command took 701 to 762 CPU s at typ, 803 to 809 CPU s at slow, 1,012 to 1,013 CPU s at slow_cold and 915 to 935 CPU s at fast, 5.4 to 7.2 CPU s per simulated ns on a machine shared with other simulations, where the same points took 828 to 1,278 CPU s before and the deck before this work took 1,853 CPU s at slow_cold and 45% beside them. The 16 runs of the locked rows come to 212 CPU minutes, against about 420 in the clean-clone CI run of the deck before, and to about 27 minutes on 8 cores when the slow_cold runs start first.

The architecture gives a clock-path run 5 CPU minutes, and no corner comes within it. Once the tails are folded, a simulated nanosecond costs 5 to 6 CPU s on a shared machine, which would allow about 55 ns a run, less than the 16 decisions take at the current detector's pace. The swap's slow settling at slow_cold costs 2 ns a decision there and can only be mended in the detector (see the note on the swap's settling). The note on the bench's cost lists the settings tried and what each decision needs.
