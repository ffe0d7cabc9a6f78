# Logic through the stock OpenROAD flow

The logic (`casel_logic` and every module below it, without the two co-simulation tops) is placed
and routed by the kit's stock OpenROAD flow (ORFS) on the sg13g2 standard cells. flow/run.sh runs
the flow's `finish` target with its work folder moved into the project's build tree, on one core.
The command bench `flow` (bench/flow.py) runs that script and reads the flow's own reports. `make
flow` does the same in build/flow/run and then draws doc/flow_routed.png from the final GDS with
flow/routed_png.py.

![Routed logic](flow_routed.png)

## Configuration

flow/config.mk keeps the stock platform settings except for these:

| setting | value | why |
|---|---|---|
| synthesis | slang front end with `--ignore-timing`, ABC aimed at 6.25 ns | the RTL is SystemVerilog with a package, and the gearbox's modelled clock-to-output is a simulation delay |
| corners | `CORNERS = slow fast`, the kit's 1.08 V 125 C and 1.32 V -40 C Liberty | repair and reports see both corners in one session |
| repair margins | 50 ps for setup and for hold | |
| floorplan | 55% utilisation, square core, 17.5 um margin for the power ring, placement density 0.60 | about 88,000 um2 of cells after synthesis |
| tracks | 0.48 um in x and 0.42 um in y on Metal1 to Metal5 (flow/make_tracks.tcl) | the platform's tracks miss the cells' site and row grid |
| global routing | layer adjustment 0.3 on Metal2 to Metal5 (flow/fastroute.tcl) | |
| clock tree | cluster size 8, 100 um between buffers | Liberty limits every net to a fanout of 8, clock nets too |
| fill | sg13g2_fill_1, _2, _4 and _8, no decap cells, placed by the stock step after routing | fillers placed ahead of the router left no room for the diode that its antenna repair inserts, and the run stopped (DPL-0036) |
| final reports | flow/corner_report.tcl after the stock final report | worst setup and hold slack at each corner, and crossing endpoints left without a bound |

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
| tx_valid, tx_data, tx_k, rx_data | clk160 | 1.25, 0 |
| dcc_code, dcd_strobe, dcd_swap | clk160 | 1.25, 0 |
| word50 | clk320 | 0.6, 0 |
| rst_lane_n | clk320 | 0.5, 0 |
| reg_addr, reg_wdata, reg_we, reg_re | reg_clk | 5, 0 |
| reg_rdata, ffe_pre, ffe_post, tx_en, ready, error, dac_saturated | reg_clk | 5, 0 |

- Ports to the host and the lane leave 20% of their clock's period outside. That covers the tree
  and clock-to-output of a register like ours on the same clock, about 0.7 and 0.4 ns at slow for
  clk160.
- The TSPC registers load word50 on the ck16 edge that leads the next clk320 edge at the port by
  the divide-by-5's delay. The 0.6 ns cover that advance and the TSPC setup, and the logic's own
  clock insertion and clock-to-output are timed by the flow, as the word50 budget of CASEL
  architecture, Clocks, reset and interfaces, asks. Hold takes the advance as zero.
- The divider chain releases rst_lane_n 0.10 to 0.15 ns after a clk320 edge, so 0.5 ns bounds it.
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
| the loop's search codes and dcc_code into the sequencer and read mux | still before done rises, used only after done's synchroniser | 25 | one reg_clk period, since done takes two reg_clk edges |
| rst_n, dcd_decision | reset synchroniser, two-flop synchroniser | 6.25 | as a synchroniser's first stage |

The corner report lists every endpoint between reg_clk and clk160 or clk320 that is not under one
of these bounds, and the bench fails unless there is none.

## Results

`signoff sim signoff/casel.toml flow` ran the whole flow in
build/signoff/casel.sim.flow/spec/flow/typ/flow. Its figures come from the routed layout, with
OpenROAD's own extraction (the platform's RCX rules, one RC set for both Liberty corners) and the
derate.

| figure | slow | fast |
|---|---|---|
| worst setup slack (ns) | 0.303 | 1.766 |
| worst hold slack (ns) | 0.238 | 0.076 |

| figure | value |
|---|---|
| detailed-route violations | 0 |
| antenna violations after the router's own repair | 0 (one diode inserted) |
| crossing endpoints without a bound | 0 |
| standard cells, fillers aside | 6935, 98,373 um2, 62% of the core |
| flip-flops | 526 |
| die | 435.75 um square |
| routed wire | 229 mm, 89% of it on Metal2 and Metal3 |
| run time on one core | 32 minutes (1,932 s wall, 1,927 s CPU), 27 of them in detailed routing |

The bench printed setup_slack_ns = 0.3028, hold_slack_ns = 0.076 and route_violations = 0.
`make flow` gave the same figures and the same netlist in build/flow/run, in 39 minutes on a busier
machine.

Detailed routing dominates the run. Its first pass leaves about 2,700 violations, mostly Metal2
spacing and shorts, and each of the first three passes takes six to seven minutes on one core, so
the flow takes three times the 10 minutes given to it in CASEL architecture, Benches and
sign-off.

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
