# Eight-bit DCC DAC range

The eighth bit split the DAC's former unit into a half unit (c0) and kept the full scale, so the range stayed where the seven-bit DAC had left it, short of the 25 ps that the duty-cycle loop needs at fast. The end points of bench/clockpath.sp (schematic, codes 0, 128 and 255 with 1.5 ns at each code, folders build/srload/dac_before/ends_CORNER) gave:

| corner | code 0 (ps) | code 128 (ps) | code 255 (ps) |
|---|---|---|---|
| typ | -27.26 | -1.08 | +24.42 |
| fast | -26.51 | -1.13 | +23.52 |
| slow | -29.71 | -1.08 | +27.03 |

Figures are the even/odd UI mismatch at the mux branch with a 50% bench clock. The clock input, clock tree, reset chain and bias were the committed blocks in every run of this note. The fast and slow runs used KLU and the typ runs Sparse 1.3, because KLU did not find the operating point at typ. The high end at fast is 1.5 ps short, and the clock path's own -1.1 ps at code 128 takes it further from +25 ps.

The DAC current already follows the buffer's tail, because every unit is a scaled copy of the bias diode, so we widened every unit, the two half units and the fixed half unit from 0.22 um to 0.27 um (6.8 uA a unit, 0.86 mA at full scale on one side). The switches and cascodes keep their sizes. The same runs with the new buffer (folders build/srload/dac_after/ends_CORNER) give:

| corner | code 0 (ps) | code 128 (ps) | code 255 (ps) |
|---|---|---|---|
| typ | -32.65 | -1.10 | +29.48 |
| fast | -30.77 | -1.15 | +27.52 |
| slow | -35.99 | -1.08 | +33.10 |

The range grew by 17% at fast and 22% at slow, and the mean step at slow is 0.271 ps against 0.375 ps.

The step is not even, though. A sweep of every code at slow with the new buffer (bench/clockpath.sp with sweep_codes=1, 0.5 ns at each code, KLU, codes 0 to 127 and 128 to 255 in two runs, folders build/srload/dac_after/sweep_slow_low and sweep_slow_high, figures from bench/dac_sweep.py) shows steps that alternate between about 0.25 ps and about 0.5 ps. The largest rise is 0.575 ps (code 2 to 3), over the 0.375 ps limit, and eleven steps fall, at every carry into c4 or above. The largest fall is at code 128: the sweep reads -1.15 ps there, with code 128 as the first, not quite settled code of its run, and the settled end-point run above puts code 128 0.63 ps under code 127. The sweep runs from -36.26 ps to +34.18 ps. Every step where c0 turns on is the large one, so the half unit of twice the unit's length carries about two thirds of a unit rather than half, and the falls at the carries show that the binary devices do not add up exactly either. The buffer before the widening has the same structure, so by scaling its steps would be about a sixth smaller and still over the limit (its sweep was not run). The mend is to build every bit from one element, the half unit, with c1 to c7 as 2 to 128 of it in parallel, so the weights match by construction. It has not been made or run.

## Rebuilt from equal elements

The DAC is now built as that mend describes, with one change of element: every bit is 2^k
equal elements of 0.4 um by 2.5 um (2.75 uA at typ) with 2^k minimum switches on each side,
and the fixed element that balances code 128 has a switch of its own, held on, so that its
drain sits where the others do. Copies of the tail's narrow l=0.5u finger drifted by up to 30%
against it over the corners, the longer element by under 10%. The full scale is 0.70 mA on a
side. The cascode base divider also gained capacitors in the ratio of its resistors (96 fF and
28 fF), so that vcas follows the supply ramp; before, the cascodes saw up to 1.70 V of Vce for
about 0.1 ns after the ramp and the lane counted 26 to 45 operating-area warnings there.

The end points at fast (`python3 bench/dac_sweep.py ends build/hand/dac_fast fast`) are
-29.01 ps at code 0, +0.01 ps at code 128 and +28.76 ps at code 255, so the range covers the
loop's 25 ps either way. A sweep of every code at slow with 0.5 ns at each code, counting up
from 128 and down from 127 (`python3 bench/dac_sweep.py sweep build/hand/dac_slow slow
--dwell 500p`) runs from -36.12 to +35.44 ps. Twelve codes had not settled within their 0.5 ns
(a reading moved by more than 0.3 ps across the dwell): the first code of each run and the
carries into c4 and above, where npn13G2's self-heating follows the step. Between the 244
settled codes every step rises, by 0.266 to 0.367 ps (median 0.279 ps). The four largest
carries, run again with 1.5 ns at each code (codes 30 to 32, 62 to 64, 94 to 96 and 126 to
128, folders build/hand/carry_slow/), step by 0.257 to 0.304 ps, except 127 to 128 at 0.144 ps,
and every step rises. The carries into c5 and c6 in the upper half (codes 158 to 160, 190 to 192
and 222 to 224) step by 0.275 to 0.308 ps. The DAC is therefore monotonic at slow with a
largest step of 0.367 ps against 0.375 ps, from the schematic. In the upper half the carries
into c4 (codes 144, 176, 208 and 240) settled within the sweep's 0.5 ns dwell.
