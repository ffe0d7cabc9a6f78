# Shift registers: SR clock lag after the new followers

The SR clock at the registers' latches lags the mux block's latch clock by about 20 ps at typ, which sets where the last slave launches E0 and O0 against the mux block's retiming.

## Fault

With a follower pair of its own at the centre of each row and the clock lines modelled with resistance, the SR clock came 4.4 ps later at the row's ends. In the whole lane at typ with rst_n held (make sr-lag CORNER=typ, on the circuit of this change with the tree's 75 fF trim caps, schematic with the mux block extracted), the clock at flops 0 and 4 lagged the mux latch clock by 22.3 ps and at flop 2, where the followers sit, by 20.0 ps. The same deck on the earlier netlists, with the tree's shared follower pair and the lumped 40 fF, gave 17.9 ps (bench/srlag.sp by hand on 34e2ca8's lane, clock tree and registers, with the probes moved to cksr). The tree's third stage now drives two follower bases and the feeds at its 250 ohm collectors, and each register's clock crosses one more follower and up to 50 ohm of line before the bases.

## Fix

The trim caps on the SR branch's first stage (xtap, xtan in spice/clock_tree.sp) went from 75 fF (7 um square) to 55 fF (6 um square). The lag is then 19.8 ps at flops 0 and 4 and 17.5 ps at flop 2 (make sr-lag CORNER=typ on b74400f, 211 CPU s). The bench copy of the CML core (bench/cmlcore.sp) starts its 250 ohm SR clock source 9.5 ps earlier (sr_advance), so the clock at flop 4 lags the mux latch clock there by 18.6 ps at typ, against 18.7 ps before (python3 bench/cmlcore_vce.py at typ on b74400f).

## Lag at the four corners

The whole lane with rst_n held, rising edges after 2.5 ns (make sr-lag CORNER=... on 5d0e925, whose circuit is that of b74400f, against the same deck by hand on 34e2ca8's netlists with the probes on cksr). The slope is the mean from -120 to +120 mV of the differential clock, at flop 4 after the change and at the shared follower's output before.

| corner | lag before | lag at flops 0 and 4 | lag at flop 2 | slope before | slope at flop 4 | CPU s before, after |
|---|---|---|---|---|---|---|
| typ | 17.9 ps | 19.8 ps | 17.5 ps | 22.6 mV/ps | 19.4 mV/ps | 223, 211 |
| slow | 20.7 ps | 23.0 ps | 20.6 ps | 18.4 mV/ps | 16.3 mV/ps | 151, 192 |
| slow_cold | 19.8 ps | 21.9 ps | 19.6 ps | 20.5 mV/ps | 17.7 mV/ps | 209, 192 |
| fast | 15.4 ps | 17.0 ps | 14.8 ps | 27.3 mV/ps | 22.6 mV/ps | 226, 252 |

The lag at the row's ends follows the earlier one 1.6 to 2.3 ps later at every corner, and the clock at the followers 0.1 to 0.6 ps earlier. The edges at the end of the line are 11 to 17% slower than the shared follower's output was. Where in the window the lag sits is the skew sweep's question (review row V4), which was not run here.
