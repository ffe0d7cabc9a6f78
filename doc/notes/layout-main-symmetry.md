# Mux block layout: even and odd UI added by the drawing

The mux bench measures the difference between the even and odd UI at the main output, which the drawing must not raise beyond the 0.3 ps row. The schematic with its wire estimates gives 0.095 to 0.110 ps at the four corners (signoff sim signoff/mux_block.toml mux --schematic, build/layout/block/sim_mux_estimates).

With the clocks balanced, the first extracted netlist of the present schematic gave 0.22 to 0.26 ps. The two latches that feed the main mux (the half-cycle latch and the E0 hold latch) were then mirror images in placement but not in their fanout or their surroundings. Replacing the wiring of their outputs (ehp, ehn, o1p, o1n) by 23 fF each to ground brought the figure to 0.13 ps at typ and 0.12 ps at slow, so about half of the addition came from the difference between the a and b inputs.

We found four causes and removed them:

- The main outputs left channel A on metal3 verticals 1 um either side of the centre, next to the an and bn verticals. The a input then coupled to qn and the b input to qp, which are not mirror images in the circuit. The outputs now leave at the centre, qp on metal3 under qn on metal5, so each input lies as close to one as to the other.
- The cells right of the main mux were placed unflipped, so the b input's track ended near the left of the odd post latch while the a input's ran to the far left of the even one. Those cells are now flipped, and the inputs measure 23.8 and 24.4 fF (ehp, ehn) against 23.7 and 24.4 fF (o1p, o1n).
- The nets that cross over the main mux in the routing channel ran one track above its inputs. The inputs now take the two lowest tracks, a and b at the same heights.
- The even post latch's output (e1) crosses the main mux to the post-cursor mux and coupled 2.3 fF into ehn, against 1.2 fF from the odd post latch's output (o2) into o1n. Moving the crossing nets four empty tracks above the inputs made both 1.2 fF.

The mux bench on the extracted netlist now gives 0.181 ps at typ, 0.149 ps at slow, 0.164 ps at slow_cold and 0.181 ps at fast (build/layout/block/sim_mux, capacitance only), so the drawing adds 0.05 to 0.08 ps.
