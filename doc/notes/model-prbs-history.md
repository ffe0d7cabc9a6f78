# Model PRBS7 eye with a held start

The model's PRBS7 eye over the lane's compared bits held each tap's stream at the first bit's value before the run, as if an endless run of that bit had come first. At slow and post 44 that gave 114.8 mV against the lane's 125.6 mVppd over the same 276 bits, so model_error_pct read 8.5% (`signoff sim signoff/casel.toml lane --corner slow` on d637bda, schematic with the mux block extracted).

## Cause

The lane sent other bits first. Its record shows the pads held at -104 mV from 0.5 ns to the first load edge at 4.83 ns, the level of the streams' reset state (a run of zeros), and that edge loaded the first PRBS7 word, which the first load edge after rst_lane_n at 7.96 ns loaded again. The compared bits start there, so 50 bits and a long run of zeros came before them, not a run of their first bit. The twinax's tail reaches back further than 50 bits, so the false start moved the first bits of the run.

## Fix

The lane bench now gives the model the bits the driver sent before the compared window: the held level's side, read from the pad in the last nanosecond before the first load edge and taken as a run of that bit, and then every word loaded before the compared ones. On the same run the model gives 125.54 mV with that history, 0.02% from the lane (hand run of `lane.figures` and `lane.model_agreement` on 3b37a64 with the run's own parameters). With 254 bits of PRBS7 before the run in place of the lane's history it gives 125.71 mV.
