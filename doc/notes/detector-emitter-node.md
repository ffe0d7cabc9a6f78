# Detector: the limiter's emitter node reads part of a level offset

With the input pairs on the tap, a level offset of +20 mV and -20 mV in the detector bench moved the mean trip by 4.50 to 4.78 ps over the 8 samples at typ (`signoff sim signoff/casel.toml detector --corner typ --samples 8`, schematic, build/limiter/det_typ8), while the same offsets moved the tap's own high less low time at its zero crossings by 3.49 ps. The RC average of the levels would read the same offset as about 8.3 ps (20 mV at 2.4 mV/ps).

The collector currents of a hand run (build/limiter/probe_0 and probe_0.02, typ, 0.5 ps steps) showed why. The pair's emitter node follows the higher base down to the crossing and back up to the next plateau, about 120 mV each way, and the conducting device carries the charge of that node's capacitance. With an offset the two plateaus differ by the offset, and the exchange no longer cancels over a period. The collector difference averaged 3.87 uA for +20 mV, where the sign of the tap alone gives 2.82 uA.

The effect follows the node's capacitance over the tail current.

| change, typ, +20 mV | collector difference as ps of duty | hand run |
|---|---|---|
| 100 uA tail | 4.80 | build/limiter/probe_0.02 |
| 10 fF added on the emitter node | 7.73 | build/limiter/pv_ce10 |
| 2 kohm between the node and the tail device | 4.77 | build/limiter/pv_iso2k |
| 500 ohm in each emitter | 4.90 | build/limiter/pv_re500 |
| 200 uA tail, 1.5 kohm loads | 4.38 | build/limiter/probe200_0.02 |

The nominal runs of the detector bench read 4.59 ps at typ and fast, 4.97 ps at slow and 5.53 ps at slow_cold, where the tail carries the least current (build/limiter/model/CORNER/detector). The tail device's drain adds little, so most of the capacitance is the two emitters' own. Twice the tail current took about a third of the excess away for 100 uA more, which the power budget does not have, so the limiter stays at 100 uA. The detector bench prints the mean shift as level_offset_ps and the tap's own crossing shift as level_offset_crossings_ps, so the ratio is watched on every run.
