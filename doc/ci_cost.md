# CI cost

.ci/run installs the packages, runs the Python tests, draws and extracts the mux block, and then
runs both sign-off configurations side by side: signoff/casel.toml on every core
(`-j $(nproc)`) and signoff/mux_block.toml on a quarter of them. The figures below come from the
clean-clone run of .ci/run on commit f8c646b (2026-12-21, 16:35 to 17:40 UTC), on this machine's
8 cores with nothing else running, with HOME empty. It ended green (mux_block SIGNOFF PASS, casel
SIGNOFF OPEN with only npn_vce_floor failing, which is pending).

| part | wall (min) | CPU (min) |
|---|---|---|
| packages, Python tests (192 s) and the mux block's layout | 3.5 | about 3.5 |
| sign-off, both configurations | 61.6 | about 423 |
| whole .ci/run | 65.1 | 426.5 (423.6 user, 2.8 system, every process that .ci/run started) |

That is 1.9 times the 35 minutes and 1.8 times the 240 CPU minutes of the budget. On a machine
of 2 cores the same work would take at least 213 minutes, past the 120-minute stop.

## Where the time goes

tools/ci_cost.py wrote this table from the run folders of that run (build/ci/cost.md, printed by
.ci/run). CPU s is what each run printed as cpu_s: the whole command with its block runs and
ngspice processes for the command benches, ngspice and the post script for the driver and
detector decks. The mux bench, the flow, the logic and the channel print no CPU figure, so their
CPU below comes from elsewhere. Minutes are counted from the start of the sign-off.

| configuration | bench or step | runs | wall a run (min) | CPU s a run | CPU min in all | last end (min) |
|---|---|---|---|---|---|---|
| mux_block | cells/mux_block | 1 | 0.1 to 0.1 | not printed | not printed by every run | 0.1 |
| mux_block | drc | 1 | 1.0 to 1.0 | not printed | not printed by every run | 1.1 |
| casel | cells/mux_block | 1 | 0.1 to 0.1 | not printed | not printed by every run | 0.1 |
| casel | driver | 4 | 1.3 to 1.4 | 36 to 42 | 2.6 | 1.4 |
| mux_block | mux | 4 | 1.5 to 3.3 | not printed | not printed by every run | 5.0 |
| casel | lane | 4 | 19.5 to 24.5 | 1,137 to 1,440 | 85.5 | 24.6 |
| casel | clockpath | 16 | 11.8 to 17.5 | 690 to 1,042 | 210.7 | 46.3 |
| mux_block | faults/lckn_crossing_detour | 2 | 0.1 to 3.8 | not printed | not printed by every run | 8.7 |
| mux_block | faults/lckn_crossing_detour/run mux | 4 | 1.5 to 2.0 | not printed | not printed by every run | 8.7 |
| casel | detector | 8 | 1.7 to 2.4 | 100 to 113 | 14.0 | 39.5 |
| casel | model | 4 | 4.6 to 4.9 | 343 to 384 | 24.4 | 44.1 |
| casel | channel | 1 | 0.0 to 0.0 | not printed | not printed by every run | 41.9 |
| casel | logic | 1 | 0.6 to 0.6 | not printed | not printed by every run | 42.5 |
| casel | flow | 1 | 11.0 to 11.0 | not printed | not printed by every run | 53.5 |
| casel | faults/ffe_post_top_bit_dropped | 1 | 1.0 to 1.0 | not printed | not printed by every run | 54.5 |
| casel | faults/post4_switch_on_main_tail | 2 | 0.1 to 8.0 | not printed | not printed by every run | 61.6 |
| casel | faults/post5_group_half_units | 1 | 1.5 to 1.5 | not printed | not printed by every run | 55.0 |
| casel | faults/post5_group_half_units/run driver | 4 | 0.7 to 0.8 | 37 to 42 | 2.6 | 55.0 |
| casel | faults/ffe_post_top_bit_dropped/run logic | 1 | 0.9 to 0.9 | not printed | not printed by every run | 54.5 |
| casel | faults/post4_switch_on_main_tail/run model | 4 | 3.8 to 4.1 | 340 to 379 | 24.1 | 61.6 |

CPU of the runs that print none:

| bench | CPU | from |
|---|---|---|
| flow | 41.3 min for its one run | the flow's own step logs (user and system time of each OpenROAD and Yosys call) |
| mux, at typ | about 90 s a corner | `signoff sim signoff/mux_block.toml mux --corner typ` alone on the machine, 89.9 s |
| logic, channel | under 1 min each | wall time of a one-core run |

The 16 clock-path runs take half of all the CPU (211 minutes), the four lanes a fifth (86
minutes), and the flow, the model bench and the model fault about 41, 24 and 24.

## How the runs share the cores

- signoff starts the runs of a configuration in the order of its specification rows: the lane's
  four corners and the driver's first, then the clock path's 16 runs, the detector's 8 samples,
  the model, the channel, the logic and the flow last. The faults start once every bench of
  the configuration has ended.
- In this run the lanes and the drivers started at minute 0, the clock-path runs from minute 1.3
  as the drivers ended, and the last of them at minute 31.9. Every core stayed busy until minute
  41.9, when the channel and the logic started. The flow started at minute 42.5 beside the last
  clock-path and model runs, ran alone from minute 46.3 on up to 8 threads, and ended at 53.5.
  The faults of signoff/casel.toml then took 8.1 minutes, the model fault's four corners two at
  a time.
- Each lane runs the model's block runs three at a time before its transient, so for its first
  four minutes a lane takes three cores.
- signoff/mux_block.toml ran DRC, LVS, extraction, the mux bench at four corners and its layout
  fault on 2 cores from minute 0 and ended at minute 8.7.

The end is set by the order. The flow (11 minutes, on threads) starts last, and the faults wait
for it. With the clock path's runs at today's cost, the benches of signoff/casel.toml need at
least 370 CPU minutes, 46 minutes on 8 cores even with no idle core.

## What each run simulates

| bench | a run simulates | time points | circuit equations | CPU s a run | CPU s per simulated ns |
|---|---|---|---|---|---|
| lane | 30.5 ns of the whole lane from a supply ramp, 276 or 277 PRBS7 bits compared (1,392 MOS, 416 npn13G2, 237 kit resistors, the logic in d_cosim) | 7,690 to 7,708 | 11,297 | 776 to 1,088 of ngspice, 1,137 to 1,440 in all | 25 to 36 |
| clockpath | 130.5 ns (typ, fast), 146.9 ns (slow), 163.2 ns (slow_cold): start-up, the clock wait and 16 decisions of the loop (140 MOS, 199 npn13G2, 110 kit resistors, the logic in d_cosim) | 32,737 to 40,923 | 3,259 | 690 to 1,042 | 4.9 to 6.6 |
| model | the block runs (the clock path at seven codes and duties, the detector's trip points, three tap pulses, 211 to 249 CPU s), the DCD residual, the code choice on the 8b/10b eye and the logic's bring-up in Icarus | 2,973 for the clock run | | 343 to 384 | |
| detector | 34 search trials of 5.2 to 6.5 ns, two tap runs of 2 ns and a settling run of 21 ns | | | 100 to 113 | |
| driver | two stepped sweeps of post codes 0 to 44 and two first-bit transients | | | 36 to 42 | |
| mux | the mux block alone with predrivers and driver loads, 3.5 ns | 3,491 | 2,829 | about 90 | |

The device counts are those of the notes on the lane's and the clock path's cost
(doc/notes/lane-cpu.md, doc/notes/clockpath-bench-cost.md). An sg13_lv MOS (PSP through OSDI)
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
- The model's code choice searches every code pair on the 8b/10b eye in Python, 60 to 95 CPU s a
  corner. It runs in the model bench, the lane bench and the model fault, twelve times a CI.
- The lane's lowest Vce (npn_vce_floor) must come from nets that the lane saves already or from
  a few more. Saving every node of the lane raised its memory from 228 to 422 MB and its CPU by
  a quarter in a 5 ns run (doc/notes/lane-cpu.md).
- The Python tests took 192 s on one core, most of it the code-choice tests (about 120 s) and
  the logic's deliberate-bug patches (about 40 s).

## Against the budget

The budget is 35 minutes of wall time and 240 CPU minutes. The runs that CASEL architecture sets
targets for stand as follows in this run:

| run | target | this run | |
|---|---|---|---|
| clock path, a run | 300 CPU s | 690 to 1,042 | missed (finding_clockpath_cost) |
| model's block runs, a corner | 250 CPU s | 211 to 249 (block_cpu_s) | met |
| driver, a run | 120 CPU s | 36 to 42 | met |
| detector, a run | 120 CPU s | 100 to 113 | met |
| transistor lane, a corner | about 600 CPU s | 776 to 1,088 of ngspice | missed (finding_lane_cost) |
| flow, in CI | 10 minutes of wall time | 11.0 | missed (finding_flow_cost) |

Against the CPU budget of CASEL architecture (Benches and sign-off), item by item:

| item | budget (CPU min) | this run (CPU min) |
|---|---|---|
| clock path, 16 runs | 80 | 210.7 |
| lane, 4 corners with their block runs | 56 | 85.5 |
| model, 4 corners | 20 | 24.4 |
| detector, 8 samples | 16 | 14.0 |
| driver, 4 corners | 8 | 2.6 |
| mux bench, 4 corners | 10 (with wire resistance) | about 6 (capacitance only) |
| flow | 15 | 41.3 (on up to 8 threads) |
| logic, channel, tests, layout, DRC, LVS, extraction | 10 | about 6 |
| faults | 40 | about 34 (model 24.1, driver 2.6, mux about 6, logic about 1) |
| total | 255 | 426.5 |

The flow's CPU hardly depends on its threads: 40.1 CPU minutes on four threads for a1f744a
(doc/flow.md) against 41.3 on eight here. Its budget line of 15 assumed a flow about a third of
today's, and the detailed routing alone takes 24.3 CPU minutes of it.

The clock path alone is 211 CPU minutes, so the budget cannot be met until a clock-path run
costs about a third of today's. Three attempts at the bench are recorded in
doc/notes/clockpath-bench-cost.md, and what is left is in the detector's circuit.
