# Lane errors at slow_cold

The first whole-lane runs (bench/lane.py by hand, schematic, transistors, fixed zero-forcing codes pre 11 and post 33, dcc_code 64) carried PRBS7 with no error at typ, slow and fast, but made 53 errors in 342 compared bits at slow_cold (ss, 1.14 V, 2.375 V, -20 C). The errors are spread over every position of the word and over both halves of the mux, so no single stream or latch is at fault, and the far end and the pad show them alike.

A slow_cold run of the lane to 19 ns that saved the clock and stream nets (schematic, hand run) places the fault at the load of the CML shift registers. The SR load edge, the SR clock's rising edge inside ld, falls 162 ps before each rising ck16 edge, which is 463 ps after the ck16 edge before it. At slow_cold the TSPC streams change 385 to 470 ps after ck16, and the converted stream cs0 changed 47 ps before one load edge and 8 ps after the next. The load phase was chosen from the divider's logic with no timing run, and the TSPC delay at slow_cold (354 ps rising, 433 ps falling) puts the stream edges on it. At typ the streams settle about 150 ps earlier, so setup there is near 130 ps.

The fix is to decode ld one 8 GHz cycle later, from state 110 of the divide-by-5 (Q1 AND Q2) in place of state 100. From the delays above, that gives about 280 ps of setup and of hold at typ, about 100 ps of setup at slow_cold and about 190 ps of hold at fast, and adds 125 ps of latency. It has since been made and run on a bench of the load path alone (see the note on the SR load phase), which measures less setup at slow_cold than estimated here.

The same runs showed operating-area warnings on the CMOS-to-CML cascodes for the first 4 ns at typ and 6 ns at slow_cold. They come from the bench's start from zero: the cascode base divider charges its 150 fF through about 12 kohm, and until then the cascodes stand near vcc. The lane bench now releases reset at 2 ns and counts every warning from the end of the supply ramp, with no separate power-up count. At typ it counted 50, all in the DCC buffer's xqcp and xqcn between 0.10 and 0.15 ns (run build/lane/after_typ).
