# Bias start-up

The bias block drives vbn, the gate line of every NMOS tail in the lane: 119 sg13_lv devices at l=0.5u with 2330 um2 of gate, about 19 pF at 0.55 V. The first bias was a diode-connected reference finger on the 100 uA reference current. Its 1/gm of about 1.4 kohm against that load is a time constant near 30 ns, so the lane bench precharged vbn through a switch. The bias now starts itself, and every tail is within 2% of its final current within 2 ns of a 100 ps supply ramp.

## Design

- Reference. One 4 um tail finger carries iref. Its gate is vbn itself, and 6.2 kohm from the iref node puts its drain at 0.75 V, where most tails sit. A 4 um finger at 0.75 V therefore carries exactly 100 uA (see the note on tail currents at nominal).
- Error gain. 4.7 kohm holds the iref node one Vbe above vbn, against a level diode (npn13G2, 200 uA) that sits on vbn. When the reference finger carries less than iref, the difference raises the iref node and with it the followers' Vbe. The loop gain is near 3.
- Followers. Three npn13G2 (Nx=1, 200 uA each, the level diode's current density) drive vbn, and an 800 uA sink on vbn carries their and the diode's current. At equal densities the 4.7 kohm carries no current, so the reference finger carries iref less about 1 uA of base current.
- Collector supply. The followers' collectors sit near 1.45 V at typ, from an npn on a divider at 0.915 vcc. The divider's capacitors have the ratio of its resistors, so this node follows the ramp and no follower sees more than 1.6 V while vbn is still low.
- Start-up. The ramp couples an 87 fF capacitor onto the gate of an injector (54 um at l=0.13u) that charges vbn from the collector supply. A detector of ten 4 um fingers on vbn pulls the gate down once vbn is about 0.1 V from its final value. Afterwards no current flows in these devices, and the gate peaks near 1.45 V, inside the 1.5 V that sg13_lv takes.

The block draws 0.83 mA from vcc besides iref at typ, 0.80 to 0.84 mA at the locked corners (operating points of the block alone, build/bias/biasop, schematic), 2.1 mW or 0.13 pJ/bit at typ. That is more than the few hundred microamps we aimed at: with 600 uA in the followers the slow corner settled in 1.9 ns, too close to the 2 ns limit. The tails at nominal save far more than the bias adds (see the note on tail currents at nominal).

### Loop stability

We stepped iref from 100 to 105 uA at 4 ns, with the bias loaded by every vbn tail of the lane (drains held at 0.75 V, the driver as drawn). A 4 um finger's current moves by 4.6 to 5.1%. It overshoots the new value by at most 4.4% of the step (slow_cold), undershoots by at most 0.06% of the step afterwards and does not ring at any of the ten corners (probe deck of the bias and that lumped load, build/bias/design/runs/fstep_CORNER, schematic).

### Headroom at slow_cold

With vcc at 2.375 V and -20 C the followers keep 0.59 to 0.75 V of Vce from the end of the ramp on, the collector-supply npn 1.07 to 1.37 V and the level diode 0.85 to 0.86 V. The injector's gate and the detector's drain stay below 1.46 V (the same lumped-load deck, build/bias/design/runs/fin_slow_cold, schematic).

## Results

The start-up bench (bench/startup.py and bench/startup.sp, `make startup CORNER=...`) runs the whole lane for 4 ns from a 100 ps ramp of vcc, vdd and iref. Words are held at zero through 300 ohm, codes come through 1 kohm (dcc_code 128, ffe_pre 11, ffe_post 33), and the 8 GHz bench clock runs from 50 ohm on each side. A probe copy of the cells puts a 0 V source in series with sixteen tails covering every block. Each current is averaged over one 8 GHz period, and its settling time is the time after the ramp from which it stays within 2% of its mean over the last period. The cascode base settles to 1%. rst_n is held for these runs so that only the bias moves. Warnings are ngspice's operating-area lines after the ramp, and Vce is read on every npn of the lane.

Settling time after the ramp in ns, rst_n held (bench/startup.py, build/bias/final/held_CORNER, schematic of every block as now in spice/):

| probed tail | typ | slow | slow_cold | fast | slow_cold_high | fast_hot_low | fastmos_slowpass_cold | fastmos_slowpass_hot | slowmos_fastpass_hot | slowmos_fastpass_cold |
|---|---|---|---|---|---|---|---|---|---|---|
| clock_input | 0.70 | 1.53 | 1.37 | 0.95 | 1.07 | 0.91 | 0.55 | 1.44 | 0.86 | 1.32 |
| dcc_buffer | 0.70 | 1.52 | 1.36 | 0.95 | 1.06 | 0.90 | 0.55 | 1.44 | 0.85 | 1.31 |
| clock_tree_stage | 0.70 | 1.52 | 1.36 | 0.94 | 1.05 | 0.90 | 0.55 | 1.43 | 0.85 | 1.31 |
| clock_tree_follower | 0.70 | 1.52 | 1.35 | 0.93 | 1.03 | 0.91 | 0.55 | 1.44 | 0.86 | 1.31 |
| reset_sync | 0.70 | 1.58 | 1.43 | 1.00 | 1.15 | 0.93 | 0.55 | 1.51 | 0.86 | 1.35 |
| divider | 0.69 | 1.57 | 1.42 | 0.99 | 1.14 | 0.92 | 0.55 | 1.50 | 0.85 | 1.34 |
| cml_to_cmos | 0.64 | 1.42 | 1.31 | 0.90 | 1.06 | 0.86 | 0.34 | 1.32 | 0.83 | 1.27 |
| converter | 0.69 | 1.42 | 1.36 | 1.01 | 1.16 | 0.90 | 0.52 | 1.45 | 0.99 | 1.35 |
| sr_select | 0.69 | 1.57 | 1.40 | 0.98 | 1.12 | 0.92 | 0.54 | 1.50 | 0.86 | 1.33 |
| sr_latch | 0.69 | 1.57 | 1.39 | 0.97 | 1.11 | 0.93 | 0.55 | 1.50 | 0.85 | 1.32 |
| mux_main | 0.70 | 1.59 | 1.41 | 0.98 | 1.13 | 0.93 | 0.55 | 1.52 | 0.86 | 1.34 |
| mux_latch | 0.70 | 1.59 | 1.41 | 0.98 | 1.12 | 0.94 | 0.55 | 1.52 | 0.87 | 1.33 |
| mux_follower | 0.70 | 1.52 | 1.34 | 0.93 | 1.01 | 0.91 | 0.55 | 1.44 | 0.86 | 1.30 |
| predriver | 0.70 | 1.59 | 1.40 | 0.97 | 1.12 | 0.94 | 0.55 | 1.52 | 0.86 | 1.33 |
| driver_main | 0.69 | 1.57 | 1.43 | 1.00 | 1.16 | 0.92 | 0.54 | 1.49 | 0.86 | 1.35 |
| driver_post | 0.71 | 1.59 | 1.44 | 1.01 | 1.17 | 0.93 | 0.55 | 1.51 | 0.87 | 1.36 |
| converter cascode base (1%) | 0.11 | 0.74 | 0.11 | 0.11 | 0.10 | 0.11 | 0.10 | 0.79 | 0.11 | 0.11 |
| reset cascode base (1%) | 0.11 | 0.10 | 0.11 | 0.11 | 0.11 | 0.11 | 0.11 | 0.10 | 0.11 | 0.11 |

vbn, operating-area warnings and npn Vce after the ramp (same runs, and build/bias/final/released_CORNER with rst_n released at 2 ns):

| corner | vbn | warnings after the ramp, rst_n held | rst_n released at 2 ns | lowest npn Vce after the ramp | highest npn Vce after the ramp |
|---|---|---|---|---|---|
| typ | 0.545 V | 56 | 56 | 0.31 V (xsreven.xselect0.xparallelp) | 1.98 V (xdcc.xqcn) |
| slow | 0.597 V | 51 | 51 | 0.25 V (xsrodd.xselect0.xparalleln) | 1.90 V (xdcc.xqcn) |
| slow_cold | 0.593 V | 78 | 78 | 0.36 V (xmux.xmain.xap) | 1.97 V (xdcc.xqcn) |
| fast | 0.497 V | 58 | 58 | 0.37 V (xmux.xmain.xap) | 2.02 V (xdcc.xqcn) |
| slow_cold_high | 0.595 V | 91 | 91 | 0.33 V (xmux.xmain.xap) | 2.12 V (xdcc.xqcn) |
| fast_hot_low | 0.499 V | 26 | 26 | 0.28 V (xsrodd.xselect0.xparalleln) | 1.81 V (xdcc.xqcn) |
| fastmos_slowpass_cold | 0.496 V | 96 | 96 | 0.32 V (xmux.xmain.xap) | 2.12 V (xdcc.xqcn) |
| fastmos_slowpass_hot | 0.497 V | 54 | 54 | 0.24 V (xsrodd.xselect0.xparalleln) | 1.91 V (xdcc.xqcn) |
| slowmos_fastpass_hot | 0.599 V | 25 | 25 | 0.29 V (xsrodd.xselect0.xparalleln) | 1.79 V (xdcc.xqcn) |
| slowmos_fastpass_cold | 0.596 V | 58 | 58 | 0.36 V (xmux.xmain.xap) | 2.00 V (xdcc.xqcn) |


Every tail settles within 1.6 ns, 0.4 ns inside the 2 ns limit at the slowest corner (slow, 85 C). The tails move together because they share vbn, so what is left after 1 ns is the bias loop itself.

Every warning after the ramp is on the two DAC cascodes of the DCC buffer, whose base divider has no capacitors and lags the ramp. They end by 0.19 ns, 0.09 ns after the ramp (fastmos_slowpass_cold), and releasing rst_n at 2 ns adds none. A probe copy of the DCC buffer with 96 fF from vcc and 28 fF to vss on that divider, as on the converter bases, removes every one of them: no warning at all at slow_cold_high and fastmos_slowpass_cold, the two corners with the most (build/bias/dccfix_CORNER, schematic). That block is not ours to change, so the fix is proposed to its owner.

The lowest Vce after the ramp is not a start-up effect. From 1 ns on, with the 8 GHz clock running, the select pairs of the CML shift registers, the gates of the HBT divider, the data pairs of the main mux and the hold pairs of the reset synchroniser dip below 0.4 V while they switch (typ: 0.31, 0.35, 0.32 and 0.38 V; slow: 0.25, 0.28, 0.27 and 0.32 V). The main mux now runs at its nominal 3 mA, a 309 mV swing against 247 mV before. In the first lane, with every tail still about 10% low, its dip was 0.46 V at typ. The floor needs a change of levels in these stages, not of the bias. The divider and the reset synchroniser now swing 225 mV with keep resistors, and their lowest Vce is 0.488 and 0.495 V at typ and 0.434 and 0.448 V at slow (start-up bench with rst_n released at 2 ns, commit 1140357, schematic, see the note on the divider and reset synchroniser Vce).

## With the mux block extracted

Since commit 266f6fb the start-up bench takes the mux block as signoff extracts it, like the lane. Its three mux probes put the sense source between a tail's net and all of that tail's drawn fingers (xmain_tail, xhalfcycle_tail and sinkp). At typ with rst_n held (`make startup CORNER=typ`, 266 CPU s) every tail settles within 0.794 ns and vbn ends at 0.545 V. The extracted main mux tail carries 2.966 mA against 3.006 mA in the schematic run (vd_typ, rst_n released at 2 ns, commit 1140357), and the latch and follower tails agree within 0.01 mA. A run with rst_n released at 2 ns (build/startup/ext_typ, 253 CPU s) gave the same currents.
