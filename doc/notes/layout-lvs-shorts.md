# Mux block layout: errors found by LVS

Two wiring errors were found by LVS before the first clean run.

- The hold pair of the latch takes its bases from the output tracks through metal3 verticals 1.5 um outside the outer devices. The qp track ended at the outer device's collector, so the via for the b+ base landed beyond it and the base net stood alone ("port qp lacks 1 npn13g2 base"). Both output tracks now run 0.5 um past the outermost vertical, and they stay equal in length.
- In the main mux the a-side and b-side collector tracks of the forty clock devices both started at the cell centre and joined there, which shorted aside to bside (one net with 2 collectors and 4 emitters). The tracks now stop short of the centre, each at its own end of the resistor that holds the idle side's emitters, which lies across the centre.
