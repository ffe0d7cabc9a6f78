# Three start-up faults of the first lane

A 12 ns probe run of the typ lane (schematic, the lane deck of the first lane bench with its vbn precharge switch, reset released at 4 ns, words held at zero) showed three faults after the supply ramp. We repeated the run with vcc split per block and every tail's drain and current saved (build/bias/base_typ).

| fault | seen |
|---|---|
| vbn still drifting | 0.522 V at 1 ns, 0.531 V at 11.9 ns, where the reference finger carried 86 uA of its 100 uA |
| converter cascode base still settling | 0.77 V at 1 ns, 1.65 V at 4 ns, 1.84 V at 8 ns, 1.86 V at 12 ns |
| vcc current falling by about 22 mA within 0.4 ns near 9.6 ns | 144 mA at 9.4 ns, 122 mA at 9.8 ns |

## vbn drift

The bench switch opened at 0.8 ns and its channel charge and gate coupling pulled vbn about 30 mV below the 0.552 V it had been set to. From there the reference diode, whose 1/gm is about 1.4 kohm, recharged about 19 pF of tail gates with a time constant near 30 ns, so every tail was still 10 to 15% low at 12 ns.

The bias now starts itself and settles in about 1 ns (see the note on the bias start-up), and no bench element touches vbn.

## Converter cascode base

The cascode base of each CMOS-to-CML converter (and of the reset synchroniser's converter) is a 15.6 kohm over 46.9 kohm divider. The 150 fF to vss charged through 11.7 kohm, a time constant near 1.8 ns, and the base lagged vcc by about 1 V at the end of the ramp. Until it rose, the off cascodes stood above 1.6 V of Vce.

The divider now has capacitors in the same ratio as its resistors (96 fF to vcc, 28 fF to vss, tuned so that with the cascodes' own capacitances the base follows the ramp). The base is within 1% of its final value 0.11 ns after the ramp at typ (start-up bench, build/bias/final/held_typ).

## vcc step at 9.6 ns

Splitting vcc per block put the whole step in the driver: 49.4 mA at 9.3 ns, 22.9 mA at 10.2 ns. Before the step both pads sat near 1.1 to 1.3 V, after it near 2.0 V. The driver's load resistors were charging the twinax. The bench starts the line at 0 V, and the common mode of the pads sees the line's even-mode impedance (65 ohm a wire, 32.5 ohm for both) against the 27.5 ohm of the two loads in parallel. Only when the wave has gone to the far end, where the receiver is open for the common mode, and come back does the line reach the pads' DC level. That is two flight times of 4.71 ns plus the bond wires, 9.5 ns.

A probe deck of the bias, three predrivers, the driver, pads and package (build/bias/linestep, typ, schematic, static taps) shows it alone:

| load behind the bond wires | vcc current at 5 ns | at 13 ns | pad common mode at 5 ns |
|---|---|---|---|
| channel and far-end receiver | 66.0 mA | 33.4 mA | 1.145 V |
| 100 ohm differential, no line | 31.7 mA | 31.7 mA | 2.061 V |

The same deck gives a step of 32 mA at slow_cold, 22 mA at slow and 46 mA at fast (build/bias/linestep/c_CORNER), in line with the 20 to 37 mA seen in the lanes.

The step is a property of the bench, not of the IP, since on silicon the supplies rise over microseconds and the line charges with them. It does harm in the lane run, though: for the first 9.5 ns the pads sit 0.9 V low, the driver's pairs are near saturation, and the extra 34 mA enters the energy figure if its window starts before the step. The lane bench should start the channel at its DC state, for example with initial conditions on the channel's lossless lines and its fitted port networks taken from an operating point of the channel, pads and package at the pads' common mode (not tried here), or leave the first 10 ns out of every figure.

The start-up bench avoids the problem by loading the bond wires with 100 ohm across, which is what the line presents to a differential signal within one round trip once it is charged.

The lane deck now starts the twinax and the far-end pins at the pads' common mode (see the note on the lane operating point). In the first typ run with that start (build/integration/s0_start_typ_12n, schematic) the pads sat at 2.03 V from 1 ns on, and the vcc current had no step: its mean over 1 to 9 ns, 9 to 10.5 ns and 10.5 to 12 ns was 119.3, 119.0 and 118.4 mA.
