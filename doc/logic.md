# CASEL logic

The logic is synthesisable SystemVerilog in rtl/, one module a file, with `casel_logic` at the
top. It holds the word path (PRBS7 and PRBS15 generators, 8b/10b encoder with bypass, 100-to-50
gearbox), the PRBS checker, the register block, the bring-up sequencer, the reg_clk watchdog, the
duty-cycle loop and the loop's result registers on reg_clk. Three clock domains meet in it:

- clk160 runs the word register, encoder, checker and duty-cycle loop, and clk320 the gearbox.
  Both leave reset on rst_lane_n.
- reg_clk (the 40 MHz host clock) runs the register block, sequencer and watchdog. They leave
  reset on the raw rst_n through their own reset synchroniser, so a missing ckin, which keeps
  rst_lane_n low, is still reported.

The word path runs from rst_lane_n whatever the sequencer does. The sequencer only gates the
FFE code load and tx_en, so the lane deck gets PRBS7 from the first load edge.

## Ports

| port | dir | width | clock | purpose |
|---|---|---|---|---|
| clk160, clk320 | in | 1 | | from the lane's dividers |
| rst_n | in | 1 | | raw chip reset, asserted asynchronously |
| rst_lane_n | in | 1 | | rst_n after the divider chain, released on clk320 before clk160 starts |
| reg_clk | in | 1 | | host clock, independent of ckin |
| tx_valid | in | 1 | clk160 | the encoder sends K28.5 in all ten characters while low |
| tx_data | in | 100 | clk160 | encoder on: character c in tx_data[8c+7:8c], bits 99:80 unused; bypass: the whole word, bit 0 sent first |
| tx_k | in | 10 | clk160 | K flag of each character, encoder on |
| rx_data | in | 100 | clk160 | receive word for the PRBS checker, bit 0 received first |
| reg_addr, reg_wdata, reg_we, reg_re | in | 8, 16, 1, 1 | reg_clk | register bus |
| reg_rdata | out | 16 | reg_clk | read data, registered |
| word50 | out | 50 | clk320 | to the TSPC registers, bit k sent k UI after bit 0 |
| ffe_pre, ffe_post | out | 4, 6 | reg_clk | tap codes, zero until the code load |
| dcc_code | out | 8 | clk160 | DCC DAC code, 128 balanced, higher lengthens the high half at the DCC buffer's output |
| dcd_strobe, dcd_swap | out | 1, 1 | clk160 | detector clock and input swap |
| dcd_decision | in | 1 | | StrongARM output, level-shifted to 1.2 V |
| tx_en, ready, error, dac_saturated | out | 1 | reg_clk | driver enable and status |

The FFE codes and tx_en are static levels, so they come straight from reg_clk flops.

## Registers and bring-up

The register map, the bring-up sequencer's states, time-outs and cause codes are in the datasheet
(doc/datasheet.md), because the host needs them.

## Duty-cycle loop

The loop runs two 8-step binary searches of dcc_code, one with dcd_swap low (a) and one with
dcd_swap high (b), interleaved decision by decision. Both start at code 128. For each decision
the DAC holds that search's trial code and dcd_swap takes that search's level for SEARCH_WAIT
clk160 cycles. Then dcd_strobe is high for 4 cycles, and the synchronised decision is taken on
the last of them. Only that search's code moves.

- With dcd_swap low, dcd_decision = 1 means that the high half is the longer. With dcd_swap high
  the StrongARM inputs are exchanged and the detector does not undo it, so the logic takes
  `decision ^ dcd_swap` as "high half longer".
- A longer high half clears the trial bit, because a higher code lengthens the high half.
  Each search therefore ends on the last code below its trip point.
- The frozen code is (a + b + 1)/2 rounded half up, which lies within one code of the balance
  point. It stays on dcc_code until reset. With no detector offset both searches end on the
  same code, so the frozen code is the first code at or above the balance point. With an offset
  the two trips straddle the balance point, and the frozen code may lie up to half a code below
  it.
- |a - b| above OFFSET_BOUND is a detector error. A search ending at 0 or 255 sets
  dac_saturated and, unless the detector cause comes first, the DAC-saturated cause.

With the reset SEARCH_WAIT of 8 cycles a decision takes 13 clk160 cycles, so the 16 decisions
take 1.3 us.

### Rails

The loop halves a + b + 2, which gives (a + b + 1)/2 rounded half up, and forms that sum in
ten bits. Both searches end at 255 when even code 255 leaves the high half the shorter, and
their sum of 512 does not fit in nine. The mean of 256 is not a DAC code, so the loop freezes
255 and parks the DAC at the rail the searches ran to. Both searches at 0 freeze code 1.

Code 0 is never tried, so a search ends at 0 both when its trip lies at code 1 and when the high
half is already the longer at code 0. We take both as saturated, so the lower rail is flagged
one code early, and a trip at code 1 is reported like one below the range. That costs one step
of the DAC's reach on the low side (about 0.2 ps at fast), against the 25 ps or more that the
range is drawn for. Trying code 0 would take a seventeenth decision and a flag of its own beside
the two codes. At the top a search ends at 255 only when code 255 is still below its trip, so a
trip at code 255 passes.

| trip of both searches | searches end | frozen code | result |
|---|---|---|---|
| below code 0 or at code 1 | 0, 0 | 1 | error, DAC saturated |
| code 2 | 1, 1 | 2 | ready |
| code 255 | 254, 254 | 255 | ready |
| beyond code 255 | 255, 255 | 255 | error, DAC saturated |

### Result registers

The search codes and dcc_code come from clk160 and are not synchronised. They stop on the
clk160 edge that raises done. Once done has passed its two-flop synchroniser, the next reg_clk
edge loads the three codes into registers of their own (calibration_results), and the
sequencer's checks and the DCC_CODE and DCC_SEARCHES reads take them from there only. The
registers load once and clear when done falls with a lane reset, so no reg_clk logic sees a
code that moves. The sequencer judges the result one reg_clk cycle after done has crossed.

That cycle is 31 ps of the clock-path bench's fast reg_clk after the sixteenth strobe, so the
bench's timing stays as it was. `signoff sim signoff/casel.toml clockpath --corner typ --samples
0` on a1f744a, whose RTL is that of 764cdab (transistors with the mux block extracted, 761 and
758 CPU s), read back searches 181 and 181 with frozen code 182 at 45% duty and 74, 74 and 75
at 55%. The logic finished at 127.17 ns of the 130.5 ns run, and ui_mismatch_ps was 0.201 and
0.200 ps, the nominal typ figures of the clock-path results.

## Word path

The mode register selects the source of the 100-bit word register on clk160. The gearbox on
clk320 sends its lower half (bits 0 to 49) first, then the upper half. Characters sit at bits
10c to 10c+9 with 8b/10b bit a first. The encoder keeps its running disparity from word to word
and takes the disparity ahead of each character as a prefix XOR of the flips before it.

PRBS7 uses x^7 + x^6 + 1 from seed 7'h7f and PRBS15 x^15 + x^14 + 1 from 15'h7fff, bit 0 of the
word first. The word register leaves reset holding the first PRBS7 word and the gearbox holds
its lower half, so the lane loads PRBS7 from the first clk320 edge on:

| clk320 edge after rst_lane_n | word50 loaded |
|---|---|
| release edge E0 | first word, lower half (reset value) |
| E1 | first word, lower half again, since clk160 has not risen yet |
| E2 | first word, upper half |
| E3, E4 | second word, registered on the first clk160 edge (E1 + divider delay) |

Whether E0 is a TSPC load edge depends on the divider's load phase. Either way the bits loaded
are PRBS7, and from E1 on they follow the sequence without a repeat.

The checker hunts for a receive word that keeps the chosen recurrence in every bit and is not
all zeros, seeds its reference from the last bits of that word and then runs free, counting
every bit that differs. A word with more than 25 errors drops the lock. A change of the checker
pattern or a write to CHECKER_COUNT clears the count and restarts the hunt.

## Clock-domain crossings

| signal | from, to | crossing |
|---|---|---|
| rst_n | pin, reg_clk | reset synchroniser |
| mode, checker controls, SEARCH_WAIT | reg_clk, clk160 | control handshake (request and acknowledge through two-flop synchronisers) |
| calibration request | reg_clk, clk160 | two-flop synchroniser |
| calibration done | clk160, reg_clk | two-flop synchroniser |
| search codes, frozen code | clk160, reg_clk | loaded once into reg_clk result registers on the edge after done is seen, at least two reg_clk periods after they stopped |
| checker count and lock | clk160, reg_clk | checker handshake |
| clk160 activity | clk160, reg_clk | two-flop synchroniser |
| dcd_decision | detector, clk160 | two-flop synchroniser |

## Lane co-simulation top

`casel_lane_cosim` (rtl/casel_lane_cosim.sv) holds the real `casel_logic` with the register bus
idle, reg_clk low, tx_data and tx_k zero and dcd_decision low. tools/build_vvp.sh compiles it for
ngspice's d_cosim (simulation="ivlng").

| port | dir | width | bridge order |
|---|---|---|---|
| clk160, clk320, rst_n, rst_lane_n | in | 1 each | in this order |
| word50_upper | out | 25 | word50[49] first |
| word50_lower | out | 25 | word50[24] first |

The Icarus shim passes at most 32 bits a port, hence the split. The top holds both resets high
for its first picosecond, so a reset held low from time zero still reaches the flops. With
reg_clk low the sequencer and the result registers never run in this top, and the lane deck
takes dcc_code and the FFE codes from the cocotb bring-up (Verification below). `make
logic-cosim` on 764cdab compared 600 bits of word50 without error.

## Verification

We check the logic with a cocotb bench in Icarus (tb/test_logic.py), run by bench/logic.py,
which prints `failures` and `reset_unknown_outputs`, the number of outputs and state registers
left unknown in the reset case. `python3 bench/logic.py CASE ...` runs only the named cases. The
bench closes the loop around the clock-path model of each corner (model/params), and its
reference models (tb/reference.py) are the PRBS polynomials as bit-serial registers and the
8b/10b tables typed from the standard. A case that fails, does not run or leaves no result
counts as a failure.

Every DCC case reads DCC_SEARCHES and DCC_CODE over the bus. Each search must end on the last
code below its trip, which the bench finds from the model's decisions code by code, and the pin
and DCC_CODE must both hold (a + b + 1)/2 rounded half up, held at 255. With the model's clock
path the frozen code must also lie at or above the balance point and less than one code above
it, less half a code where the case adds a detector offset or the model's own two trips end the
searches on different codes. The reset case drives X on the data
inputs (tx_data, tx_k, rx_data, reg_addr, reg_wdata) while the bus controls stay idle and the
decision follows the typ model, because Icarus takes an unknown condition as false, so unknown
controls would leave everything at its reset value. It samples the outputs and 29 control state
registers (sequencer, loop, result registers, watchdog, handshakes, checker and word path).

The last run was `signoff sim signoff/casel.toml logic` on cb8d8f4 (44 runs of 21 cases), with
the model parameters of all four corners as they stood in the tree (31 CPU seconds on 764cdab):

| case | runs | result |
|---|---|---|
| bring-up at 45, 50 and 55% duty on each corner's model | 12 | ready, both searches on the model's trips, dcc_code 0.07 to 0.92 code above the balance point, except fast at 50%, where the model's trips end the searches on 125 and 126 and dcc_code 126 lies 0.10 code below 126.10 |
| duty of 30% and 70% at fast, beyond the DAC's range | 2 | error, dac_saturated, cause 4 read over the bus, searches 255 and 255 with dcc_code 255, and 0 and 0 with dcc_code 1 |
| decision stuck low and high | 2 | error, cause 3, searches 255 and 0 or 0 and 255, dcc_code 128 |
| directed detector tripping at code 0, 1, 2, 255 and beyond 255 | 5 | as in the rail table above |
| detector offset of -12, -6, +6 and +12 mV at slow, 45% | 4 | searches up to 34 codes apart, dcc_code 183 or 184 against a balance of 183.42 |
| balance point at 0.25, 0.5 and 0.75 of a code (typ, 3 mV offset) | 3 | searches 125 and 133 or 134, dcc_code 130 against 129.25 to 129.75 |
| ckin absent | 1 | error with cause 1 at 25.7 us |
| clk160 stopped after ready | 1 | error with cause 1 after 0.93 us |
| start bit written late, codes written after ready | 1 | codes zero until start, new codes at the outputs by the end of each write |
| no start bit, START_TIMEOUT of 1 | 1 | error with cause 5 |
| each bit of ffe_post and ffe_pre, clamps | 2 | pass |
| PRBS7 from the first load edge | 1 | 2000 bits without error |
| PRBS15 over a whole period | 1 | found 17550 bits after seed 15'h7fff, then 34000 bits without error |
| bypass word, bit 0 first | 1 | pass |
| encoder against the code tables, K28.5 idle, rules over 2000 random characters | 3 | pass |
| checker with 26 injected errors, PRBS7 and PRBS15 | 2 | 26 counted in each |
| reset in the middle of a search | 1 | code 128 in reset, ready after the next release |
| reset with unknown data inputs | 1 | none of 11 outputs and 29 state registers unknown over 1201 clock edges, 16 decisions taken |

With the parameters of 764cdab, the frozen codes of every in-range case (the 12 bring-ups, the 4
offsets, the 3 balance points and the reset in the middle of a search) were the same as with the
9-bit sum and the masked codes of d637bda (`python3 bench/logic.py` on a copy of d637bda, 39
cases, all passing).

Four deliberate bugs (tests/cases/logic_*.patch) are each applied with `patch -p1` to a copy of
the project by tests/test_logic_faults.py, which runs the cases that the bug should break on the
patched copy and on an unpatched one:

| patch | cases run | runs | unpatched copy, passed and failed | patched copy, passed and failed |
|---|---|---|---|---|
| logic_mean_rounded_down (mean rounded down) | balance points, directed rails | 8 | 8, 0 | 2, 6 |
| logic_prbs15_all_zero (an all-zero PRBS15 word) | PRBS15 | 1 | 1, 0 | 0, 1 |
| logic_sequencer_state_without_reset (the sequencer's state register not reset) | reset with unknown data | 1 | 1, 0, reset_unknown_outputs 0 | 0, 1, reset_unknown_outputs 2 (state_q and elapsed_q) |
| logic_sum_nine_bits (the 9-bit sum) | beyond the DAC's range, directed rails | 7 | 7, 0 | 5, 2 |

The rounded-down mean still passes the balance point at 0.75 of a code, where the searches end on
123 and 132 and an odd sum rounds alike either way, and the trip beyond 255, where 255/255 gives
255 either way. The 9-bit sum fails only the two cases that end at 255/255 (fast at 30% and the
trip beyond 255), where it freezes code 0. These counts come from pytest on 764cdab.

The bring-up run for the lane and model benches is `python3 -m tb.bringup --params PARAMS.json
--duty 0.45 --pre P --post Q --resets 20 --out RESULT.json`. It brings the logic up around the
model, records dcc_code at each decision, then resets logic and model 20 times at random release
phases and measures the latency from each word's clk160 edge to its first bit at the pad. The
reset chain follows the architecture: rst_n is synchronised to the 8 GHz clock in two stages and
each divider leaves reset on an edge of its own input clock. The pad time is the load edge plus
the model's load_to_pad_ui.

`make training-trace` runs it at slow and 45% duty (model/params/slow.json, with the FFE codes
that the model picks there, pre 6 and post 44) and plots doc/training_trace.png. That run froze
dcc_code at 178 after every one of the 20 resets, and every latency was 114.154 UI (97.12 UI from
the word's clk160 edge to its load edge with the bench's 180 ps divider delay, plus 17.034 UI
from the model), so the spread was 0. That trace was not remade here. With the model parameters
now in the tree the same bring-up (`python3 -m tb.bringup --params model/params/slow.json --duty
0.45 --pre 6 --post 44 --resets 20`) freezes 176 after every reset, with every latency
114.154 UI, on 764cdab as on d637bda, and its 16 decisions are the same on both. That is the run
whose outputs at ready the lane deck takes, so the result registers leave the lane's codes as
they were.

`make logic-synth` reads the logic with read_slang (timing controls ignored, which drops only the
gearbox's modelled clock-to-output) and synthesises it with Yosys. On 764cdab it gave 6605
generic cells, 551 of them flops, and no latch.
