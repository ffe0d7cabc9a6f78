# Clock-path bench

The clock-path bench closes the logic's duty-cycle loop around the transistor clock path. The real `casel_logic` runs in Icarus through d_cosim, drives the DCC buffer's 8-bit DAC, the detector's strobe and swap, and takes the detector's decision back, while ngspice simulates the clock from the bench source to the muxes' clock pairs. After the two searches the bench measures the even and odd UI at the main mux output, which is the quantity the rows dcc_ui_mismatch and dcc_ui_mismatch_samples bound at 3 ps.

The bench is `python3 bench/clockpath_loop.py` (command bench `clockpath`) around the deck bench/clockpath_loop.sp. `signoff sim signoff/casel.toml clockpath --corner typ --at duty=0.45` runs one row point, and `make clockpath-hand CORNER=slow DUTY=0.55` runs the deck by hand in build/clockpath/hand/.

## Deck

| part | in the deck |
|---|---|
| supplies and bias | vcc and vdd ramp from zero in 100 ps, bias.sp from the 100 uA reference |
| bench clock | 8 GHz at the row's duty, +-0.3 V on each side from 50 ohm, 15 ps 20-80 edges, 100 fF of pad on each pin |
| clock path | clock_input, dcc_buffer with its DAC, clock_tree, with the lane's wire estimates |
| mux branch | the mux block as transistors, e0 held high, o0 low and en high, each from 300 ohm at 0 or 300 mV below vcc with 15 fF of wire, so main toggles every UI |
| mux outputs | a predriver (spice/predriver.sp) on each of main, pre and post, its outputs loaded by 20 fF of wire |
| shift register branch | ten two-emitter clock pairs under cascodes for the twenty 0.9 mA latch pairs, 40 fF of wire |
| divider branch | six two-emitter clock pairs for the twelve 0.6 mA pairs of the HBT divider and the reset flops, 15 fF of wire |
| detector | detector.sp on the mux block's lckp and lckn |

The step is held at 4 ps with trtol at 7, as in the lane. The run saves the main output, the tap, the strobe pin and the detector's averaged difference, and nothing else.

## Logic in the loop

`casel_clockpath_cosim` (rtl/casel_clockpath_cosim.sv) holds `casel_logic` unchanged with one input and one output vector. A small host inside it writes SEARCH_WAIT (from `+search_wait=N` in the d_cosim model line) and the start bit four reg_clk cycles after rst_n rises, so the sequencer goes on to ready once the calibration passes. It then reads STATUS, DCC_SEARCHES and DCC_CODE over the bus and prints them, with one line for each decision.

| signal | path | delays |
|---|---|---|
| clk160, reg_clk, rst_n (also rst_lane_n), dcd_decision | adc_bridge at vdd/2 | 10 ps |
| the logic | d_cosim, simulation="ivlng" | 50 ps |
| dcc_code, dcd_strobe, dcd_swap | dac_bridge from 0 to vdd, then 1 kohm to the pin | 50 ps edges |
| dcd_decision | 5 fF of logic input and wire | |

## Bench timing against the chip

The chip's loop takes about 1.3 us after a 1.6 us clock wait, which no transistor run can afford. The bench keeps every logic clock locked to ckin and changes only the rates and the settling time, through the register port.

| item | chip | bench |
|---|---|---|
| clk160 | ckin/50, 6.25 ns | four times ckin (31.25 ps) for the clock wait, ckin/20 (2.5 ns) while the searches run, four times ckin after the last decision is due |
| reg_clk | host clock, 40 MHz | 62.5 ps in the clock wait, 5 ns while the searches run, 62.5 ps after the last decision is due |
| clock wait | 256 clk160 cycles, 1.6 us | 8.1 ns, while the bias and the self-heating settle |
| SEARCH_WAIT | 8 at reset, 56 ns of settling before each strobe | 2, written by the host, 7.5 ns of settling |
| decision taken by the loop | 12.5 ns after the strobe rises | 5 ns after the strobe rises |
| one decision | 13 clk160 cycles, 81 ns | 7 cycles, 17.5 ns |
| calibration time-out | 8 SEARCH_WAIT + 128 reg_clk cycles, 4.8 us | 144 reg_clk cycles, 720 ns, against 280 ns of searches |
| rst_lane_n | rst_n after the divider chain | the bench's rst_n itself, released at 1 ns |
| clk320 and the word path | running from the dividers | clk320 held low, the word path idle |
| start bit | set by the host after it has written the FFE codes | set with SEARCH_WAIT, before the calibration ends |

The 7.5 ns leave about 0.2% of a step in the detector's three-pole average at typ (slowest pole 1.1 ns), so even the first steps of 64 codes settle to within a fifth of a code. The 5 ns for the decision cover the detector's decision time at slow, where a decision from one to zero took more than 3 ns (see the note on the decision time). reg_clk must stay at most half as fast as clk160 while the searches run, or the calibration time-out fires first, and after the searches clk160 must run fast with it, or the watchdog reports a stopped clock before ready.

## Figures

| figure | meaning |
|---|---|
| ui_mismatch_ps, ui_signed_ps | main output, UIs that begin at a rising crossing less those that begin at a falling one, over at least 16 UIs from 1.5 ns after the frozen code reached the DAC (bench/measure/ui_mismatch.py) |
| tap_signed_ps | the same at the tap, high less low time of lckp - lckn |
| code_straight, code_swapped, code_final | the two searches' end codes and the frozen code, read over the register bus |
| ready, error, dac_saturated | the logic's status when it finished |
| detector_gain_mv_per_ps | averaged difference at the strobe per ps of tap mismatch, fitted over the 16 decisions |
| ripple_ps | largest averaged-difference ripple sampled at a strobe edge, over the gain |
| cpu_s, ngspice_cpu_s, sim_ns | CPU time of the whole command and of ngspice, simulated time |
| unsteady_decisions, soa_warnings, finished_ns, measure_start_ns, time_points, newton_iterations | decisions whose detector output moved during the strobe (settling late but before the loop took it), operating-area warnings after the ramp, when the logic finished, where the window starts, the run's statistics |

The script checks the trace against the searches of the logic note: each decision moves only its own search, `decision ^ dcd_swap` set clears the trial bit, the codes read back are the end codes and the frozen code is their rounded mean. It fails when a decision changed after the loop took it, when ngspice fails, when the loop never finishes, when a figure is missing, and when the logic ends in error.

## Results

Every figure below is from the schematic mux block, in runs made while the bench was built, when the mux outputs were loaded by copies of the predrivers' input followers rather than whole predrivers. The clean-clone CI runs, on the extracted block and the current deck, are in the README. The corner runs are `signoff sim signoff/casel.toml clockpath --corner C --at duty=0.45,0.55`, in build/clockpath/signoff_all (typ and slow) and build/clockpath/signoff_cold_fast (slow_cold and fast), each point in spec/clockpath/CORNER_duty_DUTY.

| corner | duty | straight | swapped | frozen | main signed (ps) | ui_mismatch_ps | tap signed (ps) | main less mirrored tap (ps) | ripple (ps) | ready | error | dac_saturated | CPU s | folder |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 0.45 | 181 | 181 | 182 | -0.362 | 0.362 | +0.555 | +0.193 | 0.0038 | 1 | 0 | 0 | 794 | signoff_all |
| typ | 0.55 | 74 | 74 | 75 | +0.216 | 0.216 | -0.365 | -0.150 | 0.0061 | 1 | 0 | 0 | 784 | signoff_all |
| slow | 0.45 | 177 | 177 | 178 | -0.334 | 0.334 | +0.523 | +0.189 | 0.0037 | 1 | 0 | 0 | 756 | signoff_all |
| slow | 0.55 | 78 | 78 | 79 | +0.051 | 0.051 | -0.195 | -0.144 | 0.0033 | 1 | 0 | 0 | 794 | signoff_all |
| slow_cold | 0.45 | 174 | 174 | 175 | -0.219 | 0.219 | +0.473 | +0.253 | 0.0020 | 1 | 0 | 0 | 1139 | signoff_cold_fast |
| slow_cold | 0.55 | 82 | 82 | 83 | -0.326 | 0.326 | +0.129 | -0.197 | 0.0017 | 1 | 0 | 0 | 1142 | signoff_cold_fast |
| fast | 0.45 | 185 | 185 | 186 | -0.528 | 0.528 | +0.698 | +0.170 | 0.0067 | 1 | 0 | 0 | 1212 | signoff_cold_fast |
| fast | 0.55 | 70 | 70 | 71 | +0.194 | 0.194 | -0.325 | -0.131 | 0.0033 | 1 | 0 | 0 | 1144 | signoff_cold_fast |

Every point closes with both searches on the same code and freezes the next code up, so the row dcc_ui_mismatch is met at every corner on the schematic, at 0.53 ps at most (fast, 45%). The logic reached ready in every run, none of the 16 decisions of any run changed after the loop took it, and ngspice counted no operating-area warning after the supply ramp. "main less mirrored tap" is main's signed figure plus the tap's, the part the mux block adds after the tap.

The mismatch samples ran the same deck at typ with the kit's mismatch libraries and `.option seed=N` (N = 1 to 4), as signoff writes them, by hand in build/clockpath/samples/typ_DUTY_sample_N (`python3 bench/clockpath_loop.py prepare`, ngspice, then `measure`), because the 16 signoff points did not fit the time left for them.

| duty | sample | straight | swapped | frozen | main signed (ps) | ui_mismatch_ps | tap signed (ps) | main less mirrored tap (ps) | tap mid level (mV) | ready | ngspice CPU s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.45 | 1 | 143 | 155 | 150 | +5.682 | 5.682 | -6.049 | -0.367 | +17.4 | 1 | 947 |
| 0.45 | 2 | 180 | 160 | 171 | +0.963 | 0.963 | -0.789 | +0.173 | +2.8 | 1 | 917 |
| 0.45 | 3 | 171 | 189 | 181 | -1.919 | 1.919 | +1.688 | -0.230 | -3.6 | 1 | 913 |
| 0.45 | 4 | 197 | 179 | 189 | -1.957 | 1.957 | +3.166 | +1.209 | -8.5 | 1 | 936 |
| 0.55 | 1 | 43 | 53 | 49 | +6.044 | 6.044 | -6.762 | -0.717 | +19.9 | 1 | 944 |
| 0.55 | 2 | 75 | 57 | 67 | +1.370 | 1.370 | -1.602 | -0.233 | +5.6 | 1 | 937 |
| 0.55 | 3 | 64 | 81 | 73 | -1.451 | 1.451 | +0.820 | -0.630 | -0.9 | 1 | 926 |
| 0.55 | 4 | 93 | 74 | 84 | -1.442 | 1.442 | +2.266 | +0.824 | -5.6 | 1 | 890 |

Sample 1 leaves 5.7 ps at 45% and 6.0 ps at 55% at the main output, twice the 3 ps of the row dcc_ui_mismatch_samples, which therefore fails. Its searches end 12 and 10 codes apart, so the comparator's offset (about 1.5 ps) is there and the swap removes it as it should. What stays lies ahead of the swap. In that sample the differential tap swings from -277 to +311 mV (from -296 to +293 mV without mismatch), so its mid level is 17 to 20 mV off zero. The RC average reads a level offset as duty, at the detector's 2.1 mV/ps, so about 18 mV looks like 8.6 ps, while the same offset moves the crossings that set the muxes' UIs by only about 1.2 ps at the tap's 31 mV/ps. The loop nulls the average and leaves the tap's high half 6.0 to 6.8 ps short. The level offset comes from the mux block's clock buffer and followers, ahead of the swap, and the residual budget has no term for it.

The other three samples hold the row at both duties, with 1.0 to 2.0 ps at the main output. Across all eight the tap's high-minus-low time follows its mid level at about -0.35 ps a millivolt, and the searches split by up to 20 codes, which the mean removes. The part the mux block adds after the tap moves by up to 1.0 ps against the nominal run (sample 4 at 45%), beyond the 0.5 ps the budget allows its main clock pair.

The DAC's reach at fast, where the step is smallest, is -29.01 to +28.76 ps from code 128 (`python3 bench/dac_sweep.py ends build/clockpath/dac_fast fast`, schematic), against the 25 ps the loop needs either way.

## Senses

Each run prints its decision trace: the code and swap the detector saw, the raw decision at the four strobe edges, the tap's high less low time over the nanosecond before the strobe, and the code the search moves to. The traces of the typ runs (build/clockpath/signoff_all/spec/clockpath/typ_duty_0.45 and typ_duty_0.55) follow the logic note step by step:

- At 45% the tap's high half is 14.1 ps short at code 128. The straight decision reads zero, the trial bit stays and the code rises to 192. The swapped decision at 128 reads one, because the detector's inputs are exchanged, and `decision ^ dcd_swap` again says the high half is the shorter, so the swapped search also moves to 192.
- At 192 the high half is 3.3 ps long. The straight decision reads one and the swapped decision zero, and both searches clear bit 6 and try 160.
- The searches then close in: 176, 184, 180, 182, 181 at 45%, with the tap between -5.4 and +3.3 ps, and 96, 80, 72, 76, 74, 75 at 55%, with every step the mirror image about code 128 of the 45% run. Both searches end on the same code, 181 at 45% and 74 at 55%, and the frozen code is the next one up, 182 and 75.
- Every decision that found the high half longer cleared the bit, and every one that found it shorter kept it, at both duties and in both searches.

The detector's zero lies 0.36 to 0.44 ps of tap high-minus-low time on the side of the bench's duty error (+ at 45%, - at 55%), in both searches alike. A fitted line of the averaged difference against the tap's mismatch crosses zero there, so this is how the RC average weighs the tap's edges against their zero crossings, not an offset that the swap could remove. The main output sits 0.15 to 0.19 ps from the tap's mirror image, the part the mux block adds after the tap.

## Residual budget

The worst nominal point is fast at 45%, with 0.53 ps at the main output. There the tap's high half is 0.70 ps long at the frozen code 186, and the mux block turns that into 0.53 ps at main. We take the architecture's terms one by one from that run (build/clockpath/signoff_cold_fast/spec/clockpath/fast_duty_0.45) and from the other runs named in the table.

| residual term | budget (worst corner) | measured | from |
|---|---|---|---|
| detector error after the two searches | 2.0 ps (row), 1.5 ps target | 0.55 ps at fast and 45% between the averaged difference's zero and the tap's crossings (0.53 ps at fast and 55%, 0.14 to 0.42 ps at the other corners, the mean of the two searches' zeros), no split between the searches without mismatch; with mismatch the searches split by up to 20 codes (about 2.7 ps of comparator offset, which the mean removes) | a line fitted to the averaged difference against the tap's mismatch over the 16 decisions of each run; the detector bench's detector_error gave 0.14 ps at most over its 8 samples at typ |
| quantisation, one code at slow | 0.375 ps | 0.34 to 0.35 ps a code at slow near the balance (codes 177 to 180), 0.25 ps at fast (185 to 188); the frozen code stood 0.15 ps past the detector's zero at fast | decision traces of slow and fast at 45%; bench/dac_sweep.py gave a largest step of 0.367 ps at slow |
| ripple at the strobe | 0.1 ps | 0.007 ps at most, 0.0067 ps at fast | ripple_ps of every corner run |
| main mux clock-pair offset, 3 sigma | 0.5 ps | 0.02 to 1.02 ps over 8 samples, 1.8 ps at 3 sigma (rms of so few samples) | main less the mirrored tap in each sample against the nominal typ run of the same duty; it holds the rest of the mux block's mismatch after the tap as well |
| mux block drawing after the tap | 0.3 ps (row mux_ui_mismatch) | 0.14 to 0.25 ps between the tap's mirror image and main, over the eight corner runs; 0.17 ps at fast, 45% | main less the mirrored tap in each run; the mux bench's mux_ui_mismatch gave 0.15 to 0.24 ps on the schematic |
| tap level offset ahead of the swap | no term | mid levels from -8.5 to +19.9 mV over 8 samples, about -0.35 ps of tap mismatch a millivolt; 6.0 to 6.8 ps at the tap in sample 1 | the tap's mid level and high-minus-low time at the end of each sample |
| total | 2.78 ps against the 3 ps row | 0.53 ps without mismatch (fast, 45%); 6.04 ps with mismatch (sample 1, 0.55) | main output, ui_mismatch_ps |

The detector bench drives the tap from a trapezoid whose crossings and area agree, so its figure holds the comparator's offset after the swap but not the 0.14 to 0.55 ps by which the RC average of the mux block's real tap differs from the tap's crossings. That part has the sign of the bench's duty error at every corner (the averaged difference reaches zero while the tap's high half is still 0.55 ps long at fast and 45%, and 0.4 ps short at typ and 55%), so it acts like a gain error of the averaging rather than an offset. Together with the frozen code's step past it, it is most of the tap's 0.70 ps at fast.

Without mismatch the measured terms add up to well under the 3 ps row. With mismatch the tap's level offset, which the budget does not hold, dominates and breaks the row (see the note on the tap's level offset).

## Cost

The light deck without the logic and the detector cost 1.37 CPU s per simulated ns at typ with the 4 ps step (build/clockpath/cost, run a_12), against about 15 CPU s per ns for the first clock-path deck of the lane, which carried the dividers and their CMOS loads. The whole bench costs 2.5 to 4.0 CPU s per ns. The typ run at 45% took 794 CPU s for 300.75 ns, 75,296 time points and 368,977 Newton iterations (2.15 ms an iteration), and the slow_cold and fast runs 1,139 to 1,212 CPU s with 436,000 to 468,000 iterations, on a machine that carried eight other simulations at the time. A run is therefore 13 to 20 CPU minutes, not the 5 minutes aimed for, and the 16 runs of the locked rows about 4.2 CPU hours.

The simulated time is set by the detector, not by the clock path. Each of the 16 decisions needs 7.5 ns for the three-pole average to settle and 10 ns of strobe, because the loop takes its decision two clk160 edges after the strobe rises and the detector's output took more than 3 ns to fall at slow. A detector that decides within 1 ns would let clk160 run at ckin/6 and bring a run to about 160 ns, about 7 CPU minutes at the same rate. The note on the bench's cost lists the settings tried.
