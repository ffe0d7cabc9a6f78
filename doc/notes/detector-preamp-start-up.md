# Detector: preamplifier and limiter Vce during the ramp and at slow_cold

The first preamplifier had its loads straight on vcc. From the supply ramp its collectors reach vcc within 0.1 ns, while its bases follow the RC average, which lags the tap. Hand runs at typ (schematic) printed Vce_max lines on every preamplifier device from 0.2 ns (build/limiter/c1), and the largest Vce reached 2.0 V at 0.36 ns (build/limiter/c6).

The loads then hung from pretop, 2 kohm from vcc with 180 fF to ground, so the collectors rose with about the same lag as the bases, and the feed drops 0.1 V in operation. With the average's capacitors across the pair, its common mode had only the resistors' substrate capacitance and lagged the ramp as well, and so did the limiter's collectors, whose pairs came out of the ramp at 0 V of Vce or below. pretop's capacitance now goes mostly to vcc and the average's to vcc and vss, so the limiter, the average and the preamplifier come up with the ramp together (see the note on the detector's Vce at the end of the supply ramp).

With a 3.5 kohm feed for the limiter, a run at slow_cold with the swap changing at 5 ns (build/limiter/soa/slow_cold) took the swapped pair to 1.61 V of Vce as its tail came on and printed five operating-area lines, and the straight pair sat at 1.11 to 1.52 V. The feed is now 5 kohm (0.5 V at 100 uA). Over the four corners (build/limiter/soa3, the committed detector, from 1 ns on) the limiter pairs keep 0.59 to 1.50 V and the preamplifier 0.85 to 1.30 V, and no corner prints an operating-area line.
