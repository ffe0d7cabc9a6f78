# Model clock deck: no operating point at slow with the rebuilt DAC

The DCC DAC was rebuilt from 255 equal elements and switches (2.75 uA each at typ) in place of
binary-weighted copies of one unit. After that, every run of bench/model_clockpath.sp at slow
stopped at the operating point: dynamic gmin, true gmin and source stepping all failed, and the
transient operating point ended with "timestep too small" at the bias block's level follower.
The same deck with the earlier DAC converged, and the ratioed vcas capacitors made no difference.

First fix: the deck's nodeset also guessed the DAC's cascode base and emitters. That made the
runs converge, but it put guesses on nets inside the DCC buffer, so it was replaced. The deck now
keeps only the guess for vbn and solves with KLU, which converges at every corner without them.
The clock parameters of all four corners moved by at most 0.03 ps against the runs with the
internal guesses (`make model-params`). The circuit is unchanged.

## Code inverters too weak for the rebuilt DAC

The first model parameters made with the rebuilt DAC gave nonsense at typ, slow and slow_cold
(code 0 at -1.05 ps at typ, code 255 at +36.6 ps, code 64 above code 192). The runs themselves
were sound (code 0 at typ read -41.44 ps early and -38.24 ps late), but the minimum inverter of
c7 now drives 128 switch gates instead of one, and its output took about 0.4 ns to rise. The
code was therefore still settling in the early window, and the model's thermal extrapolation,
which multiplies the drift between the two windows by about 11, read that drift as heat.

Fix: the inverters of c5, c6 and c7 are scaled with their switch counts (0.6, 1.2 and 2.4 um
nmos). The same typ run at code 0 then reads -38.28 ps early and -38.11 ps late.
