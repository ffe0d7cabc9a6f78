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

A run of the committed deck with the detector that averaged the tap's levels simulated 300.75 ns, with 16 decisions of 17.5 ns: 7.5 ns of settling and 10 ns of strobe, because that detector took more than 3 ns to decide at slow. It cost 21 to 29 CPU minutes on the extracted mux block in the clean-clone CI run.

The limiting detector decides in 1.24 ns at slow for 0.1 ps of tap mismatch, so clk160 runs at ckin/7 while the loop runs, and SEARCH_WAIT 7 gives the 7 ns its average needs at slow_cold. A decision is then 10.5 ns and a run 183.9 ns. On the extracted mux block the typ runs took 828 to 895 CPU s (build/limiter/cp_typ45 and cp_typ55) and the hand runs at slow_cold and fast 1,232 and 1,278 CPU s (build/limiter/cp_h_slow_cold45 and cp_h_fast45), all on a machine shared with other simulations. The 16 runs of the locked rows take about 36 minutes on 8 cores. The 5 CPU minutes aimed for remain out of reach. The settling of the average, which the ripple at fast bounds, now sets two thirds of each decision, and the clock path costs 4.5 CPU s or more per simulated ns on the extracted block.
