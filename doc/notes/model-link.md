# Link model

The NumPy model in model/ stands for the lane in training, in the logic's bench and in the choice of the FFE codes. At each corner it takes its parameters from transistor runs of two block decks that it makes itself, through the corner's header and the netlist of every leaf cell. Nothing in it is fitted by hand.

| deck | blocks as transistors | what the model takes | runs a corner |
|---|---|---|---|
| bench/model_clockpath.sp | clock input, DCC buffer with the 8-bit DAC, clock tree, the mux block with its predriver followers, the other branches loaded by their input pairs | even minus odd UI (high minus low time) at the mux block's local clock, settled, at codes 0, 64, 192 and 255 and 50% duty, at code 192 and 45% and at code 64 and 55%; the clock's swing | 1 with the six cases in turn, plus one for the residual |
| bench/model_driver.sp | each tap's output mux, three predrivers, driver, pads, bond wires, twinax macromodel, far-end pads and receiver | pulse response of each tap at the receiver pins, pre 8 and post 22, and its tail law | 3 |

Each predriver is driven by a copy of its tap's output mux from the schematic mux block (the main mux for main, the tap mux for pre and post), with the select held and the data input pulsed from a latch-like source (250 ohm, 250 mV, 15 ps 20-80 edges). The extracted mux block is flat, so its output stage cannot be instanced alone, and the schematic has the same stage. The document on the model's block runs gives the tail law that carries each pulse beyond the run.

## Equations

With symbols b = +-1 and slot edges e_m, the receiver voltage is

    v(t) = sum over taps and slots m of d_tap,m [s_tap(t - e_m) - s_tap(t - e_m+1)]

where d_main,m = b_m, d_pre,m = b_m+1 and d_post,m = b_m-1. Each step response s_tap is the sum of its pulse response delayed by whole UI, scaled from the reference codes to the tap's units (main 128 - pre - post, pre, post). Beyond the run the step follows the tap's tail law to its final value, s(t) = final - R(t), where R(t) is the law's pulse summed at t + UI, t + 2 UI and on. The pre and post pulses come out negative from the transistors, because those pairs are cross-wired, and the model keeps their measured sign. With an even/odd mismatch D (high minus low time of the mux clock), even slots last 62.5 + D/2 ps and odd slots 62.5 - D/2 ps, so every other edge moves by D/2 and the eye narrows by D/2.

The clock path is `ClockPath` in model/clockpath.py: the skew against code interpolated linearly between the run codes, plus the share of the bench duty's high-minus-low time that reaches the mux clock. The detector is the architecture's until the transistor detector is characterised: the RC average gives swing/125 ps per ps of mismatch (2.55 mV/ps at the 319 mV measured at typ), the swap exchanges the inputs at the tap, and the offset sits behind the swap.

## Statistical eye

The eye is estimated at 1e-12 with 0.5 ps rms Gaussian random jitter on the sampling instant. No other noise is assumed. For every sampling phase the model builds the distribution of the intersymbol interference exactly over the bits that reach the sample (about 80 cursors, every pattern equally likely) on a voltage grid. The 4,000 bits before those reach the sample through the tail laws alone. Their cursors are each far below a grid step, so their sum is taken as a Gaussian of the same variance, which is slightly pessimistic at 1e-12 because the true sum is bounded. The error rate at a phase is that of a bit following a transition, on the worse side and for the worse of even and odd bits. This is the convention of jitter budgets (a transition density of one), so an ideal pulse loses exactly 2 x 7.03 x 0.5 ps of width. The jitter is then averaged in.

- Eye width is the span of phases about the best one whose error rate is at most 1e-12, with its edges placed on a 0.1 ps grid.
- Eye height is twice the level that a 1 falls below with probability 1e-12 at the middle of that span, over every pattern and the jitter.

This eye is the model_eye_width row's. With independent bits, runs of 20 to 40 equal bits are likelier than 1e-12, and they line the twinax's long tail up, so it is the conservative figure.

## Code choice

The lane carries 8b/10b, whose runs are at most 5 bits long and whose running sum of symbols never spans more than 6, so the codes are chosen on the eye of that traffic (model/traffic.py). The eye takes the data characters of the code with every byte equally likely, each character as its six-bit and four-bit sub-blocks. The six-bit sub-block leaves one of four contexts (the disparity after it, and whether the alternate D.x.A7 form follows), and the distribution of the sampled bit's distance from the threshold is carried through the sub-blocks that reach it, from either disparity and with the sampled bit at each of the ten places of its character. Each sub-block's sum is rounded to the voltage grid. The rate is per bit, so it counts every error of 8b/10b data, and the height and jitter are treated as in the statistical eye above.

Bits beyond the 24 characters followed and the 4,000 bits that reach the sample through the tail laws alone are not in the distribution. By parts, their sum is at most 3 times the total variation of their cursors (half the disparity span, with the cursors taken from zero and back to zero), and the eye is lowered by that bound. With the present pulses no character lies beyond the 24, and the far tails' bound is under 1 mV.

The choice is the pair of codes with the highest 8b/10b eye at 1e-12 among those at least 0.45 UI wide (the far-end width row). When none reaches 0.45 UI the widest is taken, and when none opens, the one nearest to opening. The search scores a grid of every third pre and fourth post code, then every code within two of the best on each axis, by the width of the worst-case 8b/10b eye (no jitter, every sequence) and the 1e-12 height at its middle. The six best are then scored on their eyes at 1e-12, with each edge found within 8 ps of the worst-case eye's edge. The search took 60 to 95 s of Python a corner on 34e2ca8 and 9 to 11 CPU s after it was vectorised with the same choice (see the note on the model code choice).

The choice is printed by the model bench and kept in code_choice.json in its run folder, with every pair scored. It is flagged when a code lies at either end of its range (pre 0 or 15, post 0 or 44), when no pair reaches 0.45 UI and when no pair opens the eye, and the model bench prints model_code_flags, the number of flags. The training trace (`make training-trace`) shows the codes and any flag. A choice that leaves the eye shut goes through the bring-up like any other, so the model bench prints an eye width of 0 for the model_eye_width row.

## PRBS eye

The PRBS eye for the comparison with the transistor lane uses bench/measure/eye.py on the model's waveform of the given bits, without random jitter, and compares only those bits. The bits the lane sent before them come first, and the line is taken as settled at the first of them.

## Latency

load_to_pad_ui is made from the divider's load phase and one measured delay. The shift registers load the streams that a load edge launches on 8 GHz edge 3 of the next c16 cycle, 16 UI after the c16 edge of the load. The main mux passes E0 from the falling mux clock, 42.5 ps later. The delay from the mux output to the pad is taken from the main tap's driver run (16 to 22 ps, about 17.0 UI in all). The c16 to ck16 and clk320 delays are not in the model, so the figure overstates the transistor latency by them.

## Model and lane benches

bench/lane.py serves both command benches. At the corner it runs these steps, and any step that fails stops the bench with its reason:

1. The two block decks above and the detector bench, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, with the detector run beside the others. The parameters are written to blocks/params.json in the run folder, and the bench prints the CPU time of these runs as block_cpu_s and that of the residual run of step 4 as residual_cpu_s.
2. The clock-path model's own balance code at the deck's 45% bench duty, and the DCD that the model predicts there. The model chooses its FFE codes with that DCD, because the transistor DCD at the logic's code is only known after the logic has run, and keeps the choice in code_choice.json.
3. The cocotb bring-up (tb/bringup.py): the logic in Icarus around the clock-path model, the model's codes written over the register bus, start set, and dcc_code, ffe_pre, ffe_post, tx_en, ready, error, dac_saturated and the cause read at ready. Then 20 resets at random release phases give latency_spread_ui. A bring-up that ends with ready low, error or dac_saturated set, or tx_en low stops the bench.
4. A transistor run of the clock path at the logic's dcc_code, whose DCD and the logic's ffe_pre and ffe_post give the statistical eye at 1e-12.

The model bench prints eye_width_ui and latency_spread_ui for its rows, with the codes at ready, the codes the model proposed and their 8b/10b eye, both DCDs, the eye height at 1e-12 and cpu_s. The lane bench prints the same figures with the eye under model_eye_width_ui and model_eye_height_mv, runs the transistor deck with the codes at ready, and then takes the model's PRBS7 eye over exactly the bits that its far-end eye compared, with the DCD of the transistor clock-path run.

The model's PRBS7 eye gets the history that the lane had. Before its first load edge the driver holds its streams' reset level, and the lane then loads the first PRBS7 word once before rst_lane_n rises and again at the first load edge after it, where the compared bits start. The lane bench reads the held level's side from the pad record in the last nanosecond before the first load edge and takes it as a run of that bit, then adds every word of the record loaded before the compared ones. A pad that does not sit steady on one side there (under 20 mV, or moving by more than its level) leaves model_error_pct not measured. model_error_pct is the difference of the two eye heights as a share of the transistor eye height. Word bit 0 rides on the even stream, which the mux passes while its clock is low, and the model's first slot, where the held bit sits, is a high-half slot, so every word bit 0 falls on a low-half slot and the DCD keeps its sign.

## Limits

- The driver is linear in its tap units and symmetric in the bits. Each tap's pulse is taken at pre 8 and post 22 and scaled.
- The pulse responses are kept to 9.3 ns into the run, about 68 UI after the main cursor, and the tail law carries them from there. The law's step stays within 0.13% of the final value of the fitted channel's step at typ, slow_cold and fast and within 1.16% at slow, and by the anchor 6.56% of the final value is still to come at 9.3 ns.
- The model is linear in the pulses. With the tail law, the 1-UI pulses of the limiting stages sum to 90 to 92% of the main tap's operating point with its input held high and to 88 to 90% of pre's and post's, so long runs of one bit settle higher on transistors than in the model.
- A rate from the model is an estimate, with the 0.5 ps rms random jitter as its only random term.

## Results

The present choice was run in the model benches of the code scan at slow and typ (`make code-scan` started on 840c54e, build/code_scan/CORNER/base) and of `signoff sim signoff/casel.toml lane --corner slow_cold` and `--corner fast` on 3c14d77 (build/signoff/part4_CORNER), all with the mux block extracted and the rest schematic. The lane's eye is that of its run at the model's codes, and the model's PRBS7 eye is taken over the same bits after the lane's own history.

| corner | codes at ready (dcc_code, pre, post) | DCD left (ps) | 8b/10b eye at 1e-12 (mV, UI) | independent-bit eye at 1e-12 (mV, UI) | lane eye (mVppd, UI) | model PRBS7 eye (mV) | model_error_pct | block runs (CPU s) |
|---|---|---|---|---|---|---|---|---|
| typ | 180, 7, 33 | +0.085 | 137.6, 0.719 | 96.3, 0.588 | 141.3, 0.784 | 132.3 | 6.37 | 207.8 |
| slow | 176, 5, 31 | -0.143 | 147.2, 0.705 | 95.0, 0.552 | 146.8, 0.768 | 146.1 | 0.46 | 231.4 |
| slow_cold | 174, 6, 32 | +0.139 | 127.4, 0.720 | 83.0, 0.566 | 128.1, 0.792 | 122.8 | 4.16 | 252.5 |
| fast | 183, 3, 36 | +0.060 | 122.1, 0.741 | 83.8, 0.613 | 124.9, 0.792 | 123.1 | 1.46 | 257.5 |

No choice was flagged. The code search took 60 to 95 s of Python a corner. The independent-bit eye is narrower than with the earlier choice at post 39 to 44 (0.633 to 0.646 UI), and stays above the 0.3 UI of model_eye_width. The tables below come from the earlier choice, which maximised the smaller of the width and height margins of the independent-bit eye.

The parameters come from `python3 model/blocks.py CORNER --jobs 2` (the command of `make model-params`, folders build/model/params/CORNER) and the figures from `python3 model/evaluate.py CORNER` (build/model/evaluate/CORNER), all on the schematic. The evaluation stands in for the logic at a 45% bench clock: it takes the code where the clock-path model balances, runs the clock path there as transistors for the DCD that is left, and chooses the codes with that DCD.

| corner | DCC code | DCD left (ps) | pre | post | eye width at 1e-12 (UI) | eye height at 1e-12 (mV) | PRBS7 eye, 254 bits (mV, UI) | block runs (CPU s) | residual run and model (CPU s) |
|---|---|---|---|---|---|---|---|---|---|
| typ | 194 | -0.05 | 5 | 44 | 0.654 | 101 | 119, 0.78 | 178 | 72 |
| slow | 192 | -0.05 | 6 | 44 | 0.617 | 98 | 117, 0.74 | 235 | 86 |
| slow_cold | 209 | -0.07 | 6 | 40 | 0.634 | 98 | 113, 0.78 | 190 | 88 |
| fast | 192 | +0.06 | 6 | 40 | 0.644 | 98 | 113, 0.79 | 198 | 83 |

The rates are estimates with 0.5 ps rms random jitter and no other noise. The PRBS7 eye has no random jitter. The block runs stay under 5 CPU minutes at every corner. The residual run adds 25 to 35 s, and the code search about 45 s of Python.

The post code sits at or near the top of its range. Maximising the width alone chose pre 11 and post 44 at slow, with 0.627 UI but only 68 mV at 1e-12 (84 mV in the PRBS7 eye), so we changed the measure to the smaller of the two margins.

Both benches were then run at typ through the lane script (`signoff sim signoff/casel.toml model --corner typ` and `... lane --corner typ`, folders build/signoff/casel.sim.model/spec/model/typ and build/signoff/casel.sim.lane/spec/lane/typ, schematic, blocks as they stood in the tree at the run). Both gave the same model figures:

| figure | value |
|---|---|
| model's balance code and predicted DCD | 184, -0.045 ps |
| codes proposed by the model | pre 4, post 44 |
| codes at ready | dcc_code 185, ffe_pre 4, ffe_post 44, tx_en 1 |
| DCD of the transistor clock path at code 185 | +0.210 ps |
| eye width at 1e-12 (model_eye_width row, at least 0.3 UI) | 0.648 UI |
| eye height at 1e-12 | 100.7 mV |
| latency spread over 20 resets (latency_repeat row, at most 0) | 0 UI |
| CPU of the model bench | 240 s (2 min 48 s wall) |

The lane bench's transistor run with those codes compared 276 PRBS7 bits with no error and gave a far-end eye of 128.4 mV and 0.80 UI. The model's PRBS7 eye over the same 276 bits, with the +0.210 ps DCD and no random jitter, was 118.4 mV and 0.80 UI, so model_error_pct was 7.8% against the 20% row. The rates are estimates with 0.5 ps rms random jitter and no other noise, and 276 bits prove no low error rate.

The figures of this section come from the earlier clock-path runs, which read the DAC skew 3.5 to 8% short and the residual 0.7 to 1.1 ps low (see the note on bias settling read as heat). The parameter files were remade with the single stepping run, and the document on the model's block runs compares both with reference runs at every corner.
