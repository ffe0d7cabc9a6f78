# Mux block: ripple at the main output with static inputs

The main mux's clock pair has twenty separate Nx=1 emitters a side, so that its Vbe offset stays near 1 mV. Each emitter carries only 75 to 150 uA, far below peak fT, and the forty emitter junctions put about 100 fF on the pair's common node, beside the drain of the 3 mA sink. That node and the pair's two collector nodes move at every clock crossing, and their charge passes through the data pairs to the output.

## Fault

In the lane the main output rippled at each UI while its inputs were static zeros. The block bench (bench/mux.sp) holds main at zero and then at one after the alternating part, and reads the peak-to-peak differential over each static window. The first block gave 305 mV at typ, 291 mV at slow, 302 mV at slow_cold and 305 mV at fast (schematic, build/mux/scratch/orig_CORNER, the bench deck with every net saved). The latches hold static data there as well.

At a clock crossing both clock bases sit at the crossing level, so the common node dips by about half the clock swing, some 0.1 V, and recovers within about 10 ps. During the dip its charge leaves through the sink, and afterwards it is drawn back through the newly selected side. The newly selected data pair's emitter node, which had floated up by about 0.2 V while idle, has to be pulled down as well. With static inputs both data pairs steer to the same output, so the whole current error lands in one load. The output first loses about 1.5 mA for a few ps and moves some 150 mV toward zero, then overshoots by about 0.1 V. The overshoot also took the conducting pair's Vce under 0.4 V at slow (see the note on the Vce floor).

Variants of the final block at typ in the same bench (schematic, build/mux/scratch/gr_VARIANT_typ) show where the charge comes from:

| main clock pair | static ripple |
|---|---|
| final: per-side degeneration, keep resistor | 194 mV |
| no degeneration | 244 mV |
| no degeneration, no keep resistor | 275 mV |
| no degeneration, ideal 3 mA tail in place of the sink (check only) | 173 mV |
| one Nx=2 device a side and an ideal tail (check only) | 25 mV |

Nearly all of it is the forty-emitter pair's hand-over, and close to a third of that comes from the sink's drain capacitance on the common node. The last variant bounds what latch glitches and clock feedthrough add together at 25 mV.

## Fix

Each side of the main clock pair returns to the common node through 25 ohm (75 mV at 3 mA), which takes up part of the dip and separates the emitters from the sink's drain. A 400 ohm keep resistor between the two data pairs' emitter nodes holds the idle node within about 0.1 V of the active one. The tap muxes have the same two parts. 40 ohm of degeneration cut the ripple to 161 mV at slow in an earlier form of the block and bench, but the even and odd UI then grew from 0.01 to 0.16 ps (build/mux/scratch/p2_slow_bench_cml and p3_slow_bench_cml, schematic), so we kept 25 ohm.

## What remains

The bench prints mux.static_ripple_mv, the larger of the two static windows. The final block gives 194 mV at typ, 186 mV at slow, 199 mV at slow_cold and 193 mV at fast (signoff sim signoff/mux_block.toml mux --schematic, build/mux/sim_schematic4, schematic). It is a glitch of about 10 ps at each clock crossing, which the predriver and driver mostly filter. The bench also prints mux.pad_static_ripple_mv, the same measure at the pads into 100 ohm, which is 7.5 to 8.8 mV at the four corners against 12 to 16 mV with the first block. The drawn block with the final sizes gives 156 to 167 mV at the main output and 5.2 to 6.9 mV at the pads (signoff run signoff/mux_block.toml, build/mux/signoff_run, extracted).

Removing the rest would need fewer clock emitters, which the offset forbids, or more current in the main mux, which the power budget does not allow.
