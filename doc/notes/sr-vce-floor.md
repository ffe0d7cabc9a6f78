# Shift registers: Vce floor

Every npn of the lane must keep at least 0.4 V of Vce from the end of the supply ramp to the end of the run. The CML shift registers' select pairs sat at 0.24 to 0.37 V at every locked and crossed corner in the start-up runs (see the note on bias start-up).

## Cause

The CML core bench at typ, with PRBS7 streams through the converters, put the lowest Vce of the two registers at 0.295 V in the last slave's data pair (xeven.xslave4.xdatap), with the select pairs close behind. The causes are those of the mux block's first drawing (see the note on the mux block's Vce floor and supply current):

- The idle pair of a select carries no current, so its emitter node rises toward one Vbe at leakage under its higher base while the other pair holds a collector low. Select 0's load pair is idle four cycles in five.
- The latches' and selects' outputs swung the full 300 mV from vcc, so a pair whose base is high at vcc and whose collector is low had only Vbe less 300 mV, about 0.5 V at 85 C, before any dip at a clock hand-over.

## Fix

Levels only, with the currents unchanged:

- A 1.2 kohm keep resistor joins the two emitter nodes of every select (loadside and shiftside) and the track and hold nodes of every latch, as in the mux block's latches.
- Every latch and select swings 250 mV (1 mA into 250 ohm) under a common 25 ohm drop from vcc, so every output sits 25 mV lower and the pair it drives gets that back as Vce, 75 mV in all with the smaller swing. The last slave has the same levels, so the mux block's E0, O0 and En pairs gain the 25 mV too.

## Result

RESULTS
