# Unknown detector decision in the reset test

The first run of the reset case of the logic bench (test_reset_with_unknown_inputs_gives_known_outputs, Icarus, run folder build/logic/dev1; the case does not use the clock-path model) reported dcc_code unknown. Every input but the clocks and resets is unknown in that case, and the window of 6 us covers the clock wait and a whole calibration. The loop built its next code with a conditional operator on the synchronised decision, so an unknown decision made the trial code unknown, and the DAC would then have been driven from it.

The loop now clears the trial bit inside an if statement. Simulation takes an unknown condition as false, so an unknown decision keeps the bit, both searches run to code 255, and the sequencer ends in error with the DAC-saturated cause and known outputs. On silicon the two-flop synchroniser resolves the decision either way, and a detector that gives no real answer ends in the detector or saturated cause in the same way.

The next run of the bench (same case and folder) found no unknown output over 1201 clock edges, and so did the run through `signoff sim signoff/casel.toml logic`.
