# Lane run length and compared bits

The lane bench releases rst_n 2 ns after the supply ramp starts. The reset chain hands the release down the dividers, and its last stage, rst320_n, leaves the lane as rst_lane_n for the logic's word path. The word register and the gearbox leave reset holding the first PRBS7 word, so the first load edge after rst_lane_n already carries PRBS7.

## Dead time

In run g0_default_28n (typ, schematic) the events were:

| event | time (ns) |
|---|---|
| rst_n released | 2.00 |
| first rising clk320 edge | 4.70 |
| rst_lane_n rises | 4.81 |
| first load edge after rst_lane_n, first PRBS7 word | 7.83 |
| pads' common mode within 10% of its final level | 10.03 |
| first compared bit at the receiver (bit centre) | 14.82 |

rst_lane_n rises 0.11 ns after the first clk320 edge, so the logic first sees it one clk320 period later, and 5.8 ns pass from rst_n to the first PRBS7 word. A release of rst_lane_n ahead of the first clk320 edge would save that period.

## Compared bits

Only PRBS7 bits count. The bench samples the words at each load edge after rst_lane_n and finds the first word that starts from a non-zero state and follows x^7 + x^6 + 1 to its end. Idle words (zeros or K28.5 characters) never do. Every later bit must follow the recurrence too, and the word before the start must not be PRBS7 with a few bits wrong, so a damaged stream stops the bench instead of being counted short.

The twinax model starts empty, and the pads sit near 1.1 V until the common-mode wave comes back from the far end after twice the 4.7 ns flight time (doc/notes/lane-operating-point.md). The driver's taps saturate until then. Over all PRBS7 bits run g0 gave a 48.6 mV eye, set by bits that left the pad at 8.3 to 8.6 ns, against 107.1 mV over the bits that left after the pads settled. The bench therefore compares only the bits that leave the pad after its common mode has come within 10% of its final level, and prints that time as pads_settled_ns.

## Length

The first compared bit reaches the receiver at 14.8 ns, and 254 bits take 15.9 ns more with one UI kept clear at the end, so a run must reach about 30.8 ns at typ. The deck runs 32 ns (stop in bench/lane.sp). Run after_typ compared 271 bits at typ, which leaves 17 bits for the slower corners. No other corner has been run to the end with this deck. At slow_cold the lane made no clk320 edge in 32 ns (run after_slow_cold), so that corner's count is not known. With the T lines of the twinax model started at the pads' common mode the pads settle at 0.2 ns (run k0_lineic_klu_trtol7_tmax5_12n), and a run of about 29.5 ns would do.
