# Predriver pair above 1.6 V before vbn rises

With the self-starting bias, the start-up bench at slow_cold (bench/startup.py with rst_n held, schematic, a run made before this change whose folder was reused) counted 352 operating-area warnings on the pairs of the three predrivers, from the end of the supply ramp to 0.27 ns. At slow_cold_high and fast they lasted to 0.21 and 0.16 ns.

Until vbn has risen, no current flows in the predriver. Its collectors then sit at vcc instead of 0.65 V lower (the 150 ohm common drop at 4 mA), while its emitters are two Vbe below the mux outputs, which are at vcc too. At -20 C two Vbe at small current are more than 1.6 V. The bias needs about 0.2 ns after the ramp to bring vbn to the point where the tails conduct at slow_cold, because 19 pF of gate must take about 8 pC.

## Fix

Each predriver has a small start-up current. A 24 fF capacitor couples the supply ramp onto the gate of a 20 um sg13_lv device in parallel with the tail, and 8.3 kohm drains that gate again. A 580 ohm source resistor sets the current, so that it stays between 0.85 and 1.2 mA at the peak from slow_cold to fastmos_slowpass_cold.

The current had to be bounded on both sides. A first cut without the source resistor, a 6 um device straight to vss, drew about 3 mA at slow_cold and 6 mA at fastmos_slowpass_cold in the probe deck below. That pulled the predriver outputs, which are the driver's tap bases, about 1.1 V below vcc while the driver still carried no current and its pads sat at vcc, so the driver's pairs went above 1.6 V instead (start-up bench with the first cut, fastmos_slowpass_cold, 416 warnings on the driver's six pairs up to 0.23 ns). With the source resistor and a shorter drain of the gate, the kick ended before vbn was up at slow_cold and the predriver's warnings came back.

A probe deck of the bias, the tail load, three predrivers behind a mux-like output stage and the driver (build/bias/pdkick, schematic) gives, from the end of the ramp on:

| corner | predriver pair, highest Vce | kick peak | kick gate peak | kick at 1 ns |
|---|---|---|---|---|
| typ | 1.46 V | 1.05 mA | 1.31 V | 0.06 uA |
| slow | 1.32 V | 0.94 mA | 1.31 V | 0.19 uA |
| slow_cold | 1.59 V | 0.85 mA | 1.24 V | below 0.01 uA |
| fast | 1.56 V | 1.17 mA | 1.30 V | 0.02 uA |
| slow_cold_high | 1.56 V | 1.08 mA | 1.44 V | below 0.01 uA |
| fast_hot_low | 1.31 V | 1.05 mA | 1.18 V | 0.56 uA |
| fastmos_slowpass_cold | 1.56 V | 1.20 mA | 1.43 V | 0.47 uA |
| fastmos_slowpass_hot | 1.30 V | 1.06 mA | 1.30 V | 4.6 uA |
| slowmos_fastpass_hot | 1.34 V | 0.90 mA | 1.19 V | 0.02 uA |
| slowmos_fastpass_cold | 1.58 V | 1.02 mA | 1.30 V | below 0.01 uA |

That deck shows no operating-area warning after the ramp at any corner. The margin at slow_cold is 10 mV. The start-up bench with the whole lane confirms it (see the note on the bias start-up).
