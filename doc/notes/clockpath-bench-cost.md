# Clock-path bench cost

The clock-path bench must close the logic's two searches around transistors in 5 CPU minutes a run, because the locked rows need 16 runs. We measured the light deck before the logic and the detector went in: bias, clock input, DCC buffer at code 128, clock tree, mux block, predriver input followers, and the shift register, divider and reset clock inputs as two-emitter pairs (typ, 45%, KLU, schematic, build/clockpath/cost).

| run | maximum step | time points | CPU s | CPU s per ns | main even/odd (ps), 9 to 12 ns |
|---|---|---|---|---|---|
| a_12_2p | 2 ps | 6,016 | 35.2 | 2.93 | 13.906 |
| a_12_3p | 3 ps | 4,017 | 25.7 | 2.14 | 13.850 |
| a_12 | 4 ps | 3,018 | 16.5 | 1.37 | 13.782 |
| a_5p, a_6p, a_8p | 5, 6, 8 ps | | | | nan in a divider load's cascode at 0.35 to 0.55 ns |

The 4 ps step moves the mismatch by 0.12 ps at 13.9 ps against the 2 ps step, so it is kept, with trtol held at 7 as in the lane. Forcing 4 ps points through the start-up and allowing 8 or 10 ps after it gave more time points (3,276 accepted, 582 rejected), because the truncation error already holds the step near 4 ps.

## Settings tried in the whole bench

- Pulse sources for the logic clocks set four breakpoints a period. In the 8 ns clock wait at four times ckin they cost 6,748 time points in the first 12 ns (45 CPU s); square waves as functions of time gave 3,024 (31 CPU s) with the same logic trace.
- One lump of twenty emitters for the shift register clock inputs and one of twelve for the divider stopped the start-up with a nan in a load's self-heating node at 0.25 ps. Lumps of four emitters ran, but moved the main even/odd by 0.47 ps against the two-emitter lumps (14.25 against 13.78 ps in the light deck), so the two-emitter lumps stay.
- The whole bench took 2.2 ms per Newton iteration over its first 20 ns (build/clockpath/h2_short, 37,524 iterations, 83 CPU s) against 1.1 ms for the light deck, with the detector, the bridges and the logic added.

## Where the time goes

A run simulates about 301 ns: 1 ns of reset, the 8.1 ns clock wait at four times ckin, 8 ns until the loop starts, 16 decisions of 17.5 ns and 3.6 ns for the frozen code to settle and be measured. Each decision is 7.5 ns of settling for the three-pole average and 10 ns of strobe, which the detector's decision time sets (see the note on the decision time). A run with clk160 at ckin/12 (213 ns) took 500 to 610 CPU s on a loaded machine, and the committed deck (301 ns) 756 to 794 CPU s at typ and slow and 1,139 to 1,212 CPU s at slow_cold and fast, 2.5 to 4.0 CPU s per ns, so the 5 minutes aimed for are out of reach with this detector. A decision within 1 ns of the strobe would let clk160 run at ckin/6 and cut a run to about 160 ns.
