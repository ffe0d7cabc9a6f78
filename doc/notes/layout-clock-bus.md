# Mux block layout: load on the local clock

The local clock (lckp, lckn) runs from the followers in the clock buffer along the whole row of cells, 472 um, to eight clock pairs, and through a second track over the upper row of the main mux's forty clock emitters. The schematic carries 20 fF of wiring on each side.

The first drawing ran both clocks on metal2 tracks 0.5 um wide beside the vbn track, with the clock buffer off centre. Magic's extraction gave 118 fF on lckp and 152 fF on lckn, of which 66 fF was between the two clocks and 48 fF from lckn to vbn. The difference between the sides came from lckn alone lying next to vbn. Once the sides were balanced they carried 107 fF each, and with the schematic of that time the mux bench gave a slowest clock slope of 15.8 mV/ps at slow, against the 20 mV/ps that the main clock pair needs.

We made these changes:

- The clock tracks moved to metal4, 0.3 um wide and 3.2 um apart, with vbn left on metal2 between them. A metal4 copy of vbn between the clocks was tried and dropped, because what it took from the mutual capacitance it added to the ground capacitance.
- The two clocks exchange rows at the centre of the main mux, and a filler cell at the shorter end puts that point at the middle of the row. Each clock then has the same neighbours over the row, and every clock base of the main mux, a side and b side alike, reaches the low row (lckn on the left, lckp on the right). One clock crosses on metal5 and the other on TopMetal1, because the main mux's tail and clock verticals occupy metal3 there.
- The main mux's centre gap was widened to 14 um, so the stacked vias of its upper clock row no longer meet the metal3 verticals of aside and bside.

The extraction now gives 68.4 fF on lckp and 68.0 fF on lckn, of which 9.5 fF lies between them (signoff extract signoff/mux_block.toml mux_block, capacitance only). On that netlist the mux bench gives a slowest clock slope of 25.1 mV/ps at typ, 21.5 mV/ps at slow, 21.7 mV/ps at slow_cold and 28.7 mV/ps at fast (signoff sim with the extracted mux block, build/layout/block/sim_mux). The schematic with the 20 fF estimates gives 33.0, 27.4, 28.1 and 39.8 mV/ps (build/layout/block/sim_mux_estimates). Both runs use the schematic with 3.3 mA clock followers.
