# Detector: a MOS swap ahead of the limiter filters the tap

The limiter that replaced the tap followers first sat behind the same swap, hv pmos switches of 2 um in series with each tap line. A hand run at typ (schematic, no mismatch, tap clock of the detector bench, build/limiter/c2_0, c2_-1p and c2_5p) read 6.5 mV of averaged difference for each ps of tap mismatch, against the 2.4 mV/ps that a limiter switching at the tap's zero crossings gives. The bases of the limiter pair swung only ±75 mV and lagged the tap by about a quarter period (build/limiter/c3).

An AC run of one switch into the pair's base (build/limiter/sw, typ) put the -3 dB point at 4.1 GHz for a 2 um switch and at 4.6 to 5.0 GHz for 8 um and 20 um, because a wider switch brings its own junction capacitance. A tap filtered that far is closer to a sine than to a trapezoid, so the DC level of the filtered tap, which a duty error and a level offset both move, shifts the crossings that the limiter sees. That is the level reading the limiter was meant to remove.

The followers could not stay either. Their emitters sit one Vbe below the tap, near 0.7 V at typ, which leaves no room for an npn pair and its tail below them.

Fix: the tap drives two input pairs directly, the second one crossed over, and the swap turns on one pair's tail. lv switches move the tail gates between vbn and ground, so nothing sits in series with the tap. Each pair's own offset is then ahead of the swap, but it is read at the tap's slope rather than the average's gain. Two Nx=1 devices of 3.5 mV sigma at 24 mV/ps should leave about 0.2 ps sigma in the mean of the two searches, against 1.5 ps for the followers' offset that the swap had to remove, and the 8 samples of the detector bench left at most 0.14 ps (build/limiter/det_typ8).
