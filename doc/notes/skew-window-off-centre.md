# SR-to-mux clock advance off centre at slow

The first sweep to both failing edges ran on the shift registers with one shared clock follower pair and the 75 fF trim (`make skew-sweep` on a72e2ce, doc/skew_sweep.md as committed with it, schematic with the mux block extracted, 36 runs, 5,365 CPU s in all). The advance at the centre and the window, both in ps, were:

| corner | advance | last passing, low side | last passing, high side | margin below | margin above |
|---|---|---|---|---|---|
| typ | 18.3 | -16.6 | 38.3 | 34.9 | 20.1 |
| slow | 21.3 | -18.5 | 31.3 | 39.8 | 10.0 |
| slow_cold | 20.4 | -19.4 | 35.5 | 39.8 | 15.1 |
| fast | 15.7 | -14.3 | 40.7 | 30.0 | 25.0 |

The window is 50 to 55 ps wide, but the advance sat 10 to 25 ps from its high edge, so it missed the middle third at slow and slow_cold. The two edges fail in different places. Past the high edge main and post each take about 24 wrong bits in 100 while pre stays clean. Both take E0 through the CK-high hold latch, which closes as the mux clock falls, so E0 reaches that latch too late. Past the low edge pre goes wrong first. It takes O0 straight while the mux clock is low and En through a latch that closes as it rises. At slow the samples shrink towards zero (7 mV at -23.6 ps) before any bit turns.

The cause is that the 20 ps lead was chosen before the registers' clock-to-output delay and the mux block's setup were known, and it was never checked against them.

The registers' own clock followers (merged in 663cb34) left the window where it was, 54.9 to 55.1 ps wide, and their 55 fF trim kept the advance at 17.2 to 23.5 ps, so slow and slow_cold still missed the middle third (`make skew-sweep SKEW_GUIDE=build/skew_sweep_shared` on 57daba0 and 22de26a, 28 runs, doc/skew_sweep.md). Each fF of trim moved the advance by 0.19 ps at slow and 0.14 ps at fast (probes with 14 fF in build/skew_try/trim3u_slow and trim3u_fast). The trim is now 14 fF a side (cap_cmim 3 um by 3 um). On 224c48e the centre gives 13.3 ps at typ, 15.9 at slow, 14.9 at slow_cold and 11.4 at fast, every corner in the middle third, with 24.1 to 32.4 ps to the low edge and 22.6 to 30.9 ps to the high edge (`make skew-centre`, schematic with the mux block extracted, no wrong bit in 100 UI on each tap).
