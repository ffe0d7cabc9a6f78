# Clock-path bench: decisions taken before the detector had decided

The first whole run of the clock-path bench ran clk160 at ckin/4 (500 ps) with SEARCH_WAIT 14 (typ, 45%, schematic, build/clockpath/h1_typ_45). Every one of the 16 decisions read zero, so the straight search climbed to 255 and the swapped search fell to 1, and the logic ended in error with dac_saturated set.

The loop takes its decision on the last strobe cycle from a two-flop synchroniser, so the decision it uses is the detector output at the second clk160 edge after dcd_strobe rises. At ckin/4 that edge comes 1 ns after the strobe. A run that saved the detector's nodes (build/clockpath/h3_debug) showed the StrongARM outputs parting 0.9 ns after the strobe reached the detector and the decision output changing 1.95 ns after it, so the logic read the value left from the previous decision.

With the detector's buffered decision latch the output still changed 2.14 ns after the strobe at typ and 2.31 ns at slow_cold, for a 30 mV averaged difference (build/clockpath/d_typ and d_slow_cold, clk160 at ckin/8). A smaller difference near the trip takes longer to regenerate.

First fix: clk160 at ckin/12 (1.5 ns) while the loop runs, so the decision is read 3 ns after the strobe's clk160 edge, with SEARCH_WAIT 3. That closed the loop at typ and slow_cold, but at slow (85 C) the searches ended 27 and 35 codes apart and left 4.95 ps at 45% and 5.94 ps at 55% (signoff sim, build/clockpath/signoff_corners, schematic). Every swapped decision that had to fall from one to zero repeated the one of the straight decision before it, with the tap 5.7 to 11.2 ps the other way: a decision from one to zero had not reached the output 3 ns after the strobe. A run that saved the StrongARM (build/clockpath/d_slow55) showed its winning output crossing 1.2 V 2.0 ns after the strobe for a 30 mV difference, with the decision latch after it, and no change of the decision 2.3 ns after the strobe.

Fix: clk160 runs at ckin/20 (2.5 ns) while the loop runs, so the decision is read 5 ns after the strobe's clk160 edge, and SEARCH_WAIT 2 gives 7.5 ns of settling. In the chip clk160 is 6.25 ns, and the decision has 12.5 ns. The top now prints the raw decision at all four strobe edges, and the bench fails a run in which the decision changed after the edge the loop took it from.
