# Logic through the stock OpenROAD flow

The logic (`casel_logic` and every module below it, without the two co-simulation tops) is placed
and routed by the kit's stock OpenROAD flow (ORFS) on the sg13g2 standard cells. flow/run.sh runs
the flow's `finish` target with its work folder moved into the project's build tree, on as many
threads as the machine gives it, 8 at most. The command bench `flow` (bench/flow.py) runs that
script and reads the flow's own reports. `make flow` does the same in build/flow/run and then
draws doc/flow_routed.png from the final GDS with flow/routed_png.py.

![Routed logic](flow_routed.png)

## Configuration

flow/config.mk keeps the stock platform settings except for these:

| setting | value | why |
|---|---|---|
| synthesis | slang front end with `--ignore-timing`, ABC aimed at 6.25 ns | the RTL is SystemVerilog with a package, and the gearbox's modelled clock-to-output is a simulation delay |
| corners | `CORNERS = slow fast`, the kit's 1.08 V 125 C and 1.32 V -40 C Liberty | repair and reports see both corners in one session |
| repair margins | 50 ps for setup and for hold | |
| floorplan | 75% utilisation, square core, 17.5 um margin for the power ring, placement density 0.80 | about 88,000 um2 of cells after synthesis, so a 343 um core |
| tracks | 0.48 um in x and 0.42 um in y on Metal1 to Metal5 (flow/make_tracks.tcl) | the platform's tracks miss the cells' site and row grid |
| global routing | layer adjustment 0.9 on Metal2, 0.5 on Metal3, 0.1 on Metal4 and Metal5 (flow/fastroute.tcl) | Metal2 is where the router reaches the cells' pins, so long wires are kept off it |
| antennas | a second repair of the global routes with a 30% ratio margin (flow/global_route_antennas.tcl) | a net that crosses a limit only once routed in detail costs the router a whole second pass |
| clock tree | cluster size 8, 100 um between buffers | Liberty limits every net to a fanout of 8, clock nets too |
| fill | sg13g2_fill_1, _2, _4 and _8, no decap cells, placed by the stock step after routing | fillers placed ahead of the router left no room for the diode that its antenna repair inserts, and the run stopped (DPL-0036) |
| threads | every step on `nproc` threads, 8 at most, read without signoff's OMP_NUM_THREADS=1 | routing takes most of the run and scales with threads |
| final reports | flow/corner_report.tcl after the stock final report | worst setup and hold slack at each corner, and crossing endpoints left without a bound |

The flow places the 333 port bits itself. A first global placement runs without them
(3_1_place_gp_skip_io), each bit then takes the free slot on the die edge nearest the cells it
drives or is driven by (3_2_place_iop), and the full placement follows with the pins fixed. We
keep that step as it is.

The layer adjustments are read at the floorplan and kept in the database, so a change to
flow/fastroute.tcl takes effect only on a run from the floorplan on (doc/notes/flow-layer-adjustment.md).

The flow's `make lvs` fails as installed, so it is not run.

## Constraints

flow/constraint.sdc holds three clocks, a 5% derate (0.95 early, 1.05 late, on cells and nets)
and the port and crossing constraints below.

| clock | period (ns) | source |
|---|---|---|
| clk160 | 6.25 | the lane's divide-by-2 |
| clk320 | 3.125 | the lane's divide-by-5 |
| reg_clk | 25 | the host, 40 MHz, no relation to ckin |

clk160 and clk320 come from one divider chain with a fixed phase, so the word path from clk160
into the gearbox is timed as a synchronous path. clk160 rises just after every other clk320 edge,
so that path's setup carries 0.5 ns of inter-clock uncertainty for the divide-by-2's delay (the
logic bench assumes 180 ps), and its hold takes no credit for it.

| ports | clock | input or output delay, max and min (ns) |
|---|---|---|
| tx_valid, tx_data, tx_k, rx_data | clk160 | 1.25, 0.15 |
| dcc_code, dcd_strobe, dcd_swap | clk160 | 1.25, 0 |
| word50 | clk320 | 0.6, 0 |
| rst_lane_n | clk320 | 0.5, 0 |
| reg_addr, reg_wdata, reg_we, reg_re | reg_clk | 5, 0.15 |
| reg_rdata, ffe_pre, ffe_post, tx_en, ready, error, dac_saturated | reg_clk | 5, 0 |

- Ports to the host and the lane leave 20% of their clock's period outside. That covers the tree
  and clock-to-output of a register like ours on the same clock, about 0.7 and 0.4 ns at slow for
  clk160.
- An input's least delay is the clock insertion of that launching register alone, at fast with
  the early derate. Our own routed trees start at about 0.18 ns there for clk160 and reg_clk, so
  0.15 ns stays under them (doc/notes/flow-input-hold-delay.md).
- The TSPC registers load word50 on the ck16 edge that leads the next clk320 edge at the port by
  the divide-by-5's delay. The 0.6 ns cover that advance and the TSPC setup, and the logic's own
  clock insertion and clock-to-output are timed by the flow, as the word50 budget of CASEL
  architecture, Clocks, reset and interfaces, asks. Hold takes the advance as zero.
- The divider chain releases rst_lane_n 0.10 to 0.15 ns after a clk320 edge, so 0.5 ns bounds it.
  It is not launched by a register, so its hold takes no insertion.
- Every input is driven by sg13g2_buf_4 and every output carries 10 fF.

reg_clk has no phase relation to the lane clocks, and every crossing in the RTL is synchronised
(doc/logic.md, Clock-domain crossings). We bound each crossing with `set_max_delay
-ignore_clock_latency` and drop its hold check, grouped by the scheme that protects it. There is
no clock group and no false path beyond those hold checks.

| crossing | scheme in the RTL | bound (ns) | why that bound |
|---|---|---|---|
| handshake requests and acknowledges, calibration request and done, clk160 activity | two-flop synchroniser | 6.25 | one clk160 period leaves the first stage most of a cycle to settle |
| control handshake data into clk160 | held while the request is open, loaded two stages after the request | 6.25 | one period of the clock that loads it |
| checker handshake data into reg_clk | as above | 25 | one period of the clock that loads it |
| the loop's search codes and dcc_code into the result registers | still from the clk160 edge that raises done, loaded once on the reg_clk edge after done's synchroniser | 25 | one reg_clk period, half the least time from the codes' last change to the load |
| rst_n, dcd_decision | reset synchroniser, two-flop synchroniser | 6.25 | as a synchroniser's first stage |

The loop's codes are bounded into the D pins of the three result registers only
(calibration_results), the one place in reg_clk that reads them. A path from them to any other
reg_clk register stays outside the bound and shows up in the corner report.

The corner report lists every endpoint between reg_clk and clk160 or clk320 that is not under one
of these bounds, and the bench fails unless there is none.

## Results

The bench prints the worst setup and hold slack over both corners, the detailed router's
violations and the nets that break an antenna rule after routing. It also prints the flow's wall
time and the user and system CPU of its processes (wall_s and cpu_s), which flow/run.sh records
with the shell's `times`. It fails on a missing or unreadable report or time record, on an
unbounded crossing, and where the final report and the corner report disagree on setup slack.
Its figures come from the routed layout, with OpenROAD's own extraction (the platform's RCX
rules, one RC set for both Liberty corners) and the derate.

We ran the configuration at the landing, `bash flow/run.sh` on ef14cf9 on one core, and read its
folder with the bench's own readers. The new configuration ran as `signoff sim
signoff/casel.toml flow` on e538132 on the machine's 8 cores, so on eight threads, while other
work (layout builds and single-core simulations) shared the machine. Both runs are of the routed
layout, with the figures below read from the flow's own reports and logs.

| figure | landing configuration, ef14cf9 | new configuration, e538132 |
|---|---|---|
| worst setup slack at slow (ns) | 0.303 | 0.368 |
| worst hold slack at slow (ns) | 0.238 | 0.077 |
| worst setup slack at fast (ns) | 1.766 | 1.808 |
| worst hold slack at fast (ns) | 0.076 | 0.083 |
| detailed-route violations | 0 | 0 |
| antenna violations after routing | 0, after a diode and a second routing pass | 0, one diode from global routing |
| crossing endpoints without a bound | 0 | 0 |
| cell area after the final report | 98,373 um2, 62% of the core | 96,229 um2, 83% of the core |
| die | 435.75 um square | 378.18 um square |
| routed wire (mm) | 229.4 | 214.3 |
| Metal2, Metal3, Metal4, Metal5 (mm) | 99.7, 103.4, 19.1, 7.1 | 46.5, 85.4, 62.3, 20.1 |
| detailed-route passes to 0 violations | 4, then 4 more after the diode | 4 (1,279, 135, 149, 0) |
| detailed-route step (wall min, CPU min) | 57.0, 57.0 on one thread | 5.5, 28.5 on eight threads |
| whole flow (wall min, CPU min) | 67.0, 63.6 | 11.3, 42.4 |

The bench printed setup_slack_ns = 0.3675, hold_slack_ns = 0.0768, route_violations = 0 and
antenna_violations = 0. The worst hold moved to slow: at the landing every input left 0 ns at hold,
the repair padded the input paths at fast and slow gained as well. With the least input delays it
pads far fewer paths (4 hold buffers), and a reg_wdata path at slow keeps 0.077 ns, above the
50 ps margin.

## Run time

Steps of the run on e538132, from the flow's own step logs (wall and CPU of each OpenROAD or Yosys
call), against the landing run on one thread.

| step | landing, one thread (wall s) | e538132, eight threads (wall s) | e538132 (CPU s) |
|---|---|---|---|
| synthesis | 37 | 38 | 38 |
| floorplan and placement | 103 | 103 | 213 |
| clock tree | 36 | 27 | 38 |
| global routing (pin access included) | 309 | 88 | 439 |
| detailed routing | 3,421 | 330 | 1,709 |
| fill and final reports | 60 | 48 | 56 |
| whole flow | 4,017 | 675 | 2,543 |

The detailed router's first three passes each reroute every net, so the cost is set by how hard
each net is to route, not by how many violations the first pass leaves. Metal2 was the hard
layer: the cells' pins are reached through it, and at the landing global routing put 43% of its
wire there. The run that compared layer adjustments is in doc/notes/flow-route-cost.md.

In runs of an earlier commit of this configuration (53ac813) on one, two and four threads, every
step wrote the same database (the flow's own sha1 of each step's database in flow.log, from
synthesis to the final fill), and the multi-threaded router gave the same violations at every
pass. The flow was not run on two cores for this commit.

## With the result registers

The logic then gained the result registers that load the loop's codes into reg_clk (doc/logic.md),
and `taskset -c 4-7 signoff sim signoff/casel.toml flow` on a1f744a ran the whole flow again on
four threads in build/signoff/casel.sim.flow/spec/flow/typ/flow.

| figure | a1f744a |
|---|---|
| worst setup slack at slow and fast (ns) | 0.385, 1.730 |
| worst hold slack at slow and fast (ns) | 0.078, 0.105 |
| detailed-route violations | 0 |
| antenna violations after the router's own repair | 0 (three diodes inserted after global routing) |
| crossing endpoints without a bound | 0 |
| standard cells, fillers aside | 6782, 96,132 um2, 81% of the core |
| flip-flops | 551 |
| die | 380.39 um square |
| routed wire | 208 mm, 62% of it on Metal2 and Metal3 |
| run time on four threads | 947 s wall, 2,403 s CPU, of which detailed routing took 495 s wall and 1,560 s CPU |

The bench printed setup_slack_ns = 0.3854, hold_slack_ns = 0.0775, route_violations = 0 and
antenna_violations = 0, so both slacks stay above the 50 ps repair margins. The result registers
account for 25 of the flip-flops (24 code bits and the load flag). The corner report found no
path from the loop's codes into reg_clk outside their bound. `make flow` and doc/flow_routed.png
were not rerun.

Detailed routing still takes half the run. Its first pass leaves 1,148 violations and the second
189, each pass taking about two minutes on four threads.

The same flow on 34e2ca8 (`taskset -c 4-7 python3 bench/flow.py`, four threads beside other work)
gave the same slack and took 2,045 CPU s. Pin access, which global routing and the detailed router
each run, took 414 of them, and the router's three full passes 950. That split and four settings
tried against it, none kept, are in doc/notes/flow-route-cost.md. Padding the cells cut the run to
1,424 CPU s but left 45 ps of hold slack, under the 50 ps margin.

In the clean-clone CI run of 95d0e3a the flow bench started at minute 34.1, beside the last
model and logic runs, and took 8.1 minutes of wall time and 2,156 CPU s on up to eight threads,
under the 10 minutes aimed for, with the same slack (0.3854 and 0.0775 ns) and no route
violation. In the CI run of f8c646b it had taken 11.0 minutes and 2,478 CPU s.

## Timing faults found by the flow

The first run missed setup by 2.4 ns after global routing at slow, over 226 endpoints. Two paths
were faults of the RTL, and the rest were input paths under budgets of 40% of the period, which
we brought to the 20% above.

- The encoder ran its running disparity as a ripple through the ten characters, a chain of up to
  nine XORs after the first character's flip, so tx_data reached the word register about 6.2 ns
  after the port at slow. Each character's disparity is now its own XOR tree over the flips before it.
- The PRBS checker counted the 100 mismatch bits of a word, tested the loss limit and added the
  count in one cycle, and missed by 0.6 ns from its own registers. It now counts each group of ten
  bits ahead of the register, which holds ten 4-bit counts in place of the 100 mismatch bits. The
  word's count still lands one clock later, as before.

Both changes keep the cycle behaviour. The logic bench (`make logic-bench`) and the Python tests
pass on them.
