# SR load phase

The first lane made 47 errors in 310 bits at slow_cold because the CML shift registers loaded on the third 8 GHz edge of the c16 cycle (edge 2, ld decoded from state 100), while the converted TSPC streams were still changing there (see the note on the lane errors at slow_cold).

We moved the decode one 8 GHz cycle later. The load flop of div5_hbt now takes Q1 AND Q2 (state 110, bases on q1n and q2n), so ld covers the cycle after edge 2 and the registers load on edge 3, 125 ps later than before. The load phase is the only thing that changed in the divider.

The new bench, bench/srload.sp, runs the real TSPC side (cml_to_cmos, div5_cmos, div2_cmos and the ten registers on ck16 and ld320), the ten converters, both shift registers and the mux block. Two copies of div5_hbt let the load side (SR clock, mux clock and ld) run load_shift later than the TSPC side, and `make srload` searches that shift at each corner. Its table is in doc/srload_window.md.

At the centre every corner loads every bit right. The state 110 decode therefore removes the slow_cold errors, and both margins are positive at every locked corner. The raw distances at the centre (schematic, `python3 bench/srload.py search CORNER`, folders build/srload/CORNER/shift+0) show how the window sits:

| corner | c16 to ck16 (ps) | ck16 to stream at the SR (ps) | stream crossing to load edge (ps) | load edge to next crossing (ps) |
|---|---|---|---|---|
| fast | 208 | 219 to 259 | 520 | 65 |
| typ | 254 | 295 to 349 | 379 | 192 |
| slow_cold | 450 | 405 to 484 | 43 | 503 |

The window does not reach 100 ps on both sides. At slow_cold the load still takes every bit with the load edge 18 ps early and fails with it 36 ps early (16 wrong bits in 60). At fast it takes every bit 71 ps late, and the search stopped there, 6 ps past the nearest stream crossing, so the hold margin there is somewhere between 71 ps and the 95 ps that the search takes as its failing bound. The cause is the spread of the whole path from c16 to the converted stream, 427 ps at fast to 934 ps at slow_cold, which uses 507 ps of the 625 ps stream bit.

- cml_to_cmos takes 208 ps at fast and 450 ps at slow_cold, a spread of 242 ps that the architecture's budget does not count.
- The TSPC registers and converters add 219 to 484 ps, a spread of 265 ps, under the 300 ps of the budget.

No other phase on the 8 GHz grid does better. By the raw distances, c16 half a cycle earlier (M1 OR Q1) would leave about 105 ps before the load edge at slow_cold and 3 ps after it at fast, and half a cycle later (M2 OR Q2) about -19 ps and 128 ps. Meeting 100 ps on both sides needs about 130 ps less spread from c16 to the stream. A converter run alone (cml_to_cmos with three times the comparator current and a first inverter twice as wide, 500 ohm source, ten TSPC clock inputs as load) saved only 36 ps at fast and 66 ps at slow_cold, so the saving has to come from fewer CMOS stages between c16 and the stream, for example a converter that drives the register flops directly in place of their local two-inverter clock buffer.

The load enable itself rises about 105 ps before the load edge and falls only 14 ps (fast) to 21 ps (slow_cold) after it. That hold is set by the relation of the divider clock to the SR clock, which the bench takes from follower copies of the clock tree's branches, so it must be confirmed on the clock tree itself.
