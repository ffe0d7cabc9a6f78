# Clock-path loop: a level offset at the tap reads as duty

Without mismatch the loop leaves at most 0.53 ps at the main output (fast, 45%). With the kit's mismatch, sample 1 at typ left 5.7 ps at 45% and 6.0 ps at 55% (build/clockpath/samples/typ_0.45_sample_1 and typ_0.55_sample_1, schematic), against the 3 ps of the row dcc_ui_mismatch_samples.

Cause: the differential tap of that sample swings from -277 to +311 mV, so its mid level sits 17 to 20 mV above zero (within 1.5 mV at every corner without mismatch). The detector's RC network averages each side and compares the two averages, so it cannot tell a level offset from a longer high half. At its 2.1 mV/ps the offset looks like about 8.6 ps of duty, while it moves the tap's zero crossings, which set the muxes' UIs, by only about 1.2 ps at 31 mV/ps. The loop nulls the average and leaves the high half 6.0 to 6.8 ps short at the tap. The swap sits at the tap's input to the detector, behind the mux block's clock buffer and followers where the offset arises, so it does not remove it. The two searches ended 12 and 10 codes apart, which is the comparator's own offset, and the mean removed that as intended.

Fix: none in the bench, which measures what the circuit does. The loop needs a detector that does not weigh the tap's levels, for example one that averages a limited copy of the tap whose two levels are set by a tail current rather than by the clock buffer's loads, or the budget needs a term for the tap's level offset with the mux block's clock buffer sized for it (about 0.35 ps a millivolt at the loop's output).
