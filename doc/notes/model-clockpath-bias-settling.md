# Model clock path: bias settling read as heat

The model's clock-path runs of commit ef14cf9 ran 1.52 ns at each code and duty and carried the mean mismatch of two windows of four periods (from 0.35 ns and from 0.85 ns) to its settled value along a 6 ns exponential. A fresh run of that version at typ (`python3 model/blocks.py typ --jobs 1` on ef14cf9, mux block extracted) reproduced every committed figure, with code 0 at -36.21 ps.

## What was seen

We ran the same deck at code 0 and typ for 16 ns with a 2 ps step (ef14cf9, mux block extracted). The mismatch at the tap was -38.29 ps at 0.48 ns, rose to -37.94 ps at 1.3 ns, and then fell along an exponential of 6.0 ns towards -38.51 ps (0.002 ps rms about the fit after 1.5 ns). The two windows of the old deck lay on the rise, so the extrapolation, which multiplies their difference by 11.5, placed code 0 2.3 ps short of the settled value. A 12 ns run at slow_cold gave the same shape (settled -45.16 ps, time constant 6.03 ns after 1.5 ns). The old DAC skews were short by about 5% at every corner, and the runs at 45% and 55% duty by about 1 ps (typ: +2.54 ps committed against +3.58 ps settled at code 192 and 45%).

## Cause

Two nets settle electrically while the old windows were read, and both set the DAC's current, so their error grows with the code's distance from 128:

- The bias line vbn moves when the bench clock starts at 100 ps. At typ it rose by 1.5 mV and then fell to 2.3 mV below its operating point, settling by about 1.3 ns.
- The DAC cascodes' base (vcas) moves when the code steps away from 128 at 20 ps, because the base currents of the two cascodes change. At slow_cold it fell by 0.9 mV with a time constant near 0.6 ns, most of it by 2 ns.

The thermal part, which the extrapolation is for, starts only after these.

## Fix

The clock-path run now reads its first case from 14 periods after the clock starts (windows from 1.85 ns), and every later case from 4 periods after a code step or 2 after a duty step. A case read from 12 periods at slow_cold and code 0 was still 0.11 ps short of one read after 5 ns. All cases run in one deck, so the settling is paid once (see the document on the block runs for the comparison at every corner). The references there are single runs of each case with a 1 ps step, read from 2.1 ns, which agree with the 16 ns and 12 ns runs within 0.03 ps.
