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
            ▲ clk320, clk160                      ▲ ck16, ld320                           ▲ ld, ck8 (SR)         ▲ ck8 (mux, leads by 20 ps)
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
  FFE codes that maximise it, and then brings the logic up in Icarus around that model: the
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

Every figure below comes from one clean-clone run of .ci/run on commit ca2c305 (2026-12-20:
`signoff run signoff/mux_block.toml`, SIGNOFF PASS, then `signoff run signoff/casel.toml`,
SIGNOFF OPEN with only the pending rows failing). The source column says what made each figure. "Extracted" means the mux block's
netlist as Magic extracted it from the drawn layout in the same run, with every other block as
its schematic; the model is the NumPy link model built from transistor block runs of the same
run.

| row | limit | typ | slow | slow_cold | fast | source |
|---|---|---|---|---|---|---|
| PRBS7 bit errors at the receiver pins | 0 | 0 | 0 | 0 | 0 | extracted, bench lane |
| PRBS7 bits compared | at least 254 | 276 | 276 | 276 | 277 | extracted, bench lane |
| far-end eye height (mVppd) | at least 70 at slow | 128.6 | 126.2 | 126.6 | 126.3 | extracted, bench lane |
| far-end eye width (UI) | at least 0.45 at slow | 0.784 | 0.760 | 0.800 | 0.808 | extracted, bench lane |
| first bit after the clk320 load edge (ns) | at most 2.0 (stretch 1.5) | 0.562 | 0.409 | 0.424 | 0.662 | extracted, bench lane |
| energy (pJ/bit) | at most 25 at typ (stretch 15) | 18.46 | 16.55 | 16.09 | 20.35 | extracted, bench lane |
| lane operating-area warnings after the supply ramp | 0 | 0 | 0 | 0 | 0 | extracted, bench lane |
| codes at ready: dcc_code, ffe_pre, ffe_post | | 183, 5, 43 | 178, 6, 44 | 177, 5, 41 | 186, 6, 39 | logic around the model, bench lane |
| model eye width at 1e-12 (UI) | at least 0.3 | 0.646 | 0.635 | 0.633 | 0.634 | model, bench lane |
| latency spread over 20 resets (UI) | 0 | 0 | 0 | 0 | 0 | logic around the model, bench lane |
| model against transistor PRBS7 eye height (%) | at most 20 | 9.3 | 9.0 | 10.3 | 10.7 | model and extracted, bench lane |
| lane CPU per simulated bit (s) | | 1.55 | 1.44 | 1.93 | 1.92 | bench lane |
| even/odd UI at main after the loop, 45% and 55% bench clock (ps) | at most 3 | 0.42, 0.16 | 0.09, 0.05 | 0.06, 0.03 | 0.54, 0.30 | extracted, bench clockpath |
| frozen dcc_code at 45% and 55% | | 183, 75 | 178, 79 | 175, 82 | 187, 70 | logic on transistors, bench clockpath |
| clock-path CPU a run, 45% and 55% (s) | | 1372, 1383 | 1327, 1289 | 1654, 1616 | 1664, 1721 | bench clockpath |
| mux block alone, even/odd UI at main (ps) | at most 0.3 | 0.181 | 0.149 | 0.164 | 0.181 | extracted, bench mux |
| mux block supply (mA) | 20 at typ (budget) | 19.76 | 18.90 | 17.92 | 20.61 | extracted, bench mux |
| mux block npn Vce, lowest and highest (V) | 0.4 to 1.6 | 0.477, 1.240 | 0.414, 1.206 | 0.528, 1.293 | 0.523, 1.269 | extracted, bench mux |
| launch swing, FFE off (mVppd) | at least 650 | 830 | 898 | 766 | 743 | schematic, bench driver |
| de-emphasis at post code 44 (dB) | at least 9 | 10.15 | 10.15 | 10.15 | 10.15 | schematic, bench driver |
| largest de-emphasis step (dB) | at most 1.0 | 0.425 | 0.424 | 0.425 | 0.426 | schematic, bench driver |
| swing with tx_en low (mVppd) | | -1.5 | -1.8 | -1.4 | -1.3 | schematic, bench driver |
| twinax loss at 8 GHz (dB) | 13.8 to 14.2 | 14.00 | | | | macromodel, bench channel |
| logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | | logic in Icarus, bench logic |

The duty-cycle loop closes on transistors at every corner: the real logic runs its two searches
around the clock input, DCC buffer, clock tree, extracted mux block and detector, and in that CI
run left at most 0.54 ps of even/odd mismatch at the main output (fast, 45%) against the 3 ps
row. With the kit's mismatch at typ it left up to 5.99 ps in one of signoff's four samples,
because the detector then averaged the levels of the mux block's local clock, and a level
offset ahead of its swap read as duty.

The detector now limits the tap behind the swap before its RC average, and decides within 0.8
to 1.2 ns of the strobe. Those rows in the table above come from the detector that averaged
levels. With the limiting detector, runs outside the clean-clone CI (`signoff sim` of the
clockpath and detector benches, extracted mux block, folders under build/limiter) gave:

| figure | typ | slow | slow_cold | fast | source |
|---|---|---|---|---|---|
| even/odd UI at main after the loop, 45% and 55% (ps) | 0.20, 0.20 | 0.45, 0.27 | 0.48, 0.05 | 0.26 at 45% | extracted, bench clockpath |
| the same over signoff's 4 mismatch samples, 45% and 55% (ps) | 0.32 to 0.69, 0.12 to 0.41 | | | | extracted, bench clockpath |
| frozen dcc_code at 45% (nominal) | 182 | | 176 | 186 | logic on transistors, bench clockpath |
| clock-path CPU a run (s) | 828 to 992 | 902 to 951 | 1,059 to 1,232 | 1,278 | bench clockpath |
| detector error over 8 samples (ps) | 0 to 0.14 | | | | schematic, bench detector |

The slow points and the 55% point at slow_cold come from the clean-clone CI run of 751a145,
which had not finished when this was written; the typ samples there repeated the figures above.
The 55% point at fast was not run with this detector. A decision now takes 10.5 ns in the bench instead of 17.5 ns, and a run simulates
183.9 ns instead of 300.75 ns (doc/clockpath.md).

The energy row is met at typ, where it is bound, and the 15 pJ/bit stretch is missed. The mux
block passes the kit's DRC and LVS (signoff/mux_block.toml). The logic goes through the kit's
stock OpenROAD flow with +0.385 ns of setup slack and +0.078 ns of hold slack, the worst of its
slow and fast corners with a 5% derate, and no route or antenna violation (`signoff sim
signoff/casel.toml flow` on a1f744a, outside the clean-clone CI, doc/flow.md).

Four planted faults (tests/faults) each turn a passing row into a failing one: the post4
group's tap switch drawn on the main tail (model_eye_width, 0.12 to 0.21 UI), the post5 group's
sink drawn with half its units (deemphasis_monotonic), bit 5 of ffe_post dropped at the logic's
output (logic_bench, 15 failures) and lckn detoured over the main mux in the layout
(mux_ui_mismatch, 0.52 to 0.67 ps, with DRC and LVS clean). The mux block's fault ran in
`signoff run signoff/mux_block.toml`; the other three were shown with `signoff sim` on patched
copies (build/faults), and the faults check of signoff/casel.toml has not yet finished a run.

The whole .ci/run of ca2c305 took 79.5 minutes of wall time on 8 cores, most of it the 16
clock-path runs of 21 to 29 CPU minutes each, ahead of the lane (1.44 to 1.93 CPU s per
simulated bit, 7,693 to 7,704 time points a corner).

Longer runs are make targets outside CI (doc/long_runs.md). The model's eye at 1e-12 is 0.631
to 0.645 UI at the four corners (`make bathtub-corners`, doc/bathtub.md, model).

Hand runs outside CI add these figures and findings:

- The far-end eye at slow against ffe_post (`make margin-scan`, doc/margin_scan.md, extracted):
  the logic, training around the model, chose post 44 and got 126 mVppd, while post 32 gives
  153 mVppd and post 36 gives 151. The model over-equalises at slow.
- The shift registers' load window (`make srload`, doc/srload_window.md, schematic) is positive
  at every locked and crossed corner, with a hold margin of 50 ps at fast against our target of
  100 ps each way.
- The shift registers' select pairs sit at 0.24 to 0.37 V of Vce at every corner (`make
  startup-corners`, schematic), under the 0.4 V floor that no warning counts.
- The DCC DAC reaches only 23.6 ps at the slowmos_fastpass_hot crossing (doc/crossed_corners.md).

These stay on signoff/pending as findings until they are mended.

The far-end eye at typ from the same CI run's lane (doc/eye_typ.png, extracted; `make eye`
remakes it), the far-end eye at slow against post code (extracted), the mux block's layout, and
the duty-cycle training of the logic around the model at slow (`make training-trace`, model,
made before the mux block was mended and drawn, not remade since):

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
