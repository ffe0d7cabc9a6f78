# Mux block layout: pSD notch between npn13G2 rings

The first latch placed its single-emitter npn13G2 cells at a 7.0 um pitch. The kit's cell carries a pSD ring whose outer edge lies 3.35 um from the emitter centre, so neighbouring rings were 0.30 um apart. The KLayout deck reported pSD.b (0.31 um) three times along the upper row.

We moved every single-emitter row to a 7.1 um pitch, which leaves 0.40 um between the rings. The two-emitter devices stand 9.0 um apart and their rings 0.45 um. The main mux's forty clock devices use the same 7.1 um pitch.
