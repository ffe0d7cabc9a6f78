# Core bench: no operating point with the registers' own clock followers

Once each shift register had its own clock follower pair and RC lines (merge 663cb34), the core bench found no operating point at typ or fast. Dynamic gmin stepping, true gmin stepping and source stepping all failed, and the transient stopped before its first step. At typ we tried the deck as merged (folded cells, KLU), folded cells with Sparse 1.3, every finger with KLU, KLU with rshunt at 1e12 ohm, KLU with 200 gmin and source steps, and every finger with Sparse 1.3 (`python3 bench/skew_sweep.py run`, then ngspice by hand in build/skew_try/merged_typ0_A to E, schematic with the mux block extracted, 3 to 78 CPU s each). Each failed in the same way, except the last, which we stopped after 27 CPU s still in true gmin stepping. The deck before the merge had found its point only through dynamic gmin stepping, so it was already near the edge.

The bench now starts from zero, as the lane and the clock-path bench do. Both supplies and the clock sources' common mode ramp up in 100 ps, the ld source hangs from vcc so that no base rises above its collector during the ramp, and every clock, ld and stream source waits for settle (2 ns), within which the bias block brings every tail to 2% of its final current. The run is 2 ns longer, 10 ns in all, and bench/skew_sweep.py moves its nominal slots by settle. The first runs of this deck gave an advance of 20.1 ps at typ and 17.2 ps at fast with no wrong bit, in 123 and 151 CPU s (build/skew_try/merged_typ0 and merged_fast0 on 663cb34 with the ramp, schematic with the mux block extracted).
