# Detector: a falling decision 0.5 ns behind a rising one

With the preamplifier in place, the first hand run of the decision time at typ (build/limiter/dt_typ_0.3p and dt_typ_-0.3p, ±0.3 ps about the trip, schematic) took 0.73 ns from strobe to a rising decision and 1.24 ns to a falling one. The decision latch of weak keepers is set by pulling one node low. A rising decision needs only holdn pulled low. A falling one needs holdn to rise through a keeper of 0.3 um by 0.5 um once holdp has fallen, which took 0.5 ns.

The setters now pull one of two nodes that strobe low precharges to vdd, and a NAND latch holds the decision. The precharge devices are off while strobe is high, so they never fight a setter, and both decisions take two gates. The same runs then gave 0.77 ns rising and 0.83 ns falling (build/limiter/dt_typ_0.3 and dt_typ_-0.3). The hv inverters ahead of the setters switch near 1 V, below the 1.07 to 1.13 V to which the losing StrongARM output falls at 0.1 ps, so only the winning side sets the latch.
