# Clock-path benches: Vce of the SR load copy

The clock-path benches load the tree's SR branch with copies of the registers' clock inputs, in which each flop's two latch clock pairs are lumped as one pair of two emitters.

## Fault

The first copy held the pair's collectors with a 450 ohm resistor from vcc, which gives the 1.6 V of a latch's emitter nodes at 2 mA. While the supply ramps, the tails carry no current, so the collectors sat at vcc and the clock devices saw more than 1.6 V of Vce (1.85 V at 89 ps in that run's log). The clock-path run at typ (make clockpath CORNER=typ DUTY=0.45 on b74400f) printed 184 operating-area lines on these copies, 64 of them in the 2.8 ps after the ramp, which the bench counts (soa_warnings 64). Its codes were 181, 181 and 182 with 0.432 ps of UI mismatch.

## Fix

One npn13G2 (Nx=2) with its base and collector at vcc now feeds the two collectors, standing for the latches' upper pairs, so they sit one Vbe under vcc from the start, as a latch's emitter nodes do. The same run on 9563472 gives no warning, the same codes and 0.377 ps of mismatch. It costs one npn a flop and still leaves the bench with 8 npn fewer than the ten cascoded lower pairs it replaced.
