# Clock converter: ck16 high for three quarters of the cycle at slow_cold

The lane at slow_cold made 67 bit errors in 267, all in the first three PRBS7 words, while typ
ran clean (`signoff sim signoff/casel.toml lane --corner slow_cold`, schematic). The pads carried
words that matched no sent word, and clk320's rising edges came 319 to 583 ps after ck16's,
against a steady 440 ps for its falling edges. A 16 ns probe run of the same deck with ck16
saved showed why: c16 leaves the HBT divider at a 50% duty cycle, but ck16 was high for 442 to
480 ps of its 625 ps period, which left the TSPC flops of the CMOS divide-by-5 about 150 ps of
low phase to precharge in.

Cause: the converter's level shift (a follower and a 2.5 kohm drop) put the comparator inputs
at 0.43 and 0.66 V at slow_cold, so both comparator tails sat in triode (0.001 and 0.03 V
across them) and the mirror-loaded outputs rose far more slowly than they fell. The new bench
bench/cml_to_cmos.sp (`make converter-duty`, the converter loaded as in the lane) gives for the
old level shift:

| corner | rise delay (ps) | fall delay (ps) | ck16 high (ps) |
|---|---|---|---|
| typ | 252 | 248 | 309 |
| slow_cold | 418 | 502 | 396 |
| fast | 208 | 194 | 298 |

Fix: the drop resistors are now 1.7 kohm, so the inputs sit about 0.25 V higher and the tails
keep their current. ck16 is high for 281 to 317 ps at every locked and crossed corner
(doc/converter_duty.md), and the converter's delay now spreads only from 186 ps to 327 ps over
all ten corners, against 194 to 502 ps before, which also moves the shift registers' load
window. With the new level shift the lane at slow_cold compares 276 PRBS7 bits with no error
(`signoff sim signoff/casel.toml lane --corner slow_cold`, schematic, eye 124.8 mVppd and
0.808 UI), and clk320's rising edges come every 3.125 ns to within 1 ps from the first one.
