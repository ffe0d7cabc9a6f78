# HBT divider: ld followers for the drawn shift registers

The HBT divider's load flop drives ld, the load select of both CML shift registers, through an emitter-follower pair. The followers carried 0.8 mA each into ten select bases and the lumped 50 fF a side of the first estimates.

## Load

The floorplan of the shift registers (see the note on that floorplan, branch srclock, commit b74400f) puts the divider between the two register rows. Each side of ld runs 40 um of metal4 to the centre of each row and then 343 um along the selects, fed at select 2. Each side carries 103.2 fF to ground and 11.8 fF to the other side, and the farthest select base sits 62.1 ohm from the follower. Ten select lower-pair bases (npn13G2 Nx=1 at 1 mA) hang on each side as before.

## Fault

A falling side of ld slews at its sink current, because the follower turns off. With that load and 0.8 mA the ld edge at the farthest select (select 0 of the even register) took 33.5 ps from -60% to +60% of its differential swing at typ, against 24.1 ps at the follower with the lumped load, and it crossed 4.7 ps later in the 125 ps ld pulse.

## Fix

Each follower is an npn13G2 Nx=2 at 2 mA (20 tail fingers), with 280 ohm to its sink, which puts the sink's drain near 0.8 V while ld is low. The far select now sees a 23.5 ps edge that crosses 0.3 ps before the lumped design's, and the followers keep 0.88 to 1.16 V of Vce. The lane draws 2.4 mA more from vcc for it.

## Runs

Start-up bench at typ with rst_n released at 2 ns (`python3 bench/startup.py build/startup/NAME typ --release-ns 2`), schematic. The two floorplan runs (m0, m1) used a scratch copy of this branch's commit 266f6fb, with the mux block extracted, spice/lane.sp, spice/cml_sr5.sp and spice/clock_tree.sp taken from srclock commit b74400f, the start-up bench's probe of the SR clock follower as there, and the ld line nodes added to the saved vectors.

| run | divider | ld load | ld crossing, first rise | -60% to +60% edge | where | CPU s |
|---|---|---|---|---|---|---|
| vd_typ | commit 1140357, 0.8 mA | lumped, 50 fF a side | 2.5854 ns | 24.1 ps | ld at the followers | 273 |
| m0_typ | 0.8 mA | floorplan lines | 2.5901 ns | 33.5 ps | select 0, even register | 268 |
| m1_typ | 2 mA, Nx=2 (commit 4f0068a) | floorplan lines | 2.5851 ns | 23.5 ps | select 0, even register | 280 |

Select 4 of the odd register gives the same figures as select 0 of the even one within 0.1 ps. In the m1 run every npn of the divider kept 0.491 V and of the reset synchroniser 0.503 V, and the shift registers as mended on srclock 0.518 V. The lowest Vce of the whole lane there was the detector limiter's start-up dip (-0.013 V at the end of the ramp).
