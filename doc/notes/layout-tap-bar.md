# Mux block layout: contacts at the ends of the substrate tap bar

The substrate tap along the bottom of each cell was first painted as a single ptapc area. Magic then placed contacts at the bar's ends with too little Activ and pSD around them, and the KLayout deck reported Cnt.c (0.07 um of Activ) and Cnt.g2 (0.09 um of pSD) at both ends of the latch.

We paint the tap diffusion (ptap) over the full bar and the contact area (ptapc) 0.2 um inside it at the ends and 0.1 um at the sides. The deck finds no error on the bar.
