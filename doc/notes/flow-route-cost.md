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
