# Clock-path loop: a level offset at the tap reads as duty

With the kit's mismatch the tap's differential mid level sits up to 20 mV off zero, from the mux block's clock buffer and followers ahead of the detector's swap. The first detector averaged each side's level through its RC network, so it read 18 mV as about 8.6 ps of duty, while the offset moved the tap's zero crossings, which set the muxes' UIs, by only about 1.2 ps. The loop nulled the average and left 5.7 to 6.0 ps at the main output in one sample at typ (build/clockpath/samples, schematic mux block) and 5.80 ps at 45% and 5.99 ps at 55% in sample 3 of the clean-clone CI run (extracted), against the 3 ps of dcc_ui_mismatch_samples.

Fix: the detector limits the tap before it averages. Two HBT input pairs sit on the tap, the second one crossed over, and the swap turns on one pair's 100 uA tail. Each side's average is then set by the tail current, the 3 kohm load and the time its side of the tap is the higher one, so it reads the tap's zero crossings. The detector bench gives the tap a level offset of +20 mV and -20 mV with no duty error. Over its 8 samples at typ the mean trip moved 4.50 to 4.78 ps, where the tap's crossings moved 3.49 ps and the RC average of the levels would have moved 8.3 ps (build/limiter/det_typ8). The emitter node of the input pairs reads the rest (see the note on the emitter node).

On the extracted mux block at typ and 45% (`signoff sim signoff/casel.toml clockpath --corner typ --at duty=0.45`, build/limiter/cp_typ45) sample 3 has its tap's mid level at -20.3 mV. The loop left the tap 1.95 ps long and the main output at 0.32 ps, and the four samples lie between 0.32 and 0.69 ps.

The bench now folds the extracted mux block's tail fingers, so the kit draws other mismatch values from the same seeds (see the note on the bench's cost). In those four new samples at typ (`signoff sim signoff/casel.toml clockpath --corner typ --samples 4`, 64631cc) the tap's mid level lies between -10.1 and +13.5 mV, and main is left with 0.08 to 0.93 ps.
