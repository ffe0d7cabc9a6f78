# Model clock deck: no operating point at fast

`make lane CORNER=fast` on 747a4af and on f1e3d84 stopped after about a minute in the model's block runs, before the lane itself. The clock block (bench/model_clockpath.sp at fast, code 128) found no operating point: dynamic gmin, true gmin and source stepping failed, ngspice reported nan in the npn self-heating limit, and the transient operating point ended with "timestep too small" at the bias block's level diode (xbias.xlevel). Every row of the lane bench was left unmeasured. The deck does not instantiate cml_to_cmos, and it failed the same way with that cell deleted.

## Cause

9563472 hung each lumped flop clock pair of the deck from one npn with its base at vcc, in place of a 450 ohm resistor, so that the pair's collectors sit one Vbe under vcc as the latches' emitter nodes do. With that npn, KLU finds no operating point at fast. Copies of the failing folder converged at fast with the resistor put back, and with Sparse 1.3 in place of KLU. With the guess on vbn alone and KLU, guesses on the twenty new nodes did not help.

## Fix

The deck runs on Sparse (cb8d8f4). Its operating point converges at typ, slow, slow_cold and fast, and at typ Sparse and KLU give the same parameters to every printed digit. The lane at fast then ran to the end with no bit error (doc/notes/lane-vce-floor.md). The clock block costs more on Sparse (59 CPU s at typ against 39 on KLU, each beside other runs).
