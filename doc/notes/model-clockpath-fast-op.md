# Model clock deck: no operating point at fast

`make lane CORNER=fast` on f1e3d84 stopped after 1 minute 15 seconds in the model's block runs, before the lane itself. The clock block (bench/model_clockpath.sp at fast, code 128) found no operating point: dynamic gmin, true gmin and source stepping failed, ngspice reported nan in the npn self-heating limit, and the transient operating point ended with "timestep too small" at the bias block's level diode (xbias.xlevel). Every row of the lane bench was left unmeasured.

The deck does not instantiate cml_to_cmos, which is the only cell that f1e3d84 changes. We ran the same block folder again with the cml_to_cmos subcircuit deleted from its cell file, and it failed in the same way at the same device. The failure therefore lies in the cells of 747a4af at fast, and we did not find which change since the last converging run brought it.

The note on the rebuilt DAC's operating point found that the vbn guess and KLU converged at every corner. We did not find the cause here, and no lane has run at fast on these cells.
