# Detector: Vce at the end of the supply ramp

The lane's lowest Vce is set by the detector's limiter at the end of the 100 ps supply ramp, where its input pairs (xstraighta, xstraightb, xswappeda, xswappedb) stand at -0.228 V of Vce at slow_cold and at -0.011 to -0.003 V at typ, slow and fast. They stay under 0.4 V until 0.31 to 0.47 ns into the run (start-up bench, rst_n released at 2 ns, commit 1140357, schematic). At slow_cold the collectors (limitp, limitn) reach only 0.52 V at the end of the ramp and 1.03 V at 0.3 ns, against 1.88 V settled, while the emitters follow the tap up to 0.75 V. The preamplifier's collectors are held back on purpose by their 0.36 ns feed, so that they do not see more than 1.6 V while the average lags the tap.

## Trials

Both trials were start-up runs at slow_cold with rst_n released at 2 ns, on a scratch copy of commit 809c85c with only spice/detector.sp changed and the mux block extracted. Neither was adopted.

| trial | change | lowest detector Vce | device | operating-area warnings after the ramp | CPU s |
|---|---|---|---|---|---|
| X1 | the limiter feed's 30 fF to vcc instead of vss | 0.046 V at 0.100 ns | xprea, xpreb | 0 | 289 |
| X2 | X1, and the preamplifier feed's 180 fF to vcc | 0.327 V at 0.100 ns | xstraightb | 214, xprea up to 1.70 V | 282 |

With X1 the limiter pairs start at 0.322 V and pass 0.4 V soon after, but the preamplifier's input pair then starts at 0.046 V, because its bases follow the faster average while its collectors still lag. X2 lets the preamplifier's collectors follow the ramp and puts its pair above the model's 1.6 V. The limiter and the preamplifier have to be brought up together, with each collector node following the ramp at its settled share of vcc and the preamplifier kept under 1.6 V. That change would need the detector and clock-path benches rerun, which did not fit this piece of work.
