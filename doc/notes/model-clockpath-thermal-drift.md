# Thermal drift in the model's clock-path runs

The first clock-path deck of the model started from an operating point with the bench clock held at one level, as bench/clockpath.sp does. At typ and code 128 the even/odd mismatch at the mux clock then crept from -3.1 ps to -1.75 ps over 3.5 ns and was still moving (build/model/try1, deckD, schematic). A 0.25 ps and a 1 ps time step gave the same high time to 2 fs, so it was not numerical.

The drift is npn13G2 self-heating. The kit's rth times cth is 4.9 ns for Nx = 1 and about 5.5 ns for Nx = 10. With the clock static, one device of every pair carries the whole tail in the operating point, so the pairs start about 7 K apart and take several time constants to even out. A 5 CPU minute budget for all the block runs leaves about 1.5 ns a run.

We changed two things:

- The bench clock is now the sum of a high and a low pulse on each side, so it sits at its common mode until 100 ps. Every pair is balanced in the operating point, close to the heat it takes while switching. At typ and code 128 the mismatch then settles to 0.013 ps by 0.4 ns and drifts by less than 0.01 ps over 4 ns (build/model/try1, deckE).
- At codes away from the middle the DAC's own offset still unbalances the tree in the operating point. At code 0 (typ) the mismatch moved from -32.42 ps at 0.5 ns towards an exponential fit of -30.4 ps with a 6.5 ns time constant (deckF, 3.8 ns). The deck therefore prints the mismatch of two windows of four periods, and model/blocks.py carries the late window to its settled value along a 6 ns exponential. The deck as committed steps the code from 128 before the clock starts (see the note on the operating point at slow) and gave -30.5 ps at code 0 against the fit's -30.4 ps in the first parameter run at typ (python3 model/blocks.py typ, on the circuits before the bias changes).
