# Core bench: no operating point with the registers' own clock followers

Once each shift register had its own clock follower pair and RC lines (merge 663cb34), the core bench found no operating point at typ. Dynamic gmin stepping, true gmin stepping and source stepping all failed, and the transient stopped before its first step. We tried the deck as merged (folded cells, KLU), folded cells with Sparse 1.3, every finger with KLU, every finger with Sparse 1.3, KLU with rshunt at 1e12 ohm, and KLU with 200 gmin and source steps (ngspice by hand in build/skew_try/merged_typ0 and merged_typ0_A to E, schematic with the mux block extracted). Each failed in the same way, except the last with Sparse 1.3 and every finger, which was stopped after two minutes still in true gmin stepping. The deck before the merge had found its point only through dynamic gmin stepping, so it was already near the edge.

The bench now starts from zero, as the lane and the clock-path bench do. Both supplies and the clock sources' common mode ramp up in 100 ps, the ld source hangs from vcc so that no base rises above its collector during the ramp, and every clock, ld and stream source waits for settle (2 ns), within which the bias block brings every tail to 2% of its final current. The run is 2 ns longer, 10 ns in all, and bench/skew_sweep.py moves its nominal slots by settle.
