# Shift registers: Vce floor

Every npn of the lane must keep at least 0.4 V of Vce from the end of the supply ramp to the end of the run. The CML shift registers' select pairs sat at 0.24 to 0.37 V at every locked and crossed corner in the start-up runs (see the note on bias start-up).

## Cause

The CML core bench at typ, with PRBS7 streams through the converters, put the lowest Vce of the two registers at 0.295 V in the last slave's data pair (xeven.xslave4.xdatap), with the select pairs close behind. The causes are those of the mux block's first drawing (see the note on the mux block's Vce floor and supply current):

- The idle pair of a select carries no current, so its emitter node rises toward one Vbe at leakage under its higher base while the other pair holds a collector low. Select 0's load pair is idle four cycles in five.
- The latches' and selects' outputs swung the full 300 mV from vcc, so a pair whose base is high at vcc and whose collector is low had only Vbe less 300 mV before any dip at a clock hand-over.

## Fix

Levels only, with the currents unchanged:

- A 1.2 kohm keep resistor joins the two emitter nodes of every select (loadside and shiftside) and the track and hold nodes of every latch, as in the mux block's latches.
- Every latch and select swings 250 mV (1 mA into 250 ohm) under a common 25 ohm drop from vcc. A pair whose base and collector both come from the register gains the 50 mV of the smaller swing, since the drop lowers both by the same amount. A select pair driven by a converter gains 25 mV, and so do the mux block's E0, O0 and En pairs behind the last slave, which has the same levels.

## Result

The CML core bench with the lowest Vce of every npn of both registers over the whole run (python3 bench/cmlcore_vce.py FOLDER CORNER, schematic registers, converters and bias with the mux block extracted, 100 UI of PRBS7 compared on each of main, pre and post):

| corner | run | lowest Vce | device | highest Vce | wrong bits | smallest sample | SR clock lag | CPU |
|---|---|---|---|---|---|---|---|---|
| typ | before, 34e2ca8 | 0.295 V | xeven.xslave4.xdatap | 1.341 V | 0 | 155 mV | 18.7 ps | 170 s |
| typ | b74400f | 0.510 V | xeven.xselect3.xparalleln | 1.183 V | 0 | 166 mV | 18.6 ps | 324 s |
| slow | b74400f | 0.461 V | xodd.xmaster0.xdatan | 1.150 V | 0 | 117 mV | 17.6 ps | 241 s |
| slow_cold | b74400f | 0.555 V | xeven.xselect3.xparalleln | 1.227 V | 0 | 137 mV | 18.1 ps | 243 s |
| fast | b74400f | 0.548 V | xeven.xselect3.xparalleln | 1.204 V | 0 | 193 mV | 19.4 ps | 360 s |

The highest Vce is now the clock followers' (collector at vcc). No run printed an operating-area warning. The CPU times were taken with the machine shared by other runs, so they run high. The SR clock lag is that of flop 4 after the mux block's latch clock, rising edges after 3 ns. The figures before the change come from two runs of 34e2ca8's bench and netlists, the second with the same lag probe on the bench's SR clock net.

These runs cover the registers only. The lane's lowest Vce (lane.npn_vce_min_v) also takes in the HBT divider, the reset synchroniser and the mux block, which are not part of this change.

## In the lane

bench/cmlcore_vce.py read the cells and counts of the CML core bench as it stood on b74400f. Once that bench took its clocks from two copies of the clock path and started from a supply ramp, the script no longer fitted it, and it was removed. The registers' lowest Vce now comes from the lane bench, which prints each block's lowest figure: 0.515 V at typ, 0.464 V at slow, 0.513 V at slow_cold and 0.552 V at fast (see the note on the lane's lowest Vce).
