# Lane run length and compared bits

The lane bench releases rst_n 2 ns after the supply ramp starts. The reset chain hands the release down the dividers, and its last stage, rst320_n, leaves the lane as rst_lane_n for the logic's word path. The word register and the gearbox leave reset holding the first PRBS7 word, so the first load edge after rst_lane_n already carries PRBS7.

## Dead time

With the channel started at its DC state (see the note on the lane operating point) the events were, on the schematic with one copy of the blocks (build/integration/snap1):

| event | typ (ns) | slow (ns) | slow_cold (ns) |
|---|---|---|---|
| rst_n released | 2.00 | 2.00 | 2.00 |
| first rising clk320 edge | 4.70 | 4.91 | 5.61 |
| rst_lane_n rises | 4.80 | 5.06 | 5.76 |
| first load edge after rst_lane_n, first PRBS7 word | 7.82 | 8.04 | 8.72 |
| centre of the first PRBS7 bit at the receiver | 13.19 | | |

The typ figures come from run w_2p_30n and the others from 9 ns runs (dead_slow_9n, dead_slow_cold_9n), all under build/integration. rst_lane_n rises 0.10 to 0.15 ns after the first clk320 edge at all three corners, so the logic first sees it one clk320 period later. slow_cold is the slowest, 0.90 ns (14 UI) behind typ.

## Compared bits

Only PRBS7 bits count. The bench samples the words at each load edge after rst_lane_n and finds the first word that starts from a non-zero state and follows x^7 + x^6 + 1 to its end. Idle words (zeros or K28.5 characters) never do. Every later bit must follow the recurrence too, and the word before the start must not be PRBS7 with a few bits wrong, so a damaged stream stops the bench instead of being counted short.

Every PRBS7 bit from the first load edge on is compared. The pads now reach their common mode within 0.5 ns of the supply ramp, long before the first PRBS7 bit leaves the pad at about 8.4 ns, so the earlier rule that skipped the bits sent before the pads settled has gone. The eye measure counts a bit only if the record holds a whole UI either side of its centre.

## Length

The first compared bit is centred at the receiver 13.19 ns into the typ run, and the 254th bit with one UI after it needs 29.07 ns. slow_cold starts 0.90 ns later, and we allow about 0.3 ns more for a slower pad latency there, so the deck stops at 30.5 ns (stop in bench/lane.sp). That gives 276 compared bits at typ (the signoff sim run in build/signoff/casel.sim.lane/spec/lane/typ) and should leave about 7 bits of room at slow_cold. Only typ has been run to the end with this length.

## Clock stop

Nothing the pads carry in the last flight time of the run reaches the receiver before the stop, so the bench clock stops at the first clock period boundary after the stop less 4.7 ns (25.875 ns) and the lane stands still from there. The compared bits are the same 276 at typ, and every figure read at the pads ends at the clock stop (see the note on lane CPU time).
