# Model clock path: bias settling read as heat

The model's clock-path runs of commit ef14cf9 ran 1.52 ns at each code and duty and carried the mean mismatch of two windows of four periods (from 0.35 ns and from 0.85 ns) to its settled value along a 6 ns exponential. A fresh run of that version at typ (`python3 model/blocks.py typ --jobs 1` on ef14cf9, mux block extracted) reproduced every committed figure, with code 0 at -36.21 ps.

## What was seen

We ran the same deck at code 0 and typ for 16 ns with a 2 ps step (ef14cf9, mux block extracted). The mismatch at the tap was -38.21 ps at 0.48 ns, rose to -37.94 ps at 1.2 ns, and then fell along an exponential of 6.0 ns towards -38.51 ps (0.002 ps rms about the fit after 1.5 ns). The two windows of the old deck lay on the rise, so the extrapolation, which multiplies their difference by 11.5, placed code 0 2.3 ps short of the settled value. A 12 ns run at slow_cold gave the same shape (settled -45.16 ps, time constant 6.03 ns after 1.5 ns). The old DAC skews were 3.5 to 8% short at the four corners, and the runs at 45% and 55% duty 0.8 to 1.6 ps short (typ: +2.54 ps committed against +3.59 ps in a reference run at code 192 and 45%), as the document on the model's block runs shows.

## Cause

Two nets were still settling while the old windows were read (2 ps runs at code 0 with the nets saved):

- The bias line vbn moves when the bench clock starts at 100 ps. At typ it rose by 1.5 mV and then fell to 2.3 mV below its operating point, settling by about 1.3 ns. At slow_cold it settled by about 1.1 ns.
- The DAC cascodes' base (vcas) moves after the code leaves 128 at 20 ps. At slow_cold it fell by 0.8 mV between 0.3 and 2 ns and crept by another 0.2 mV over the next 3 ns.

vbn sets the current of the DAC's elements and vcas their drain voltage, and the error that the old windows left grew with the code's distance from 128, as a change of the DAC's current would. The thermal drift, which the extrapolation is for, is the slow part that follows.

## Fix

The clock-path run now reads its first case from 14 periods after the clock starts (windows from 1.85 ns), and every later case after three or four periods of its step. A case read from 12 periods at slow_cold and code 0 was still 0.11 ps short of one read after 5 ns. All cases run in one deck, so the settling is paid once. The document on the model's block runs compares the new runs at every corner with single runs of each case at a 1 ps step read from 2.1 ns. At code 0 those lie 0.10 ps (typ) and 0.06 ps (slow_cold) below the 16 ns and 12 ns runs, whose 2 ps step reads the mismatch about 0.09 ps less negative than a 1 ps step.
