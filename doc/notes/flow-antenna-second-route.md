# Flow: second routing pass for one diode

At the landing configuration (`bash flow/run.sh` on ef14cf9) the detailed router reached 0 violations after 41.7 CPU minutes, and then its antenna check found one net over the limit. The stock step inserted one diode and called the router again, which repeated pin access (3.4 CPU minutes) and two passes (4.6), 8 of the step's 54 CPU minutes.

The global routes had been repaired with no margin, so a net just under a limit on its global route could cross it once routed in detail. flow/global_route_antennas.tcl repairs the global routes a second time with a 30% ratio margin, after the stock repair. On 53ac813 that second repair found nothing more, the stock one had put in one diode, and the detailed router's antenna check found no net, so the router ran once (`signoff sim signoff/casel.toml flow`, doc/flow.md).
