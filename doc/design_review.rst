Design review
=============

The faults below were found in the plan before design work, by working cases through it with
short arithmetic on the kit's model parameters. A second reading of the plan and the
specification added cases S1 to S5, a reading of the first lane's cost and plan added T1 to
T6, U1 was found in the clock-path runs, and V1 to V11 come from the review of the landed
design. Each fault keeps its failing case, its severity,
the fix, the test or run that covers it and its status in this tree. A fault whose part is not
built yet stays open here and in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 9 30 25 20 10

   * - id
     - severity
     - failing case
     - fix
     - test or run
     - status
   * - R1
     - blocker
     - A search step that combines one straight and one swapped StrongARM decision stops at the
       edge of the offset band, so the whole offset (2 to 3 ps) stays.
     - Two 8-step searches, swap low then high, and the rounded mean of the two codes. An input
       pair for 3 mV sigma, and a code difference above a register bound sets error.
     - clockpath bench at every corner and at 45% and 55% duty, dcc_ui_mismatch_samples, logic
       bench cases with an offset detector and a stuck decision
     - met: the two searches run on transistors in the clock-path bench at every corner and at
       45% and 55% (both end on the same code without mismatch, up to 20 codes apart with it, and
       the mean removes the split); a deliberate 18 mV offset behind the swap moves the two trip
       points by +8.08 and -8.08 ps and leaves their mean at zero, and a stuck decision rails
       both searches (doc/notes/detector-searches.md, hand runs of bench/detector.sp at typ); the
       logic bench's offset, stuck-decision and trip-between-codes cases pass (clean-clone CI run of ca2c305)
   * - R2
     - blocker
     - With the mux clock lagging the SR clock by more than about 5 ps, the CK-low latches of the
       mux block close after E0 and O0 change, and every odd slot of main sends d[n+2].
     - The mux clock leads the SR clock by 20 ps, within 15 ps either way at every corner. Pre's
       CK-high input is retimed in the mux block from En.
     - ``make skew-sweep`` (SR clock moved by 15 ps either way at fast and slow_cold, results in
       doc/skew_sweep.md), lane PRBS at every corner
     - met: the sweep passed all 14 steps at fast and slow_cold, and the lane carries PRBS7
       with no error at typ, slow, slow_cold and fast (bench lane)
   * - R3
     - blocker
     - A 1.2 V signal entering a 2.5 V block with no shifter: the StrongARM never evaluates, and a
       TSPC '1' on a CML load input leaves that pair's emitter below its neighbour.
     - CMOS-to-CML converters on the ten streams. Level shifters on dcd_strobe and dcd_swap.
     - lane PRBS at every corner covers the converters; the detector bench covers the shifters
     - met: the lane is clean at every corner; the detector's shifters drive the StrongARM in the
       detector and clock-path benches at every corner (clean-clone CI run of ca2c305)
   * - R4
     - major
     - The lane would run with codes that the logic never produced at that corner, so a sequencer
       that drops a bit of ffe_post passes.
     - The lane script runs the logic around the corner's model and takes dcc_code, ffe_pre and
       ffe_post from its outputs at ready.
     - far-end eye rows with the logic's codes, the logic fault, latency_repeat
     - met: bench lane runs the logic in Icarus around each corner's model and takes dcc_code,
       ffe_pre, ffe_post and tx_en from its outputs at ready in the same run, and prints them;
       the logic fault ffe_post_top_bit_dropped (bit 5 of ffe_post lost at the output) fails
       logic_bench with 15 failed cases, among them the case that writes each bit of ffe_post
       and reads it at the output (bit 5 read as 0), while the clean logic passes (T5)
   * - R5
     - major
     - rsil's +3100 ppm/K makes a 50 ohm load 37 ohm at fast and -20 C, for 680 mVppd against
       650.
     - Loads drawn as 55 ohm at typ (40.7 ohm at fast, 75 ohm at slow 85 C).
     - driver bench launch_swing at every corner, load stated in the deck
     - met: 766 mVppd at slow_cold to 898 at slow (bench driver)
   * - R6
     - major
     - With no bench clock, clk160 and clk320 never run, so a clock-wait time-out in their domain
       never fires.
     - reg_clk for the register block and a watchdog that counts clk160 edges.
     - logic bench cases with clk160 never starting and stopping after ready
     - met: both cases pass (bench logic)
   * - R7
     - major
     - The duty-cycle residual budget summed to 3.23 ps against 3 ps.
     - Budget re-made per term at its worst corner (2.98 ps), mux clock pair for 1 mV sigma.
     - clockpath bench at slow and fast, dcc_ui_mismatch_samples, detector bench
     - open: measured term by term at slow_cold and 45% in doc/clockpath.md; 0.48 ps without
       mismatch and at most 0.69 ps with the kit's mismatch at typ, but in one sample the mux
       block after the tap moves main by 1.3 ps against its 0.5 ps term, and the budget has no
       term for the tap's level offset, which the limiting detector reads at 1.3 to 1.6 times
       its effect on the tap's crossings (U1, signoff/pending)
   * - R8
     - minor
     - With 64 units the largest de-emphasis step is 0.92 dB, and a 5% unit error breaks the
       1 dB row.
     - 128 units of 0.125 mA, post 0 to 44, largest step 0.42 dB.
     - driver bench sweep of every post code at every corner, pytest of the step measure with
       unequal steps in both orders
     - met: largest step 0.42 dB, 10.1 dB at code 44
   * - R9
     - minor
     - A 25 ns lane run can't deliver 254 compared bits after reset, latency and flight.
     - The lane runs 30.5 ns with reset released at 2 ns, PRBS7 from the first word and only
       PRBS7 bits counted.
     - lane.bits_compared at every corner, pytest that a truncated waveform fails and that
       leading idle words do not count
     - met: 276 or 277 PRBS7 bits at every corner (bench lane)
   * - R10
     - major
     - npn13G2 carries vce_max = 1.6 V. A second follower level or the driver's off-side device
       near 1.7 V at fast exceeds it.
     - One follower level only, and a cascode in the driver.
     - lane_operating_area and driver_operating_area, zero warnings at every corner
     - met: no warning from the end of the 100 ps supply ramp at every corner (bench lane,
       bench driver); the vcas divider of the DCC DAC now follows the ramp
   * - S1
     - major
     - No configuration checks the drawn mux block, so a short or a heavy wire load in it would
       pass while the lane simulates the schematic.
     - A kind analog configuration for the mux block, and the lane using the netlist extracted in
       the same CI run.
     - analog configuration with DRC, LVS and extraction, lane on the extracted netlist
     - met: signoff/mux_block.toml (kind analog) runs the kit's DRC and LVS on the block drawn
       by layout/mux_block.tcl and extracts it, and signoff/casel.toml gives the block its layout
       key, so the lane, model and clock-path benches simulate the netlist extracted in the same
       run (clean-clone CI run of ca2c305)
   * - S2
     - major
     - tx_data and tx_k carry 90 bits, so encoder bypass has no pins for a 100-bit encoded word.
     - tx_data is 100 bits wide. In bypass it carries the whole word, bit 0 first. With the
       encoder on, byte c sits in tx_data[8c+7:8c] and its K flag in tx_k[c].
     - logic bench case in bypass with a known 100-bit word
     - met: the case passes (bench logic)
   * - S3
     - major
     - rst_n released while ckin is absent never reaches the reg_clk domain through the divider
       chain, so the watchdog can't report the missing clock.
     - The raw rst_n goes to the logic and is synchronised to reg_clk there for the register
       block and the watchdog. The divider chain's release serves the clk160 and clk320 domains
       only.
     - logic bench case that releases rst_n with no ckin and reads the no-clock cause
     - met: the case passes (bench logic)
   * - S4
     - major
     - The sequencer loads the FFE codes within a few reg_clk cycles of reset release, before a
       host can write them.
     - A start bit, cleared by reset, that the host sets after writing the codes. Writes after
       ready reach the driver at once, because the codes are static.
     - logic bench case that writes post after 1 us and checks the driver code
     - met: the case passes (bench logic)
   * - S5
     - major
     - The sense of dcc_code, dcd_decision and dcd_swap is not defined, so the RTL and the
       transistors can disagree and a 50% bench clock hides it.
     - The senses are defined in the port table. The model takes signed responses for both swap
       states from the transistors, and the model and lane run with a 45% clock.
     - clockpath bench at 45% and 55% duty, model and lane at 45%
     - met: in the clock-path bench on transistors the decision traces at 45% and 55% follow the
       senses of the logic's port table at every corner (doc/clockpath.md); the model takes the
       transistor detector's gain and both swapped trip points at each corner (clean-clone CI run of ca2c305)
   * - T1
     - blocker
     - A clock-path bench with every clock load, the mux block, the detector and Icarus over a
       200 ns loop would cost about 50 CPU minutes a run, and the locked rows need 16 runs.
     - A light deck with the other branches loaded by their input stages, each run within 5 CPU
       minutes, its cost printed.
     - clock-path bench cost per run, CI wall time
     - open: the bench prints its cost (clockpath.cpu_s). With the limiting detector a decision
       takes 10.5 ns instead of 17.5 ns, and a run 828 to 895 CPU s at typ and 1,232 to 1,278
       CPU s at slow_cold and fast on a shared machine (build/limiter), against the 300 aimed
       for (finding_clockpath_cost in signoff/pending); .ci/run of ca2c305 took 79.5 minutes
       on 8 cores
   * - T2
     - blocker
     - With the sequencer in the transistor lane, traffic would start only after the whole
       bring-up, hundreds of ns, and the searches rail without a detector.
     - The word path runs from rst_lane_n with PRBS7 as the reset mode; the sequencer gates only
       the code load and tx_en, and the lane deck takes the codes and tx_en from the cocotb run
       at ready.
     - lane.bits_compared at every corner, the codes printed by the lane bench
     - met: 276 or 277 PRBS7 bits at every corner, codes and tx_en printed (bench lane)
   * - T3
     - major
     - The detector's tap follower sat ahead of the swap, so its offset (1.5 ps at 1 sigma) is
       seen by both searches with the same sign.
     - The swap at the tap, the follower inside the detector bench.
     - detector bench with 8 mismatch samples
     - met: the detector has no follower ahead of the swap; swap picks one of two input pairs
       on the tap, and the limiter, RC average, preamplifier and StrongARM sit behind it. The
       two input pairs' own offsets stay ahead of the swap, about 0.2 ps sigma by estimate
       (U1). detector_error 0.14 ps at most over 8 mismatch samples at typ (``signoff sim`` in
       build/limiter/det_typ8, outside the clean-clone CI)
   * - T4
     - major
     - A binary search ends on the last code below its trip, so the mean is up to one code low,
       and the budget reached 3.85 ps.
     - 8-bit DAC with a step of at most 0.375 ps at slow, two 8-step searches, budget re-made.
     - DAC sweep at slow, logic bench trip-between-codes case, clock-path bench
     - met: the DAC of 255 equal elements steps by at most 0.367 ps at slow and reaches
       -29.0 and +28.8 ps at fast (bench/dac_sweep.py, doc/notes/clock-dac-8bit-range.md), and
       by at most 0.324 ps at slow once its elements had a bias of their own (747a4af,
       doc/notes/clock-dac-reach-spread.md); the
       trip-between-codes case passes (bench logic); the budget is measured term by term in
       doc/clockpath.md, where quantisation is 0.34 to 0.35 ps a code at slow
   * - T5
     - minor
     - The layout fault was to sit where its row does not exist, and a dropped ffe_post bit moves
       no model row.
     - The layout fault goes with the mux block's own configuration, and the logic fault aims at
       the logic bench's case that writes and reads each ffe_post bit.
     - the faults check of each configuration, with the patches in tests/faults
     - met: each fault turns its row from pass to fail.

       - post4_switch_on_main_tail (the post4 group's tap switch on the main tail) fails
         model_eye_width with 0.121 to 0.206 UI against 0.3 (0.633 to 0.646 clean), because
         the model takes its post pulse at code 22, which uses bit 4 (model)
       - post5_group_half_units (the post5 sink drawn with 16 units) fails
         deemphasis_monotonic with one reversal at every corner, and deemphasis_step with
         4.02 dB (schematic, bench driver)
       - ffe_post_top_bit_dropped fails logic_bench with 15 failures (R4)
       - lckn_crossing_detour (lckn taken over the main mux through the routing channel, about
         285 um, instead of across the twist) adds 17 fF to lckn and fails mux_ui_mismatch with
         0.52 to 0.67 ps against 0.3 (0.15 to 0.18 clean), while DRC and LVS pass (extracted)

       The mux block's fault ran in ``signoff run signoff/mux_block.toml --only faults``
       (build/faults/signoff_mux_block), the others in patched copies with ``signoff sim``
       (build/faults/NAME). A swapped post pair stops the model bench instead of failing the
       row (doc/notes/fault-model-closed-eye.md).
   * - T6
     - minor
     - Far-end eye rows kept pending while they pass on the schematic fail the pending check.
     - A row met on the schematic leaves the pending list; the layout item holds the extracted
       binding.
     - signoff/pending as printed by CI
     - met: the far-end eye rows are off the pending list and are now held on the extracted mux
       block (clean-clone CI run of ca2c305)
   * - U1
     - major
     - Found in the clock-path runs, after the reviews. The detector's RC average weighed the
       tap's levels, so a level offset of the mux block's local clock ahead of the swap (up to
       20 mV with the kit's mismatch) read as 8 to 9 ps of duty while it moves the tap's
       crossings by about 1.2 ps. One of signoff's four typ samples left 5.80 ps at 45% and
       5.99 ps at 55% (clean-clone CI run of ca2c305). MOS switches in series with the tap then
       held the limiter's input to 4 to 5 GHz and gave the levels their weight back.
     - An npn limiter whose levels a tail sets, between the tap and the RC average, and the swap
       made by two input pairs on the tap, the second crossed, with one tail on. The input
       pairs' offsets are ahead of the swap, at the tap's slope.
     - detector bench level-offset case (detector.level_offset_ps), dcc_ui_mismatch_samples
     - met for the row: 0.08 to 0.55 ps at 45% and 0.12 to 0.93 ps at 55% over signoff's four
       typ samples (clean-clone CI run of f8c646b, extracted mux block); +-20 mV of level offset
       moves the mean trip by 4.5 to 4.8 ps at typ (detector bench of the same run, 8 samples)
       against 3.5 ps for the tap's crossings, an over-read of 1.3 times (1.6 at slow_cold),
       which R7's budget does not hold yet
   * - V1
     - blocker
     - Found in the review of the landed design. The mux block is one 470 um row with its clock
       buffer at one end. Extracted with wire resistance, its mux bench at typ gives 2.27 ps of
       even/odd UI at main against the 0.3 ps row, 17.4 mA and a lowest Vce of 0.39 V, and the
       detector taps the clock port beside the buffer, so the loop cannot see it.
     - A compact floorplan with the clock buffer beside the main mux and both clock sides
       mirrored, the detector's tap at main's clock-pair bases, and the block's configuration
       extracting resistance (locked rows mux_clock_slope and mux_vce_floor).
     - mux bench with ``parasitics = "rc"`` at every corner
     - open (signoff/pending finding_mux_clock_wire_r): the redraw is not done; ``signoff sim
       signoff/mux_block.toml mux --corner typ`` with ``parasitics = "rc"`` on a clone of d637bda
       gave 2.27 ps, 20.9 mV/ps, 17.4 mA and 0.392 V, 154 CPU s
   * - V2
     - major
     - Found in the review of the landed design. Switching pairs run into saturation: the SR
       select pairs at 0.24 to 0.37 V of Vce at every corner, the HBT divider's gates, the reset
       synchroniser's hold pairs and the main mux's data pairs down to 0.27 V at slow, against
       the 0.4 V floor that no row held.
     - Levels mended per block, not bias; the locked row npn_vce_floor.
     - lane.npn_vce_min_v at every corner
     - done: the shift registers, HBT divider, reset synchroniser and detector limiter were
       mended by level, with a common drop and keep resistors (doc/notes/sr-vce-floor.md,
       divider-reset-vce.md, detector-ramp-end-vce.md). lane.npn_vce_min_v is 0.471 V at typ,
       0.416 at slow, 0.513 at slow_cold and 0.500 at fast, set by the mux block at three corners
       (``make lane CORNER=...`` in clean clones of 747a4af, and of cb8d8f4 at fast, mux block
       extracted, the rest schematic, doc/notes/lane-vce-floor.md)
   * - V3
     - major
     - Found in the review of the landed design. The SR clock is estimated at 40 fF a side with
       no resistance and driven by one follower pair for both registers, while a drawn row of
       ten latches and five selects is about 430 um long.
     - Wire estimates from a floorplan with resistance, a centre-fed follower pair per register,
       the load-line follower sized for its load.
     - SR-to-mux clock advance at the clock bases at every corner, skew sweep
     - done: each register has its own 2 mA clock follower pair at the centre of its 429 um row,
       with its clock and ld lines as RC ladders of metal4 from the kit's extraction figures
       (doc/notes/sr-floorplan.md), and the HBT divider's ld followers are npn13G2 Nx=2 at 2 mA
       for the 103 fF and ten select bases a side (doc/notes/ld-follower.md); the SR clock lags
       the mux latch clock by 14.8 to 23.0 ps along the rows at the four locked corners (make
       sr-lag on 5d0e925, schematic with the mux block extracted), the lane at slow_cold by hand
       carried 276 bits with no error (doc/notes/sr-clock-lag.md)
   * - V4
     - major
     - Found in the review of the landed design. The skew sweep moved the SR clock 15 ps either
       way at two corners without reaching a failing edge, and the mux and clock-path benches
       hold E0 and O0 static, so the margin of the SR-to-mux clock advance is unknown.
     - A sweep to both failing edges at all four corners with data, and the advance set in the
       middle third of the window.
     - ``make skew-sweep``, doc/skew_sweep.md
     - done: ``make skew-sweep`` (28 runs on 57daba0 and 22de26a, mux block extracted, the rest
       schematic, clocks from two copies of the lane's clock path) found both failing edges at
       typ, slow, slow_cold and fast, windows 54.9 to 55.1 ps wide; the trim of the SR branch
       went from 55 to 14 fF, which puts the advance (11.4 to 15.9 ps) in the middle third at
       every corner with 22.6 ps or more to each edge (``make skew-centre`` on 224c48e, no wrong
       bit), doc/skew_sweep.md
   * - V5
     - major
     - The loop summed its two searches in 9 bits, so when both ended at 255 (a bench duty beyond
       the DAC's range) the sum wrapped and the loop froze code 0, parking the DAC at the
       opposite rail with dac_saturated set. A trip at code 1 and a trip below code 0 both end a
       search at 0, so that in-range balance reads as saturated.
     - A 10-bit sum, so 255/255 freezes 255. The lower rail is flagged one code early, so a
       trip at code 1 stays saturated, as doc/logic.md (Rails) states. In-range behaviour is
       unchanged.
     - logic bench rail cases reading the pin and DCC_CODE, a directed case with trips at 0, 1,
       2, 255 and beyond 255, pytest with the 9-bit sum patched into a copy
     - met: fast at 30% ends at 255/255 with dcc_code 255 on the pin and in DCC_CODE, and the
       directed trips freeze 1, 1, 2, 255 and 255, with ready at 2 and 255 only (``signoff sim
       signoff/casel.toml logic`` on 764cdab, 44 runs without failure). With the 9-bit sum those
       two 255/255 runs fail and the other 5 of the 7 pass (tests/test_logic_faults.py). Every
       in-range frozen code of the bench is the same as on d637bda, and the clock-path point at
       typ keeps 182 at 45% and 75 at 55% with ui_mismatch_ps of 0.201 and 0.200 ps (``signoff
       sim signoff/casel.toml clockpath --corner typ --samples 0`` on a1f744a, extracted mux
       block)
   * - V6
     - major
     - Three logic bench cases could not fail. The DCC cases passed with the mean rounded down,
       the PRBS15 case took its reference from the received bits (an all-zero word passed), and
       the reset case with every input unknown passed with the sequencer's state reset removed,
       because unknown bus controls move nothing.
     - The DCC cases check each search against the model's trip, the frozen code on the pin and
       in DCC_CODE, and that code against the balance point. The PRBS15 reference starts from
       seed 15'h7fff and the received bits are found in it. The reset case keeps the bus
       controls idle and the decision on the typ model, puts X on the data inputs only and
       counts 29 control state registers with the outputs.
     - logic bench, and pytest with a deliberate-bug patch for each case applied to a copy
       (tests/cases/logic_*.patch)
     - met: on 764cdab the rounded-down mean fails 6 of its 8 runs, the all-zero PRBS15 word
       1 of 1, the state register without reset 1 of 1 with reset_unknown_outputs at 2, and the
       9-bit sum 2 of 7, while the unpatched copy passes all 12 (pytest). The whole bench passes
       its 44 runs (``signoff sim signoff/casel.toml logic``)
   * - V7
     - major
     - Found in the review of the landed design. The model chose ffe_post 44 at slow, where the
       transistor lane's eye was 126.2 mVppd against 153.3 at post 32. The choice scored the
       width of an independent-bit eye at 1e-12, whose runs of 20 to 40 equal bits line up the
       twinax's long tail and reward the largest post code.
     - The codes are chosen on the 8b/10b eye at 1e-12 (data characters with uniform bytes, runs
       of at most 5, disparity span 6), the highest among the pairs at least 0.45 UI wide. A code
       at either end of its range is flagged in the bench's output, in code_choice.json and in
       the training trace, and a pair that leaves the eye shut goes through to an eye width of 0.
     - ``make code-scan`` started on 840c54e and run again on 6773e4a (doc/code_scan.md);
       ``signoff sim signoff/casel.toml lane --corner slow_cold`` and ``--corner fast`` on
       3c14d77; tests/test_model_traffic.py
     - open (signoff/pending finding_model_post_choice): on 6773e4a the model's post 33 at typ
       gives 99.6% of the lane's best scanned (138.7 against 139.3 mVppd at post 37), and at
       slow its post 30 gives 144.1 mVppd, 94.3% of the best scanned (152.8 at post 34) against
       95% (doc/notes/model-code-scan-slow.md). All extracted mux block, the rest schematic
   * - V8
     - minor
     - Found in the review of the landed design. model_agreement (9 to 11%) measured the model's
       held start (bit 0 repeated before the run), and the row checked the chosen code only.
     - The lane bench gives the model the bits its driver sent before the compared ones: the
       side the pads held before the first load edge, taken as a run of that bit, and every
       word loaded before. The code scan compares the model at every scanned code.
     - lane.model_error_pct; ``make code-scan`` started on 840c54e and run again on 6773e4a;
       tests/test_model_link.py and tests/test_lane_bench.py
     - open (signoff/pending finding_model_scan_agreement): model_error_pct 4.16% at slow_cold
       and 1.46% at fast (bench lane on 3c14d77); on the slow run of d637bda at post 44 the
       lane's history takes the model from 114.8 to 125.54 mV against the lane's 125.57
       (doc/notes/model-prbs-history.md). Over the scan of 6773e4a the model is within 7.46% of
       the lane at every typ code, and within 7.12% at slow except posts 34 and 38, where it is
       10.35 and 10.15% below
   * - V9
     - minor
     - Found in the review of the landed design. The tap pulses stopped 78 UI after the peak with
       about 8.8% of the step still to come, and came from ideal sources into the predrivers, not
       the mux block's output stage.
     - Each driver run takes its taps from copies of the schematic mux block's output muxes (the
       extracted block is flat). The pulses are kept to 9.3 ns and carried on by a power law
       fitted to their last 1.5 ns, cut off so that the step reaches the final value that the
       fitted channel's share still to come gives (6.56%). The model adds the far tails' ISI as a
       Gaussian term.
     - ``make model-params`` on b4c7ca3; ``python3 model/tail.py model/params/*.json`` against
       an inverse FFT of the fitted channel's SDD21; ``signoff sim signoff/casel.toml model
       --corner slow`` on 3fa5596; tests/test_model_tail.py
     - open (signoff/pending review_V9): the law leaves at most 0.13% of the step at typ,
       slow_cold and fast, 0.29 to 0.54% for main and post at slow and 1.16% for pre at slow,
       where every driver run drifts by about 63 uV at the pads; model_eye_width and
       latency_repeat met at slow (0.6348 UI, 0 UI), block_cpu_s 181.1 s at slow in the model
       bench and 208.4 to 268.5 s in ``make model-params`` under load
   * - V10
     - minor
     - Found in the review of the landed design. The flow routed on one core for 27 minutes at
       55% utilisation with a uniform layer adjustment, and in a clean-clone CI run it took 64
       minutes and sat on CI's critical path.
     - 75% utilisation and density 0.80, layer adjustment 0.9 on Metal2, 0.5 on Metal3 and 0.1
       on Metal4 and Metal5, antenna repair with a 30% margin after global routing, least input
       delays of 0.15 ns, every step on up to 8 threads.
     - flow bench in the clean-clone CI runs of f8c646b and 95d0e3a; doc/flow.md; doc/ci_cost.md
     - done: 8.1 minutes of wall time and 35.9 CPU minutes in the run of 95d0e3a against 10
       minutes (11.0 and 41.3 in that of f8c646b), with setup slack 0.385 ns and hold slack
       0.078 ns at slow and no route or antenna violation
   * - V11
     - major
     - Found in the review of the landed design. CI took 93 minutes of its 120-minute stop at the
       last landing against 35 aimed for, and 182.5 minutes in a clean-clone run of the same
       commit. 16 clock-path runs of 828 to 1,278 CPU s against 300 dominated.
     - Tail fingers folded in the benches, a decision of 7.5 to 9.5 ns with the settling each
       corner needs, cheaper driver and detector benches, model block runs at 2.5 ps steps with
       folded cells, the lane's clock stopped one flight time before the end, the flow on threads,
       and CPU printed by every simulating bench and tabled by tools/ci_cost.py.
     - clean-clone CI runs of f8c646b and 95d0e3a; doc/ci_cost.md;
       doc/notes/clockpath-bench-cost.md
     - open (signoff/pending finding_clockpath_cost, finding_lane_cost): the run of 95d0e3a took
       47.1 minutes and 334.7 CPU minutes against 35 and 240. A
       clock-path run costs 503 to 973 CPU s (174 CPU minutes for the 16), a lane 666 to 865 CPU s
       of ngspice, the model's block runs 166 to 193 CPU s a corner, a driver run 24 to 28 and a
       detector run 54 to 81 CPU s
