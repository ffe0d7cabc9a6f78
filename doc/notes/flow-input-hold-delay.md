# Flow: least input delay above the routed tree

On a22063e the lane inputs took 0.20 ns and the host inputs 0.18 ns of least input delay, read off the clock trees after clock tree synthesis at fast (0.238 ns for clk160 and 0.207 ns for reg_clk, placement parasitics). The routed layout of 53ac813 (`signoff sim signoff/casel.toml flow`, its final database and SPEF read into OpenSTA, `report_clock_latency` at fast) starts both trees lower, at 0.197 ns for clk160 (a calibration synchroniser) and 0.187 ns for reg_clk (the watchdog), or about 0.187 and 0.178 ns with the 0.95 early derate. A register like ours could then launch an input earlier than the constraint allowed, and the hold checks on those inputs would have been optimistic by up to 20 ps.

Routing shortens the tree against the estimate after clock tree synthesis, so the least delay is now 0.15 ns for both groups, below the routed tree with its derate. The final run in doc/flow.md is on that constraint.
