# Clock-path bench: the detector's swap settles slowly at slow_cold

Seen on the clock-path bench at slow_cold and 45% on the extracted mux block (hand run of bench/clockpath_loop.sp on ef14cf9, 7 ns of settling a decision). From decision 2 on, the averaged difference at each strobe was still short of its value 3 ns later by 0.02 to 0.09 ps of tap mismatch in decisions 7 to 16 and by 0.8 ps in decision 2, where 1/430 of each step, which the average reaches in 7 ns when the swap is held, would leave 0.08 ps in decision 2 and at most 0.012 ps in decisions 7 to 16. The two last decisions had margins of 0.026 and 0.028 ps, so their outcome rested on the direction the average was still moving.

A hand deck of the detector alone (bias and detector schematics, the detector bench's tap source, the loop's strobe and swap timing, slow_cold) separates the two steps. A step of 10 ps of tap mismatch with the swap held settles to 1/415 of the step in 7 ns. A swap with the tap held 10 ps off balance, which turns the average from -24.3 mV to +23.9 mV, is still 1.18 mV (2.4% of the step) short after 7 ns, against its value after 10.5 ns, which is itself still rising. The shortfall scales with the step (2.3% with the tap 1 ps off balance), and it stays the same when the detector's HBTs run without self-heating.

Cause: the swap turns a limiter tail on by passing vbn onto its gate through an lv nmos whose gate is at vdd. At slow_cold that leaves at most 0.55 V of gate to source voltage (vdd 1.14 V less vbn) on an ss device at -20 C, so the pass device ends in weak inversion and the tail gate creeps up to vbn (0.5928 V): 0.534 V after 1 ns, 0.573 V after 3 ns, 0.588 V after 7 ns and 0.591 V after 10.5 ns. The tail current, and the newly selected pair's share of the average, follow the gate.

Proposed fix, in spice/detector.sp and not made here: hold both tail gates at vbn and switch each tail at its source with an lv nmos driven from swap or its complement. In the same hand deck, 4 um by 0.13 um source switches settle the swap with the tap 10 ps off balance to 1/520 of the step in 7 ns and 1.2% in 5 ns, as fast as a step without the swap. Their resistance lowers the tail current by about 12% (20.96 mV for 10 ps against 23.94 mV), so the switches must be wider to keep the 100 uA. With that fix the averaged difference would settle as fast at slow_cold as it does at slow, and every corner could take 5 or 6 ns of settling a decision in the clock-path bench instead of 7 ns at slow_cold.

Until the detector is changed, the bench gives slow_cold 7 ns of settling a decision, as before (see the note on the bench's cost).
