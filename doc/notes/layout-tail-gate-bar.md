# Mux block layout: metal2 spacing in the generated tail transistors

Magic's sg13_lv_nmos generator, asked to join the gates (conn_gates 1) with its default gate vias, draws a metal2 gate bar 0.15 um from the metal2 strips over the source and drain fingers. The deck reported M2.b (0.21 um) once per finger of each tail. Without the joined bar, the single gate vias leave metal2 pads under the 0.144 um2 minimum area (M2.d).

We generate the tails with viagate 0, so the gates are joined on metal1 only. At each end of the gate bar a short metal3 jumper climbs over the low clock track to the vbn track on metal2. The drains are joined on a metal3 bar over the device through via2 on each drain strip, and the sources drop on metal1 to the substrate tap bar.
