# Operating point of the model's clock-path deck at slow

At slow (ss, 1.14 V, 2.375 V, 85 C) every run of bench/model_clockpath.sp stopped in the operating point: gmin and source stepping failed on the clock input pair (xckin.xq1) and the transient never started (first run of python3 model/blocks.py slow, codes 0, 64 and 128, schematic). typ converged. Holding the clock at one level, as bench/clockpath.sp does, failed the same way, and so did more gmin and source steps.

The deck converged with the mux block taken out, and also with the shift register and divider loads taken out, so no single block is at fault. The log shows npn13G2's temperature limiting function receiving nan before the stepping gives up. We did not find the cause.

A `.nodeset v(vbn)=0.6` gives the solver the bias line's level as a first guess. With it the deck converges at slow (build/model/check/s0, deck_ns) and at slow_cold and fast at codes 0 and 255 (build/model/check). The nodeset is only a starting guess, so the settled point is the circuit's own.

Lumping the shift register loads into pairs of four emitters also stopped the operating point with nan at typ, as the first clock-path bench saw with ten. Pairs of two emitters converge and change the mismatch by less than 0.01 ps against twenty single pairs (build/model/lump), at two thirds of the CPU time.
