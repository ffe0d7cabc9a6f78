# Clock-path bench cost

The locked rows take 16 clock-path runs, and the architecture gives each run 5 CPU minutes. A run costs the simulated time times the cost of a simulated nanosecond, and both are set by the deck. Every CPU figure below was taken while other simulations shared the machine (load average 7 to 12 on 8 cores), which inflates CPU time by up to about 1.5 times, so we compare time points and Newton iterations as well.

## Cost of a simulated nanosecond

ngspice holds the step at the 4 ps maximum and takes 5.3 Newton iterations a point at typ (5.9 at slow_cold), and 80% of each iteration goes into evaluating the devices. The extracted mux block drew each tail current source as separate 4 um fingers, 201 PSP instances in 11 groups, where its schematic has one instance of 10 to 33 fingers each. A PSP instance costs about 13 us an iteration against 7.7 us for an npn13G2, so the tails alone took 40% of the device time.

The bench now folds the parallel fingers of each MOS into one instance with m before the run (merged_fingers in bench/measure/netlist.py). Fingers fold only when they sit in the same cell with the same model, gate and bulk, the same drain and source nets in either order and every other parameter alike, and the folded instance carries the mean junction area and perimeter per finger on each net. Its currents and charges are therefore the fingers' sum, and the kit scales the mismatch of an instance with m as that of m fingers. The kit draws each mismatch value as the netlist is read, so with fewer instances every later one gets other values from the same seed, and the mismatch samples are new draws. The folded cells leave 140 MOS, 199 npn13G2 and 110 kit resistor instances in the bench.

| block in the bench | MOS | npn13G2 | kit resistors |
|---|---|---|---|
| mux block, extracted, tails folded | 11 | 92 | 39 |
| DCC buffer and DAC | 44 | 4 | 7 |
| detector | 43 | 6 | 13 |
| shift register and divider clock pairs | 16 | 64 | |
| predrivers | 12 | 12 | 21 |
| clock tree, clock input, bias | 14 | 21 | 30 |

The main mux's twenty parallel clock-pair emitters on each side stay as drawn. The kit's npn13G2 gives every instance its own 10% area mismatch whatever its size, so one instance with m = 20 in their place would carry several times their mismatch. An m on an instance of a subcircuit that holds npn13G2 is not exact either (below).

## Settings tried

Each run covers the first 20 ns at typ and 45% (reset, the clock wait and most of the first decision's settling), in its own hand folder. The first row is the deck before this work (ef14cf9); every other row folds the fingers.

| run | change | time points | iterations | CPU s | result |
|---|---|---|---|---|---|
| base | none | 5,027 | 26,757 | 181 | reference |
| fold | tail fingers folded | 5,027 | 26,757 | 112 | main, tap and average equal to 1e-11 V at every point |
| no co-simulation | logic and bridges removed, code held at 128 | 5,021 | 23,550 | 101 | the co-simulation adds 12% of the iterations, most of them in the fast clock wait |
| reltol | reltol 2e-3 | 5,027 | 26,354 | 122 | no gain |
| gear | method=gear | 5,027 | 26,754 | 113 | no gain |
| trtol | trtol 14 | 5,028 | 26,615 | 109 | no gain, the 4 ps maximum holds the step |
| step | 8 ps maximum step | 4,002 | 24,391 | 118 | no gain, and the tap moves by -0.51 to -0.65 ps against the 4 ps step |
| lumps | the ten shift register and six divider clock pairs as one instance each with m | 5,366 | 28,862 | 101 | the tap moves by +0.09 to +0.12 ps, because m through the subcircuit does not scale the npn13G2 exactly |
| wait | clk160 at eight times ckin in the clock wait, first 28 ns | 7,035 | 36,837 | 164 | the first two decisions come 4.06 ns earlier with the tap within 0.022 ps and the average within 0.06 mV at their strobes |

The lane's tolerances (abstol 1e-9, vntol 1e-4) were tried later over a whole run at typ and 45%
on the current logic, beside the same deck with the defaults (hand runs in
build/clockpath/hand/typ45_tol and typ45_base, extracted mux block, a machine shared with five
other simulations). They took 158,450 Newton iterations against 163,148 (2.9% fewer) on the same
32,737 time points, 714 against 769 CPU s, the same codes (181, 181, 182) and ui_mismatch_ps of
0.2011 against 0.2014 ps. We kept the defaults, because 3% fewer iterations does not justify a
change that every corner would have to confirm.

A full run at typ and 45% with the fingers folded and the timing before this work (183.9 ns) took 46,078 time points and 225,611 iterations in 979 CPU s, and gave the same trace, codes (181, 181, 182) and ui_mismatch_ps (0.203 ps) as the run of record on the unfolded block. The deck before this work took 46,078 points and 270,938 iterations in 1,853 CPU s at slow_cold and 45% on the same machine.

## Simulated time

A decision is SEARCH_WAIT + 1 = 8 clk160 cycles of settling and four of strobe. The loop takes the detector's output at the second strobe edge, so the first two strobe cycles stay at ckin/7 (1.75 ns). The last two only carry the decision through the synchroniser and the host's check of a decision that moved after it was taken, and they now run at ckin/3 (0.75 ns for both), which still leaves the check 0.75 ns after the decision is taken. That saves 1 ns a decision.

What each decision needs of settling was read from the averaged difference in full runs with 7 ns of settling (typ, slow and slow_cold at 45%, the first two with the tails folded). For each decision we took the shortest settling after which the average kept the sign it had 3 ns after the strobe, and the distance from its value at the strobe to that later value, in ps of tap mismatch at the run's detector gain.

| corner | shortest settling that kept every decision | residual at 5, 6 and 7 ns, decisions 7 to 16 (ps) | residual at 7 ns, decision 2 (ps) |
|---|---|---|---|
| typ | 4.25 ns (decision 14, margin 0.032 ps) | 0.037, 0.007, 0.006 | 0.03 |
| slow | 3.25 ns (decision 7) | 0.106, 0.044, 0.020 | 0.15 |
| slow_cold | 3.25 ns (decision 8) | 0.280, 0.160, 0.093 | 0.80 |

The step a decision starts from does not set what it needs. Early decisions start from large steps but sit far from their trips, and late ones start close to balance but with margins down to 0.03 ps, so the largest residual compared with the margin falls on the late decisions at every corner. A wait for each bit would therefore save nothing that a shorter wait for all does not. What differs is the corner. At slow_cold the swap leaves the average 2.4% short of a swapped step after 7 ns, where a step with the swap held comes to 1/415 (see the note on the swap's settling), and 7 ns there is the least the bench had before. We give each corner the settling at which its residual is no larger than that of slow_cold with 7 ns: 5 ns at typ and at fast, whose detector settles faster than at typ in the detector bench, 6 ns at slow and 7 ns at slow_cold and at any other corner.

The clock wait runs at eight times ckin (4.1 ns in place of 8.1 ns). The tap is still drifting with the HBTs' self-heating (about 5 ns for an npn13G2 of one or two emitters) when the first decision is taken, by 0.02 ps against the longer wait, which the first decision's 14 ps margin does not notice, and it has settled long before the searches close in.

A run now simulates 130.5 ns at typ and fast, 146.9 ns at slow and 163.3 ns at slow_cold, against 183.9 ns: 1 ns of reset, 4.1 ns of clock wait, three settling cycles, 16 decisions of 7.5, 8.5 or 9.5 ns and 3.6 ns for the frozen code to settle and be measured.

## Where a run stands

The runs of record (doc/clockpath.md, results) took the figures below, each the whole command as `signoff sim` ran it on a machine shared with other simulations.

| runs | simulated ns | time points | Newton iterations | CPU s a run | CPU s per simulated ns |
|---|---|---|---|---|---|
| typ, nominal and 4 samples at each duty | 130.5 | 32,737 | 162,930 to 163,837 | 701 to 762 | 5.4 to 5.8 |
| slow, 45% and 55% | 146.9 | 36,831 | 172,654 to 173,090 | 803 to 809 | 5.5 |
| slow_cold, 45% and 55% | 163.3 | 40,923 | 242,014 to 242,539 | 1,012 to 1,013 | 6.2 |
| fast, 45% and 55% | 130.5 | 32,737 to 32,738 | 203,594 to 205,565 | 915 to 935 | 7.0 to 7.2 |

The same points cost 828 to 895 CPU s at typ and 1,232 to 1,278 CPU s at slow_cold and fast before, in runs on a machine that was shared as well, and the deck before this work took 1,853 CPU s at slow_cold and 45% beside these runs. The 16 runs of the locked rows now come to 212 CPU minutes, against 21.6 to 31.1 minutes a run (about 420 CPU minutes) in the clean-clone CI run of the deck before, and to about 27 minutes on 8 cores if the slow_cold runs, 17 minutes each, start first.

Five CPU minutes remain out of reach. At 5 to 7 CPU s per simulated nanosecond a run could last 43 to 60 ns, of which the reset, the clock wait and the measurement take 10 ns, and 16 decisions take 40 ns of strobe alone at the current comparator. Three attempts are recorded above: the folded tails (38% less a point), shorter decisions (a strobe cut by 1 ns, the settling each corner needs, a shorter clock wait, 11 to 29% less simulated time) and the solver and step settings (no gain, or a change in the figures). What is left is in the circuit. A swap that settles as fast as a duty step at slow_cold would let slow_cold run 5 ns of settling like typ, 32 ns less (see the note on the swap's settling). A detector that integrates the limiter's current over a whole number of clock periods and is reset before each decision, in place of the RC average, would carry no ripple and no memory of the other search, so with a 2 ns window a decision would take about 4.5 ns with the strobe and a run about 80 ns, near 450 CPU s at today's cost a nanosecond. Five CPU minutes would then still need a cheaper nanosecond. Neither change is one to the bench.
