# Clock-path bench: decision time and the logic's clock

The loop takes its decision from a two-flop synchroniser on the last strobe cycle, so it uses the detector output at the second clk160 edge after dcd_strobe rises. The first detector, a pmos StrongARM straight on the RC average, changed its output 2.1 ns after the strobe at typ and 2.3 ns at slow_cold for a 30 mV averaged difference, and a decision from one to zero had not arrived 3 ns after the strobe at slow (build/clockpath/d_typ, d_slow_cold and d_slow55, schematic). The bench therefore ran clk160 at ckin/20 (2.5 ns) while the loop ran and took each decision 5 ns after the strobe.

The detector now amplifies the average about ten times ahead of an nmos StrongARM and holds the decision in a NAND latch. A hand deck steps the tap from 10 ps on the far side of the trip to a given mismatch beyond it, lets the average settle for 8 ns and strobes (schematic, no mismatch, build/limiter/dt/final). One DAC step, about 0.3 ps, is 0.7 mV of averaged difference and 6 mV at the StrongARM.

| tap mismatch beyond the trip | typ, rising and falling (ns) | slow (ns) | slow_cold (ns) |
|---|---|---|---|
| 0.1 ps | 0.81, 0.88 | 1.16, 1.24 | 0.91, 0.98 |
| 0.3 ps | 0.74, 0.80 | 1.06, 1.14 | 0.83, 0.91 |
| 1 ps | 0.66, 0.72 | 0.95, 1.03 | 0.75, 0.83 |
| 3 ps | 0.60, 0.66 | 0.87, 0.95 | 0.69, 0.77 |
| 10 ps | 0.55, 0.61 | 0.79, 0.87 | 0.63, 0.71 |

Times run from the strobe pin to the decision pin, both at vdd/2. Slow (85 C) is the slowest corner, because the hv devices lose more drive when hot than the cold corner takes away. Of the 1.06 ns at slow for 0.3 ps, the comparator clock takes 0.31 ns, the StrongARM outputs another 0.6 ns to part, and the latch the rest. At slow each tenfold smaller input adds about 0.2 ns.

clk160 runs at ckin/7 (0.875 ns) for the first two cycles of each strobe. The loop takes each decision 1.75 ns after the logic raises dcd_strobe, about 1.64 ns after the strobe reaches the detector, which covers inputs down to about 0.001 ps at slow. ckin/6 would leave 1.39 ns, which misses about 6% of the decisions within a code of a trip at slow, and the bench fails a run whose decision changed after the loop took it. The last two strobe cycles run at ckin/3, so the host still sees a decision that moves within 0.75 ns after it was taken.
