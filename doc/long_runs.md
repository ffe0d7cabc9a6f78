# Long runs

These runs are make targets outside CI. Each figure names its target and run folder.

## Lane of 1,000 bits

`make lane-long CORNER=typ` and `CORNER=slow` run the transistor lane for 80 ns instead of CI's
length, with the codes that the logic found around that corner's model. The mux block is
extracted and every other block is its schematic. Runs in build/long/lane_typ and
build/long/lane_slow, on the cells of commit 751a145.

| corner | bits compared | bit errors | far-end eye height (mVppd) | eye width (UI) | first bit (ns) | energy (pJ/bit) | codes dcc, pre, post | CPU per bit (s) |
|---|---|---|---|---|---|---|---|---|
| typ | 1,068 | 0 | 128.3 | 0.776 | 0.562 | 18.45 | 183, 5, 43 | 1.20 |
| slow | 1,068 | 0 | 125.6 | 0.760 | 0.409 | 16.58 | 178, 6, 44 | 1.12 |

A thousand bits prove no low error rate; ngspice's devices carry no noise in transient.

## Model eye and bathtub at 1e-12

`make bathtub-corners` writes doc/bathtub.md and one bathtub plot per corner. The eye width at
1e-12 is 0.631 to 0.645 UI at the four corners. These are model figures, and the rate is an
estimate with 0.5 ps rms of random jitter and no voltage noise.

## Crossed corners

`make crossed-corners` reruns the SR load window, the start-up at every corner and crossing and
the CML core at three crossings on the current cells. The SR load window is rerun
(doc/srload_window.md, unchanged in its figures: hold 50 ps at fast). The start-up and CML core
runs had not finished when this was written, so doc/crossed_corners.md still holds those runs
on the cells of commit b2a2c41.
