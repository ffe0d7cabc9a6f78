# Detector: the preamplifier's Miller capacitance slowed the average

The preamplifier's inputs sit on the last node of the RC average. Each device's 1.8 fF of base-collector capacitance, seen through a gain of 10, put about 40 fF there, four times the capacitor the network had been sized with. An AC run of the limiter load and the average with a current driven differentially into the collectors (build/limiter/ac1, typ) put the -3 dB point of the average at 84 MHz.

Two preamplifier devices a side became one, and a 2 fF capacitor from each input to the opposite output cancels most of the rest. The -3 dB point of the same network moved from 120 MHz to 155 MHz (build/limiter/ac1b and ac2). The network was then sized again on the transistors, with the ripple at fast and the settling at slow_cold from a step at 14 ns, after the start-up (build/limiter/rc).

| network | ripple at fast (mV) | 1/320 of a 10 ps step at slow_cold, step at 6 ns (ns) | the same, step at 14 ns (ns) |
|---|---|---|---|
| not neutralised, build/limiter/rc/v1 | 0.154 | 10.50 | |
| neutralised, same values, build/limiter/rc/n_v1 | 0.146 | 9.15 | 7.51 |
| committed, build/limiter/rc/n_final | 0.147 | | 6.56 |

A step at 6 ns, during the start-up, gave settling times about 3 ns longer, because the residual of the start-up itself was counted in. The clock-path loop meets its steps long after start-up, so the step at 14 ns is the one that sets SEARCH_WAIT.
