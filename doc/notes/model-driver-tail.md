# Model driver runs: tail anchor and the end of the kept pulse

## Operating point as the anchor

The tail law was first anchored on the operating point of the driver deck with the tap under test's input held high. At typ the fit stopped: the main tap's step at the run's end was 267.5 mV, the operating point gave 311.7 mV, and the 44.1 mV still to go was twice the 21.4 mV that the fitted power law carries with no cutoff at all (the three driver runs of a05758a's deck at typ, read by the first version of `pulse_params()` in model/blocks.py, on the schematic cells with the mux block extracted).

The cause is that the model is linear in its pulses while the output mux, predriver and driver limit. A 1-UI pulse does not switch them as fully as a long run does, so the pulses sum to less than the step. With the tail law added, the main tap's pulses reach 90 to 92% of the operating point at the four corners and pre's and post's 88 to 90% (`make model-params` on b4c7ca3, which keeps the operating point in each parameter file). That shortfall is no slow tail, and no power law fitted to the run's end can carry it.

Fix: the final value of each tap is now the step at the kept end divided by one minus the share of the fitted channel's step still to come at that time, with the channel's step laid on the main tap's step at their half-height crossings. The operating point is kept in the parameters beside it as `operating_point`, so the size of the shortfall is on record at every corner.

## Bend at slow before the run's end

The first `make model-params` with the new anchor stopped at slow: pre's last 2 ns scattered by 0.132 in log about a power law. From 9.4 ns into the run the receiver's pulse of every tap bends at slow (main's fall over 50 ps goes from 2.9 uV to 1.3 uV and back to 2.0 uV), which typ does not show, and the far end's reflection reaches the pads at 9.7 ns at both corners. At slow the pads also move by about 63 uV between 3 and 9 ns in every run, whichever tap pulses, and the ideal-source deck of d637bda does the same (one run of its main tap by hand at slow). We did not find the cause of either.

Fix: the pulses are kept to 9.3 ns into the run and the law is fitted to the last 1.5 ns kept. Moving the end from 10 to 9.3 ns moved the main tap's final value at typ by 0.26%, from 284.5 to 285.3 mV (the same hand run read both ways). The fit at slow then ran, but pre's law there leaves 1.16% of its step against the fitted channel, over the 1% aimed for, and the drift stays open.
