# Mux block: Vce floor and supply current

Every npn of the block must keep 0.4 to 1.6 V of Vce at every locked corner, and the block has 20 mA at typ in the power budget. The bench (bench/mux.sp) prints the lowest and highest Vce over every npn of the block from the end of the supply ramp, with the device, and the block's own vcc current over four clock periods of alternating data.

## Fault

The first block drew 22.3 mA at typ. Its lowest Vce was 0.31 V at typ and 0.25 V at slow, in the pre mux's data pair, and 0.38 V at slow_cold and 0.37 V at fast (schematic, build/mux/scratch/orig_CORNER, the bench deck with every net saved). Three causes added up.

- The idle data pair of a mux or latch carries no current, so its emitter node rises toward one Vbe at leakage below its higher base, while the other pair holds one collector low. That pair then saw 0.25 to 0.3 V.
- At each clock hand-over the active output dipped about 0.1 V below its low level (see the note on the static ripple), which came straight off the conducting pair's Vce.
- A latch's data pair has about Vbe less its swing, so with 300 mV it had no room for either of the above at 85 C.

## Fix

- A keep resistor joins the two emitter nodes of each mux (400 ohm in main, 600 ohm in the tap muxes) and the track and hold nodes of each latch (1.2 kohm). The idle node stays within about 0.1 V of the active one, and no current is added. The idle pair carries part of the tail, so an output whose two inputs differ settles about 8% lower in main and 14% lower in the tap muxes than in the first block at typ (243 against 265 mV, and 228 against 266 mV, build/mux/scratch/c_final_typ and c_orig_typ, schematic). The predrivers still switch fully.
- The clock pairs of the muxes have per-side degeneration, which takes part of the hand-over glitch away.
- The latches swing 250 mV (1 mA into 250 ohm), which still switches every mux data pair fully. Their loads return to vcc through a common 25 ohm, so each latch output sits 25 mV lower and the next pair gets that back as Vce. The three mux outputs keep 300 mV, so the predrivers see the levels and swing they had.

The current was cut where speed allows it. The tap muxes run at 1.5 mA into 200 ohm, the latches at 1 mA, and the clock buffer at 2.5 mA, since it only drives the follower bases. The followers went up to 3.3 mA, because a falling clock side slews at the sink current and the drawn clock lines carry about 73 fF a side. The retiming latch for E0 (see the note on the even and odd UI) adds 1 mA. A 2 mA buffer with 3.5 mA followers gave 1.8 mV/ps more slope, but the operating point of the model's clock-path deck (bench/model_clockpath.sp, KLU) then failed at typ, so we kept the smaller step, whose operating point converges at all four corners and all four DAC codes of that deck.

| stage | tail | load |
|---|---|---|
| main mux | 3 mA | 100 ohm |
| pre and post muxes | 1.5 mA each | 200 ohm |
| five latches | 1 mA each | 250 ohm |
| clock buffer | 2.5 mA | 120 ohm |
| clock followers | 3.3 mA each | |

## Result

The bench at the four locked corners (signoff sim signoff/mux_block.toml mux --schematic, build/mux/sim_schematic4, schematic) gives:

| corner | lowest Vce | device | highest Vce | device | vcc current |
|---|---|---|---|---|---|
| typ | 0.466 V | xmain.xbn | 1.244 V | xfollowp | 19.75 mA |
| slow | 0.409 V | xhalfcycle.xdatan | 1.208 V | xfollowp | 18.89 mA |
| slow_cold | 0.517 V | xmain.xbp | 1.296 V | xfollowp | 17.91 mA |
| fast | 0.508 V | xmain.xap | 1.274 V | xfollowp | 20.60 mA |

The drawn block with the final sizes gives 0.414 V at slow (xprecursor.xap) and at least 0.477 V at the other corners, at most 1.293 V, and the same currents within 0.1 mA (signoff run signoff/mux_block.toml, build/mux/signoff_run, extracted). No run printed an operating-area warning. The slow corner is still close to the floor. The pre mux's O0 pair, whose input comes from the shift register without the latches' 25 mV drop, sat at 0.401 V with 50 ohm of degeneration (build/mux/sim_schematic2, schematic), so the tap muxes have 65 ohm (100 mV) against 75 mV in main.
