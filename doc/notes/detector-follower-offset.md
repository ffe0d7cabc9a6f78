# Detector: offset spread of the followers and the StrongARM

The first detector had one npn13G2 follower a side and an input pair of 4 um by 1.2 um. Over the 8 mismatch samples of the detector bench at typ (`signoff sim signoff/casel.toml detector --corner typ --samples 8`, schematic, build/detector/sim_typ8) every mean of the two searches stayed within 0.17 ps, but the trips themselves sat up to 7.6 ps from zero. The offsets, taken as the gain times the straight trip, were about 9 mV rms (3.8 ps).

The offset sits behind the swap and leaves the mean, but it sets how far apart the two searches end. At fast, where a code is 0.25 ps on average, an offset of 10 ps puts the searches 80 codes apart, which is the logic's offset bound, and the loop stops with a detector error.

We split each sample's offset with the settling run of the bench, where the averaged difference at -5 ps and +5 ps gives the offset ahead of the StrongARM. That part was 7.7 mV rms. Its largest sample had 13 mV between the two followers' Vbe with their bases within 1 mV of each other, so it was the followers' emitter-area mismatch. A follower current of 0.2 mA in place of 0.1 mA left the same offsets.

Each side now has four separate Nx=1 followers, and the input pair is 6 um by 1.8 um (10.8 um2). Over the 8 samples of build/detector/sim_typ8d:

| part | rms over 8 samples |
|---|---|
| ahead of the StrongARM | 2.2 mV |
| StrongARM | 6.2 mV |
| total | 7.9 mV (3.4 ps) |

The StrongARM now sets the spread. Its input pair sits at about 1 V of overdrive, because the average is near 0.7 V and the tail at vcc, so the pair's own 3 mV is only part of it and the regeneration devices' mismatch is divided by a small input gain. A hand run of the StrongARM alone with DC inputs (build/detector/offsets, 8 seeds at typ) gave 3.6 mV rms for 6 um by 1.8 um (one seed at 9.5 mV) and 3.0 mV rms for 12 um by 0.9 um, and longer or wider regeneration devices slowed the decision past the bench's read time. Eight samples are too few to rank these closely. With a 3.4 ps sigma the searches reach the 80-code bound at about 2.9 sigma at fast (about 0.4% of parts), so the comparator needs a lower-overdrive input pair before the loop's yield is counted.
