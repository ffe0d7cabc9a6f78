# CI cost

.ci/run installs the packages, runs the Python tests, draws and extracts the mux block, and then
runs both sign-off configurations side by side: signoff/casel.toml on every core
(`-j $(nproc)`) and signoff/mux_block.toml on a quarter of them. The figures below come from the
clean-clone run of .ci/run on commit 95d0e3a (2026-12-22, 01:06 to 01:53 UTC), on this machine's
8 cores with nothing else running, with HOME empty. It ended green, SIGNOFF PASS for both
configurations.

| part | wall (min) | CPU (min) |
|---|---|---|
| packages, Python tests (60 s) and the mux block's layout | 1.2 | about 1.5 |
| sign-off, both configurations | 45.9 | about 333 |
| whole .ci/run | 47.1 | 334.7 (332.6 user, 2.1 system, every process that .ci/run started) |

That is 1.35 times the 35 minutes and 1.39 times the 240 CPU minutes of the budget. On a machine
of 2 cores the same work would take at least 167 minutes, past the 120-minute stop.

## Where the time goes

tools/ci_cost.py wrote this table from the run folders of that run (build/ci/cost.md, printed by
.ci/run). CPU s is what each run printed as cpu_s: the whole command with its block runs and
ngspice processes for the command benches, ngspice and the post script for the driver and
detector decks, and the flow's own step logs for the flow. The mux bench and the logic and
channel benches print no CPU figure. Minutes are counted from the start of the sign-off.

| configuration | bench or step | runs | wall a run (min) | CPU s a run | CPU min in all | last end (min) |
|---|---|---|---|---|---|---|
| casel | cells/mux_block | 1 | 0.1 to 0.1 | not printed | not printed by every run | 0.1 |
| casel | driver | 4 | 0.8 to 1.0 | 24 to 28 | 1.7 | 1.0 |
| mux_block | cells/mux_block | 1 | 0.1 to 0.1 | not printed | not printed by every run | 0.1 |
| mux_block | drc | 1 | 0.7 to 0.7 | not printed | not printed by every run | 0.7 |
| mux_block | mux | 4 | 1.4 to 2.7 | not printed | not printed by every run | 4.3 |
| casel | lane | 4 | 15.6 to 19.0 | 909 to 1,120 | 67.5 | 19.1 |
| casel | clockpath | 16 | 9.9 to 16.3 | 503 to 973 | 174.2 | 37.4 |
| mux_block | faults/lckn_crossing_detour | 2 | 0.1 to 3.2 | not printed | not printed by every run | 7.5 |
| mux_block | faults/lckn_crossing_detour/run mux | 4 | 1.3 to 1.7 | not printed | not printed by every run | 7.5 |
| casel | detector | 8 | 0.9 to 1.4 | 54 to 81 | 8.4 | 31.1 |
| casel | model | 4 | 3.2 to 3.4 | 245 to 288 | 17.8 | 34.4 |
| casel | channel | 1 | 0.0 to 0.0 | not printed | not printed by every run | 33.8 |
| casel | logic | 1 | 0.5 to 0.5 | not printed | not printed by every run | 34.3 |
| casel | flow | 1 | 8.1 to 8.1 | 2,156 to 2,156 | 35.9 | 42.2 |
| casel | faults/post4_switch_on_main_tail | 2 | 0.0 to 3.7 | not printed | not printed by every run | 45.9 |
| casel | faults/post5_group_half_units | 1 | 0.9 to 0.9 | not printed | not printed by every run | 43.1 |
| casel | faults/ffe_post_top_bit_dropped | 1 | 0.6 to 0.6 | not printed | not printed by every run | 42.8 |
| casel | faults/ffe_post_top_bit_dropped/run logic | 1 | 0.6 to 0.6 | not printed | not printed by every run | 42.8 |
| casel | faults/post5_group_half_units/run driver | 4 | 0.4 to 0.5 | 22 to 29 | 1.7 | 43.1 |
| casel | faults/post4_switch_on_main_tail/run model | 4 | 1.6 to 1.9 | 187 to 216 | 13.3 | 45.9 |

CPU of the runs that print none:

| bench | CPU | from |
|---|---|---|
| mux, at typ | about 90 s a corner | `signoff sim signoff/mux_block.toml mux --corner typ` alone on the machine, 89.9 s (d637bda) |
| logic, channel | under 1 min each | wall time of a one-core run |

The 16 clock-path runs take over half of all the CPU (174 minutes), the four lanes a fifth (68
minutes), and the flow, the model bench and the model fault about 36, 18 and 13.

## How the runs share the cores

- signoff starts the runs of a configuration in the order of its specification rows: the lane's
  four corners and the driver's first, then the clock path's 16 runs, the detector's 8 samples,
  the model, the channel, the logic and the flow last. The faults start once every bench of
  the configuration has ended.
- In this run the lanes and the drivers started at minute 0, the clock-path runs from minute 0.8
  as the drivers ended, and the last of them at minute 27.3. Every core stayed busy until about
  minute 34, when the channel and the logic ran. The flow started at minute 34.1 beside the last
  clock-path and model runs, ran alone from minute 37.4 on up to 8 threads, and ended at 42.2.
  The faults of signoff/casel.toml then took 3.7 minutes, the model fault's four corners two at
  a time.
- Each lane runs the model's block runs three at a time before its transient, so for its first
  three minutes a lane takes three cores.
- signoff/mux_block.toml ran DRC, LVS, extraction, the mux bench at four corners and its layout
  fault on 2 cores from minute 0 and ended at minute 7.5.

The end is set by the order. The flow (8 minutes, on threads) starts last, and the faults wait
for it. With the clock path's runs at today's cost, the benches of signoff/casel.toml need at
least 300 CPU minutes, 38 minutes on 8 cores even with no idle core.

## What each run simulates

| bench | a run simulates | time points | circuit equations | CPU s a run | CPU s per simulated ns |
|---|---|---|---|---|---|
| lane | 30.5 ns of the whole lane from a supply ramp, 274 or 276 PRBS7 bits compared (435 npn13G2 in the bench's own list, the logic in d_cosim) | 7,686 to 7,692 | 11,961 | 666 to 865 of ngspice, 909 to 1,120 in all | 22 to 28 |
| clockpath | 130.5 ns (typ, fast), 146.9 ns (slow), 163.2 ns (slow_cold): start-up, the clock wait and 16 decisions of the loop (the logic in d_cosim) | 32,737 to 40,923 | 3,311 | 503 to 973 | 3.9 to 6.0 |
| model | the block runs (the clock path at seven codes and duties, the detector's trip points, three tap pulses, 189 to 243 CPU s), the DCD residual, the code choice on the 8b/10b eye and the logic's bring-up in Icarus | | | 245 to 288 | |
| detector | the search trials, two tap runs and a settling run of doc/notes/detector-bench-cost.md | | | 54 to 81 | |
| driver | two stepped sweeps of post codes 0 to 44 and two first-bit transients | | | 24 to 28 | |
| mux | the mux block alone with predrivers and driver loads, 3.5 ns | 3,491 | 2,847 | about 90 | |

The notes on the lane's and the clock path's cost (doc/notes/lane-cpu.md,
doc/notes/clockpath-bench-cost.md) count the devices of each deck. An sg13_lv MOS (PSP through OSDI)
costs 12 to 14 us a Newton iteration, an npn13G2 7.7 us and a resistor 1.8 us, and both decks
hold the step at its 4 ps ceiling, so a simulated nanosecond costs about 250 time points of 4 to 6
iterations each.

## Pricing the next changes

- The mux block's redraw brings `parasitics = "rc"`. On this machine the mux bench at typ took
  89.9 CPU s with capacitance only and 154.1 CPU s with wire resistance (`signoff sim
  signoff/mux_block.toml mux --corner typ` on a clone of d637bda, alone on the machine, the
  second with `parasitics = "rc"` added to the cell). Its bench and its layout fault at four
  corners then cost about 21 CPU minutes, 8.5 more than today, on the 2 cores that the
  configuration has beside the lane's. That still ends long before signoff/casel.toml.
- The model's code choice on the 8b/10b eye costs 9 to 11 CPU s a corner since it was vectorised.
  It runs in the model bench, the lane bench and the model fault, twelve times a CI.
- The lane saves the collector and emitter nets of its 435 npn for its lowest Vce
  (npn_vce_floor), about 6 CPU s a run to read. Saving every node of the lane raised its memory
  from 228 to 422 MB and its CPU by a quarter in a 5 ns run (doc/notes/lane-cpu.md).
- The model clock deck runs on Sparse, whose clock block takes about 20 CPU s more a corner than
  it did on KLU (doc/notes/model-clockpath-fast-op.md), twelve times a CI.
- The Python tests took 60 s on one core.

## Against the budget

The budget is 35 minutes of wall time and 240 CPU minutes. The runs that CASEL architecture sets
targets for stand as follows in this run:

| run | target | this run | |
|---|---|---|---|
| clock path, a run | 300 CPU s | 503 to 973 | missed (finding_clockpath_cost) |
| model's block runs, a corner | 250 CPU s | 189 to 243 in the model bench, 166 to 193 in the lane bench (block_cpu_s) | met |
| driver, a run | 120 CPU s | 24 to 28 | met |
| detector, a run | 120 CPU s | 54 to 81 | met |
| transistor lane, a corner | about 600 CPU s | 666 to 865 of ngspice | missed (finding_lane_cost) |
| flow, in CI | 10 minutes of wall time | 8.1 | met |

Against the CPU budget of CASEL architecture (Benches and sign-off), item by item:

| item | budget (CPU min) | this run (CPU min) |
|---|---|---|
| clock path, 16 runs | 80 | 174.2 |
| lane, 4 corners with their block runs | 56 | 67.5 |
| model, 4 corners | 20 | 17.8 |
| detector, 8 samples | 16 | 8.4 |
| driver, 4 corners | 8 | 1.7 |
| mux bench, 4 corners | 10 (with wire resistance) | about 6 (capacitance only) |
| flow | 15 | 35.9 (on up to 8 threads) |
| logic, channel, tests, layout, DRC, LVS, extraction | 10 | about 4 |
| faults | 40 | about 22 (model 13.3, driver 1.7, mux about 6, logic about 1) |
| total | 255 | 334.7 |

The flow's budget line of 15 assumed a flow about a third of today's, and the detailed routing
alone takes over half of it. The clock path alone is 174 CPU minutes, so the budget cannot be
met until a clock-path run costs under half of today's. Three attempts at the bench are recorded
in doc/notes/clockpath-bench-cost.md, and what is left is in the detector's circuit.
