# Driver: units steered at the gate settled too slowly

The first driver steered each group of units by its gates: every group had a sink on the tap tail and one on the main tail, and a 1 um transmission gate passed vbn to the selected sink while the other gate was pulled to vss. With vbn stepped from 0 to 0.54 V through 10 ohm into the driver alone (probe deck, typ, schematic), the gate of the 32-unit group still lagged vbn by 14 mV 1.3 ns later. The pass gate sits at vbn, so its nmos has only vdd - vbn of gate drive, less the body effect, and its pmos only vbn. The 0.5 pF of a large group's gates behind that switch gave a time constant near 0.3 ns even with switches of 1 um per unit, and about 0.25 ns at slow. In a start-up run with the whole tail load, the driver's groups left a slow tail that kept vbn 5% low at 1.2 ns (lumped load of every vbn tail with the new bias, typ).

## Fix

Each group now has one sink whose gate sits on vbn, and a pair of sg13_lv switches at its drain sends the current to the tap tail or to main, as in a current-steering DAC. The switches take the code bit and its inverse at vdd level, 4 um of width per unit at l=0.13u. The fixed 50 units of main sit behind a switch of the same density that is always on, so every unit's drain sits at the same voltage, near 0.5 V at typ.

- No gate is switched, so every unit follows vbn directly.
- The driver has 128 unit sinks instead of 206, since no code needs a sink on each side of a group.
- The switches act as cascodes. The unit's drain no longer follows the tap emitters, which sit near 1.05 V at typ and 0.82 V at slow_cold.

At 0.5 V of drain a 5.1 um finger gives 0.125 mA at typ. Operating points of the driver bench circuit at FFE off with the final bias (build/bias/drvop, schematic) give per unit:

| corner | unit current | sink drain |
|---|---|---|
| typ | 124.3 uA | 0.51 V |
| slow | 118.1 uA | 0.42 V |
| slow_cold | 115.9 uA | 0.40 V |
| fast | 129.5 uA | 0.60 V |

The spread follows the switches' gate drive, which is vdd less the sink drain. The de-emphasis is set by the unit count, so the driver bench keeps its rows (signoff sim of the driver bench, build/signoff/casel.sim.driver, schematic):

| corner | launch swing | de-emphasis at code 44 | largest step | code 0 | reversals | warnings |
|---|---|---|---|---|---|---|
| typ | 830.3 mVppd | 10.149 dB | 0.425 dB | 0.015 dB | 0 | 0 |
| slow | 897.9 mVppd | 10.150 dB | 0.424 dB | 0.019 dB | 0 | 0 |
| slow_cold | 765.9 mVppd | 10.149 dB | 0.425 dB | 0.016 dB | 0 | 0 |
| fast | 743.2 mVppd | 10.150 dB | 0.426 dB | 0.016 dB | 0 | 0 |

The swing is lower than with 18 mA (939 mVppd at typ before), as the unit current is now nominal. It is still 93 mVppd above the specification's 650 at fast.
