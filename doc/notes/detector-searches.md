# Detector: the two searches, a large offset and a stuck decision

The detector bench (bench/detector.sp) runs the two searches that the logic runs, on the source's high-minus-low time in place of dcc_code. Each search has 10 steps over ±16 ps, and each trial starts from the supply ramp, strobes at 9 ns and reads the decision 3.9 ns later. With swap low a one means the high half is the longer, so the trip lies below the trial. With swap high the same one means the opposite. The error is the mean of the two trips, and the run keeps its mismatch from trial to trial. With the limiting detector a trial strobes at 4.5 ns and reads the decision 1.9 ns later, and two more pairs of searches give the tap a level offset of +20 mV and -20 mV (see the note on the emitter node). The samples below are those of the detector that averaged the tap's levels.

## Mismatch samples at typ

`signoff sim signoff/casel.toml detector --corner typ --samples 8` (schematic, build/detector/sim_typ8d) met detector_error on every sample, with the largest error 0.14 ps against the 2 ps row. The trips move with each sample's offset and the mean stays put.

| sample | straight trip (ps) | swapped trip (ps) | error_ps, signed |
|---|---|---|---|
| 1 | -6.547 | 6.391 | -0.078 |
| 2 | -3.672 | 3.484 | -0.094 |
| 3 | -0.859 | 0.891 | 0.016 |
| 4 | 2.328 | -2.359 | -0.016 |
| 5 | -2.141 | 2.422 | 0.141 |
| 6 | 2.297 | -2.109 | 0.094 |
| 7 | -5.297 | 5.047 | -0.125 |
| 8 | 1.234 | -0.953 | 0.141 |

The search steps are 1/32 ps, so each trip is known to ±0.016 ps and the mean to the same.

## A large offset behind the swap

Two hand decks put a deliberate offset behind the swap by giving the four followers of one side Nx=2. Twice the emitter area lowers that side's Vbe by VT ln 2, about 18 mV or 7.7 ps at 2.32 mV/ps. Both ran the bench deck unchanged at typ without mismatch (build/detector/offset_plus and offset_minus, schematic).

| followers at Nx=2 | straight trip (ps) | swapped trip (ps) | mean (ps) |
|---|---|---|---|
| side b | 8.078 | -8.078 | 0.000 |
| side a | -8.078 | 8.078 | 0.000 |

The offset moves the two trips by the same amount in opposite directions, and the mean is unchanged. In the logic the same offset leaves the two searches about 57 codes apart at typ and 64 at fast (0.285 and 0.251 ps a code on average, model/params), inside the offset bound of 80 codes.

## A stuck decision

In the logic, a decision stuck high reads as "high half longer" in every straight step and as "high half shorter" in every swapped step (the logic takes decision XOR dcd_swap). The straight search then clears every bit and ends at code 0, and the swapped search keeps every bit and ends at 255. A decision stuck low does the reverse. The two codes are 255 apart, above the offset bound of 80 codes, so the loop stops with the detector cause, and dac_saturated is set as well.

The bench's searches do the same thing to the trips, which then sit at the two ends of the span, -16 ps and +16 ps, and their mean is zero. A mean of zero would pass the row, so the bench treats a trip within 0.1 ps of either end as no trip, prints searches_railed and gives error_ps as the span (16 ps), which fails.

A hand deck with the decision tied high (build/detector/stuck_high) gave trips of -15.984 and 15.984 ps, searches_railed = 2 and error_ps = 16.
