# Mux block: even and odd UI at the main output

The main mux passes its a input while CK is low and its b input while CK is high, so the even and odd UI at its output are set by the local clock's crossings and by how quickly each side takes over. The row mux_ui_mismatch bounds the difference at 0.3 ps with the block alone on a 50% clock. The bench (bench/mux.sp) holds E0 at one and O0 at zero, so main toggles every UI, and bench/measure/ui_mismatch.py reads the output from 2 to 3.5 ns.

## Fault

In the first block main took E0 straight from the shift register and O1 from the half-cycle latch. That latch goes from track to hold at the rising CK edge, which is exactly when main selects it. The hand-over put a dip of about 100 mV on both O1 lines just as main switched to b, while E0 was quiet when main switched to a. The main pair's emitter nodes also pull charge from their bases at each hand-over, and the two inputs answered that kickback differently because one is a latch output and the other a plain source. The slow twenty-emitter clock pair (about 10 ps from local clock to output) gave these differences time to act. The bench gave 0.89 ps at typ, 1.23 ps at slow, 1.06 ps at slow_cold and 1.08 ps at fast (schematic, build/mux/scratch/orig_CORNER, the bench deck with every net saved). Of the 0.89 ps at typ, 0.28 ps was already on the local clock, from the Miller charge of the two main clock sides, whose collector nodes followed the two inputs.

Faster clock edges did not help. In an earlier form of the bench, 4 mA followers raised the slope at the main clock pair from 25 to 34 mV/ps and the mismatch grew from 0.77 to 0.97 ps at typ, and bleeding 160 uA from each idle emitter node took only 0.1 ps off (build/mux/scratch/v1a_typ, e3_typ and e1_typ, schematic).

## Fix

E0 now passes a CK-high latch (xevenhold) before main, as O0 passes the CK-low half-cycle latch. Each main input comes from a latch that closes as main selects it, so the two hand-overs are alike. The post mux's even latch takes its input from the new latch instead of E0 (the same bit, held since the CK-low half began), so the two latch outputs that feed main carry the same load: one main pair, one latch pair and their wire. E0 is still sampled at the falling CK edge, as before.

With the final sizes the bench gives 0.098 ps at typ, 0.095 ps at slow, 0.100 ps at slow_cold and 0.110 ps at fast (signoff sim signoff/mux_block.toml mux --schematic, build/mux/sim_schematic4, schematic).

## Layout

The balance rests on the two latch outputs seeing the same load. Before the post latch was moved onto the new latch, 5 fF of wire on that latch's outputs alone moved the slow figure from 0.01 to 0.50 ps (build/mux/scratch/p3_slow_bench_cml and q2_slow_bench_cml, schematic). The wires from xevenhold and xhalfcycle to main and to the post latches must be drawn as a matched pair. The first drawn block (extracted, build/mux/sim_final) had 36 fF on ehp and ehn against 32 to 35 fF on o1p and o1n. With the final sizes the drawn block gives 0.181 ps at typ, 0.149 ps at slow, 0.164 ps at slow_cold and 0.181 ps at fast (signoff run signoff/mux_block.toml, build/mux/signoff_run, extracted).

The pre mux still takes O0 straight and Ep from a latch, so its own even and odd UI are not balanced this way. Only main is bound by the row.
