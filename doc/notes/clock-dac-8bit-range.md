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
