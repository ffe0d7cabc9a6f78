# CASEL

CASEL is a 16 Gb/s NRZ serialiser and 3-tap FFE line driver in IHP SG13G2, for the readout chip of
a particle-detector front end. It takes ten 8b/10b characters as a 100-bit word at 160 MHz and
drives 1 m of 100 ohm twinax. The data path is a dual-phase serialiser carried to HBT CML: ten
sg13_lv TSPC 5:1 registers, two npn13G2 5-bit shift registers on the 8 GHz half-rate clock, and a
mux block of five latches and three 2:1 muxes that gives the pre, main and post streams of the
driver. The 8 GHz clock comes from outside, and a skew buffer with an 8-bit current DAC, set by
the logic's duty-cycle loop, corrects its duty cycle. A detector on the mux block's local clock
tells the loop which half is longer. The mux block is drawn in Magic (layout/mux_block.tcl), and
every bench simulates its extracted netlist.

```
 tx_data ──► LOGIC: 8b/10b, PRBS7/15, gearbox ──word50──► 10 x TSPC 5:1 ──► 10 x CMOS-to-CML ──► 2 x CML SR5 ──E0,O0,En──► MUX BLOCK ──pre/main/post──► 3 predrivers ──► DRIVER ──► pad ► 1 nH ► twinax ► 1 nH ► RX
  (clk160, clk320, reg_clk)        ▲ dcc_code, ffe_pre/post, tx_en     1.6 Gb/s, 1.2 V      2.5 V       8 Gb/s                 5 latches, 3 muxes              128 x 0.125 mA, rsil 55 ohm
            ▲ clk320, clk160                      ▲ ck16, ld320                           ▲ ld, ck8 (SR)         ▲ ck8 (mux, 13 ps early)
 CMOS ÷2 ◄── CMOS ÷5 ◄── CML-to-CMOS ◄── HBT ÷5 ◄────── CLOCK TREE ◄── DCC skew buffer + 8-bit DAC ◄── clock input ◄── ckin 8 GHz
                  reset chain: rst_n released on 8 GHz, then 1.6 GHz, then 320 MHz (rst_lane_n)
```

The blocks, their ports and signal levels are in doc/blocks.md, the logic in doc/logic.md, the
pins and results in doc/datasheet.md, the review of the plan in doc/design_review.rst and the
design notes in doc/notes/.

## How the lane is checked

Every bench runs at the typical, slow, slow_cold and fast corners of the specification.

- The model bench runs the blocks as transistors (pulse responses of the three taps through the
  predrivers, driver, pads, package, channel and receiver, and the DCC buffer's skew against
  code), builds the statistical eye at 1e-12 with 0.5 ps rms random jitter in model/, picks the
  FFE codes with the highest eye of 8b/10b traffic at least 0.45 UI wide, and then brings the logic up in Icarus around that model: the
  two duty-cycle searches, the host's code writes, the start bit and ready. The model's detector
  takes its gain and both swapped trip points from the transistor detector at each corner.
- The lane bench does the same and then runs the whole transistor lane (bench/lane.sp, a plain
  ngspice deck) with dcc_code, ffe_pre, ffe_post and tx_en taken from the logic's outputs at
  ready in that run, a 45% duty bench clock from 50 ohm, the logic's word path in d_cosim and a
  supply ramp from zero. It counts PRBS7 bits at the far-end pins and compares the transistor
  eye with the model's.
- The clock-path bench closes the real logic's duty-cycle loop (Icarus through d_cosim) around
  the transistor clock path: clock input, DCC buffer and DAC, clock tree, mux block and
  detector, with a 45% and a 55% bench clock, and measures the even and odd UI at the main mux
  output after the two searches (doc/clockpath.md).
- The detector bench finds the detector's trip point in both swap states with mismatch, and the
  mux bench (signoff/mux_block.toml, with the kit's DRC and LVS of the drawn block) measures the
  even and odd UI that the mux block alone adds.
- The driver bench sweeps every post code, and the logic bench runs the cocotb cases of the
  logic (bring-up, searches, watchdog, encoder, PRBS, registers, resets).

## Results

Every figure below comes from one clean-clone run of .ci/run on commit 95d0e3a (2026-12-22, 8
cores, nothing else on the machine): `signoff run signoff/mux_block.toml` and
`signoff run signoff/casel.toml` both ended SIGNOFF PASS. The source column says what made each figure.
"Extracted" means the mux block's netlist as Magic extracted it from the drawn layout in the same
run (capacitance only), with every other block as its schematic. The model is the NumPy link
model built from transistor block runs of the same run.

| row | limit | typ | slow | slow_cold | fast | source |
|---|---|---|---|---|---|---|
| PRBS7 bit errors at the receiver pins | 0 | 0 | 0 | 0 | 0 | extracted, bench lane |
| PRBS7 bits compared | at least 254 | 274 | 276 | 274 | 274 | extracted, bench lane |
| far-end eye height (mVppd) | at least 70 at slow | 139.0 | 145.2 | 125.6 | 124.7 | extracted, bench lane |
| far-end eye width (UI) | at least 0.45 at slow | 0.776 | 0.752 | 0.768 | 0.800 | extracted, bench lane |
| first bit after the clk320 load edge (ns) | at most 2.0 (stretch 1.5) | 0.532 | 0.375 | 0.390 | 0.636 | extracted, bench lane |
| energy (pJ/bit) | at most 25 at typ (stretch 15) | 19.33 | 17.30 | 16.80 | 21.35 | extracted, bench lane |
| lane operating-area warnings after the supply ramp | 0 | 0 | 0 | 0 | 0 | extracted, bench lane |
| lowest npn Vce of the lane (V) | at least 0.4 | 0.471 | 0.417 | 0.513 | 0.500 | extracted, bench lane |
| codes at ready: dcc_code, ffe_pre, ffe_post | | 177, 6, 33 | 184, 7, 30 | 183, 6, 32 | 173, 3, 36 | logic around the model, bench lane |
| model eye width at 1e-12, independent bits (UI) | at least 0.3 | 0.582 | 0.549 | 0.567 | 0.611 | model, bench model |
| latency spread over 20 resets (UI) | 0 | 0 | 0 | 0 | 0 | logic around the model, bench model |
| model against transistor PRBS7 eye height (%) | at most 20 | 3.8 | 0.1 | 2.0 | 1.2 | model and extracted, bench lane |
| even/odd UI at main after the loop, 45% and 55% bench clock (ps) | at most 3 | 0.32, 0.17 | 0.36, 0.22 | 0.30, 0.17 | 0.30, 0.08 | extracted, bench clockpath |
| the same over the 4 mismatch samples, 45% and 55% (ps) | at most 3 | 0.02 to 1.09, 0.04 to 1.45 | | | | extracted, bench clockpath |
| frozen dcc_code at 45% and 55% (nominal) | | 180, 77 | 187, 70 | 186, 71 | 175, 82 | logic on transistors, bench clockpath |
| detector error over 8 samples (ps) | at most 2 | 0.02 to 0.10 | | | | schematic, bench detector |
| mux block alone, even/odd UI at main (ps) | at most 0.3 | 0.179 | 0.150 | 0.162 | 0.179 | extracted, bench mux |
| mux block clock slope at main's clock bases (mV/ps) | at least 20 | 25.1 | 21.5 | 21.7 | 28.6 | extracted, bench mux |
| mux block supply (mA) | 20 at typ (budget) | 19.76 | 18.90 | 17.92 | 20.61 | extracted, bench mux |
| mux block npn Vce, lowest and highest (V) | 0.4 to 1.6 | 0.477, 1.240 | 0.424, 1.206 | 0.529, 1.293 | 0.523, 1.269 | extracted, bench mux |
| launch swing, FFE off (mVppd) | at least 650 | 830 | 898 | 766 | 743 | schematic, bench driver |
| de-emphasis at post code 44 (dB) | at least 9 | 10.13 | 10.12 | 10.12 | 10.14 | schematic, bench driver |
| largest de-emphasis step (dB) | at most 1.0 | 0.424 | 0.423 | 0.424 | 0.425 | schematic, bench driver |
| swing with tx_en low (mVppd) | | -1.5 | -1.8 | -1.4 | -1.3 | schematic, bench driver |
| twinax loss at 8 GHz (dB) | 13.8 to 14.2 | 14.00 | | | | macromodel, bench channel |
| logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | | logic in Icarus, bench logic |
| flow setup and hold slack, worst of slow and fast (ns) | at least 0, 0 | 0.385, 0.078 | | | | routed logic, bench flow |

The duty-cycle loop closes on transistors at every corner: the real logic runs its two searches
around the clock input, DCC buffer, clock tree, extracted mux block and detector, and leaves at
most 0.36 ps of even/odd mismatch at main without mismatch (slow, 45%) and 1.45 ps over the
kit's mismatch samples at typ (55%), against the 3 ps row. With mismatch the two searches end up
to 28 codes apart (sample 1 at 55%: 53 and 81), and their mean removes the detector's offset.

The FFE codes are chosen on the model's eye of 8b/10b traffic at 1e-12, the highest eye at
least 0.45 UI wide (doc/notes/model-code-choice.md). At slow the lane at the model's post 30
gives 144.1 mVppd, 94.3% of the best of the code scan (152.8 at post 34, `make code-scan` on
6773e4a, doc/code_scan.md, extracted), against the 95% aimed for; at typ the model's post 33
gives 99.6% of the best scanned. The model, given the bits the lane sent before the compared
ones, is within 0.1 to 3.8% of the transistor eye at the chosen codes.

The energy row is met at typ, where it is bound, and the 15 pJ/bit stretch is missed. Every npn
of the lane keeps 0.4 V of Vce or more at every corner, the lowest the main mux's data pair at
slow (0.417 V). The mux
block passes the kit's DRC and LVS (signoff/mux_block.toml). The logic goes through the kit's
stock OpenROAD flow with no route or antenna violation (doc/flow.md).

Four planted faults (tests/faults) each turn a passing row into a failing one in the faults
check of their configuration: the post4 group's tap switch drawn on the main tail
(model_eye_width), the post5 group's sink drawn with half its units (deemphasis_monotonic), bit 5
of ffe_post dropped at the logic's output (logic_bench) and lckn detoured over the main mux in
the layout (mux_ui_mismatch, with DRC and LVS clean).

The whole .ci/run took 47.1 minutes of wall time and 334.7 CPU minutes on 8 cores, against the
35 minutes and 240 CPU minutes that CI is given, most of it the 16 clock-path runs (503 to
973 CPU s each, 174 CPU minutes) and the four lanes (909 to 1,120 CPU s each with their
block runs). doc/ci_cost.md tables every run.

Longer runs are make targets outside CI (doc/long_runs.md). They, the bathtub (doc/bathtub.md)
and the margin scan (doc/margin_scan.md) were made with the codes of the earlier choice (post 39
to 44) and the pulses before the tail law, and have not been rerun.

Hand runs outside CI add these findings, which stay on signoff/pending until they are mended:

- The shift registers' select pairs sit at 0.24 to 0.37 V of Vce at every corner (`make
  startup-corners`, schematic), under the 0.4 V floor.
- The shift registers' load window (`make srload`, doc/srload_window.md, schematic) is positive
  at every locked and crossed corner, with a hold margin of 50 ps at fast against our target of
  100 ps each way.
- The DCC DAC reaches only 23.6 ps at the slowmos_fastpass_hot crossing (doc/crossed_corners.md).
- With wire resistance extracted, the drawn mux block gives 2.27 ps of even/odd UI at main at typ
  against its 0.3 ps row (`signoff sim signoff/mux_block.toml mux` with `parasitics = "rc"`),
  which its redraw must mend. Until then mux_clock_slope and mux_vce_floor are read on the
  capacitance-only netlist, where the block's clock port and the main mux's clock-pair bases are
  one node.

The far-end eye at typ (doc/eye_typ.png, extracted, from an earlier CI run with the earlier
codes; `make eye` remakes it), the far-end eye at slow against post code (extracted, earlier
codes), the mux block's layout, and the duty-cycle training of the logic around the model at
slow (`make training-trace`, model):

![far-end eye at typ](doc/eye_typ.png)

![far-end eye against post code at slow](doc/margin_scan_slow.png)

![mux block layout](doc/layout_mux_block.png)

![duty-cycle training at slow](doc/training_trace.png)

## Tools

The project needs ngspice 45 with its Icarus shim (d_cosim), Icarus Verilog, Magic, Netgen,
KLayout with its Python module (found through $PYTHON_EXE), Python 3.11 with the packages pinned
in requirements.txt (NumPy, SciPy, scikit-rf, Matplotlib, cocotb, pytest), the IHP SG13G2 kit
under $PDK_ROOT, and `signoff`, the sign-off command of this machine. `signoff run
signoff/mux_block.toml` checks the drawn mux block (DRC, LVS, extraction and its own bench), and
`signoff run signoff/casel.toml` runs every bench at every corner and holds each figure to the
specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that all that failed is on the pending list, signoff/pending, which CI prints. That list
also holds every part of the specification not built yet.

## Commands

Run the transistor lane at the typical corner, with its model and logic bring-up, and plot its
far-end eye (doc/eye_typ.png):

    make eye

Run the tests:

    make test

Both install the pinned Python packages first. `make signoff` runs the whole sign-off,
`make model-params` remakes the model's committed block parameters, `make bathtub-corners` the
model's bathtub at every corner (doc/bathtub.md), `make flow` the logic's OpenROAD flow,
`make lane-long` a lane of 1,000 bits (doc/long_runs.md), `make converter-duty` the clock converter table,
`make srload` the SR load window, `make startup-corners` the start-up runs and `make skew-sweep`
the SR-to-mux clock skew sweep.
