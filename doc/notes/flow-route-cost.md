# Flow: detailed routing cost

At the landing configuration the flow took 67 minutes on one core (`bash flow/run.sh` on ef14cf9, a shared machine), and 57 of them were detailed routing. The router's first three passes each reroute every net in every tile, and later passes only the tiles with violations. Those three passes took 15.2, 11.0 and 11.7 CPU minutes, and pin access another 3.8, done once by global routing and again by the detailed router. A profile of one routing pass at 75% utilisation (perf, 25 s) showed the maze search and the cost updates around it, with no single hot spot.

Global routing had used 43% of the resources it left on Metal2 against 5% on Metal4. The cells' pins are reached from Metal1 through Metal2, so the router fought over Metal2 in every tile, and each tile repeated its maze search up to three times while violations stayed.

## Settings compared

Each row is the stock flow run from the floorplan on ef14cf9's synthesis with the settings in the row, stopped after the second routing pass (`DETAILED_ROUTE_ARGS="-droute_end_iter 1"`), on one thread. The landing row is the first two passes of the full run above.

| utilisation, density | Metal2 | Metal3 | Metal4, Metal5 | first pass (CPU min) | violations | second pass (CPU min) | violations |
|---|---|---|---|---|---|---|---|
| 55%, 0.60 | 0.3 | 0.3 | 0.3 | 15.2 | 2,688 | 11.0 | 1,334 |
| 75%, 0.80 | 0.5 | 0.3 | 0.1 | 13.8 | 2,165 | 10.0 | 886 |
| 75%, 0.80 | 0.6 | 0.6 | 0.1 | 9.4 | 1,578 | 8.1 | 376 |
| 75%, 0.80 | 0.7 | 0.5 | 0.1 | 8.8 | 1,498 | 7.7 | 326 |
| 75%, 0.80 | 0.7 | 0.6 | 0.1 | 8.8 | 1,433 | | |
| 75%, 0.80 | 0.8 | 0.5 | 0.1 | 7.5 | 1,381 | | |
| 75%, 0.80 | 0.9 | 0.5 | 0.1 | 7.2 | 1,245 | 6.6 | 150 |
| 80%, 0.85 | 0.8 | 0.5 | 0.1 | 8.1 | 1,132 | 7.6 | 256 |

The Metal2 adjustment sets the cost. Taking Metal3 from 0.5 to 0.6 changed little, and 80% utilisation left fewer violations but cost more per pass than 75%. We kept 75%, density 0.80 and 0.9 on Metal2, which leaves global routing 2,655 Metal2 resources and used 86% of them. A larger logic could overflow Metal2 there, and the global router would then stop with an error rather than pass.

The full flow on these settings (53ac813) routed in 21.9 CPU minutes against 41.7, and with the antenna margin (doc/notes/flow-antenna-second-route.md) it no longer routes a second time.

## Where a run's CPU goes

`taskset -c 4-7 python3 bench/flow.py` on 34e2ca8 ran the flow on four threads while other work filled the machine's other cores. It gave setup 0.3854 ns and hold 0.0775 ns of worst slack, no route or antenna violation and no unbounded crossing, the figures of a1f744a in doc/flow.md. The flow took 1,503 s of wall time and 2,045 CPU s, and the step logs split the CPU as below (user and system of each OpenROAD and Yosys call).

| step | CPU s | of which |
|---|---|---|
| synthesis | 37 | |
| floorplan | 12 | |
| placement | 275 | placement without the pins 46, global placement 193 |
| clock tree | 28 | |
| global routing | 307 | pin access 216 |
| detailed routing | 1,313 | pin access 198, passes of 315, 330, 305 and 130 (1,148, 189, 145, 8 and then 0 violations) |
| fill and final reports | 41 | |

Pin access is run twice, once before global routing and again by the detailed router, because the repairs after global routing add buffers and diodes and move cells. Together the two take 414 CPU s, a fifth of the run. Most of each goes to the access patterns of abutting cells in a row: pin access alone on the detailed router's input database of that run (four threads) spent 72 of its 93 s of wall time on the 2,946 groups of cells. The stock scripts offer no switch to share the first with the router.

The detailed router's first three passes reroute every net, so they cost the same whatever the first pass leaves, and the fourth cost 130 s for its 145 violations. Global placement is mostly its Nesterov iterations (416), not its timing-driven repairs.

## Tries against the CPU

Each try changed settings of flow/config.mk or flow/fastroute.tcl on 34e2ca8 and ran `taskset -c 4-7 python3 bench/flow.py` from synthesis on, on four threads, beside other work. None was kept.

| try | placement (CPU s) | global routing (CPU s) | global-route wire (mm) | first routing pass (CPU s) | violations after it |
|---|---|---|---|---|---|
| as committed | 275 | 307 | 316.1 | 315 | 1,148 |
| placement without its timing-driven mode (GPL_TIMING_DRIVEN = 0) | 253 | 354 | 357.6 | 399 | 1,368 |
| Metal3 adjustment 0.7 rather than 0.5 | 236 | 268 | 323.0 | 331 | 1,271 |
| 65% utilisation, one site of padding each side in detailed placement | 167 | 144, failed | 642.6 | | |
| 65% utilisation, one site of padding each side in global and detailed placement | 223 | 145 | 366.5 | 347 | 1,207 |

- Without its timing-driven mode, global placement saved 15 CPU s of its own, but the placement it left took 13% more global-route wire, and the first routing pass cost 27% more with more violations. The run was stopped in the second pass.
- Taking more of Metal3 from global routing moved horizontal wire to Metal5 (15% of it used against 7%), but the first routing pass cost 5% more, with more violations. The run finished with setup 0.4173 ns and hold 0.0714 ns, no violation, four routing passes (331, 320, 292 and 90 CPU s) and 1,933 CPU s in all, 5% under the committed configuration's 2,045.
- That 5% is within what the machine's load makes of one step. Pin access on one and the same database took 198 CPU s inside the committed run and 209 and 239 CPU s in two runs of its own, and the pin access of either step took 199 to 212 CPU s in the tries. A setting has to gain well over 10% in one run here before it is worth a run on an idle machine.
- Padding in detailed placement alone moved cells by 13 um on average (272 um at most) to make room, and the placement's wire grew from 162 to 282 mm. Global routing then stopped on congestion (103 overflowed resources). Its pin access took only 36 CPU s.
- With the padding in global placement as well, legalisation added 14% of wire and the die grew to 406 um square. Pin access took 46 and 44 CPU s in the two steps against about 200 each, and the detailed router needed 347, 253, 185 and 15 CPU s for its passes (1,207, 108, 84 and 0 violations), 886 CPU s for the step against 1,313. The whole run took 1,424 CPU s against 2,045, with no route or antenna violation and 243 mm of routed wire. Worst setup slack fell to 0.271 ns and worst hold slack to 0.0454 ns at slow, under the 50 ps that the repair aims for, so it was not kept. Padding between abutting cells is where the pin access goes, and a padded floorplan whose hold repair again leaves 50 ps is the next try.
