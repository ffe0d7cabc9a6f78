# CASEL datasheet

CASEL is a 16 Gb/s NRZ serialiser and line driver in IHP SG13G2. A 50-bit word at 320 MHz from
the logic is split over ten sg13_lv TSPC 5:1 registers, converted to CML, and serialised by two
npn13G2 5-bit shift registers on the 8 GHz half-rate clock. The mux block retimes their outputs
and gives the pre, main and post streams of a 3-tap FFE driver, which sums 128 units of 0.125 mA
into rsil back-termination loads drawn as 55 ohm.

Bit k of a 50-bit word leaves the pad k UI after the word's first bit. Each TSPC register m takes
word bits m, m+10, .. m+40. The even shift register sends streams 0, 2, .. 8 and the odd one
streams 1, 3, .. 9.

## Lane pins

| pin | dir | level | purpose |
|---|---|---|---|
| ckinp, ckinn | in | 8 GHz, about 600 mVppd, common mode near 0.9 vcc | half-rate clock, 100 ohm on chip |
| rst_n | in | CMOS 1.2 V | chip reset, asynchronous assert |
| w0 .. w49 | in | CMOS 1.2 V | word50 from the logic, loaded at the rising clk320 edge |
| c0 .. c7 | in | CMOS 1.2 V, static | DCC current DAC code (dcc_code), c7 the MSB, 128 balanced |
| pre0 .. pre3, post0 .. post5 | in | CMOS 1.2 V, static | FFE codes, pre 0 to 15, post 0 to 44 |
| tx_en | in | CMOS 1.2 V, static | driver enable; low opens every tail switch and both pads rest at vcc |
| strobe, swap | in | CMOS 1.2 V | dcd_strobe and dcd_swap of the duty-cycle loop, shifted to 2.5 V inside the detector |
| decision | out | CMOS 1.2 V | dcd_decision, valid while strobe is high; one when the local clock's averaged high half is longer (swap low) |
| padp, padn | out | CML at the pad | line driver, kit ESD diodes, 200 fF per pad |
| clk320, clk160 | out | CMOS 1.2 V | logic clocks from the lane's dividers |
| rst_lane_n | out | CMOS 1.2 V | rst_n after the divider chain, for the logic's word path |
| iref | in | 100 uA | bias reference |
| vbn | out | about 0.55 V | tail bias line, brought out for benches only |
| vcc, vdd, vss | | 2.5 V, 1.2 V, 0 V | supplies, 5% either way |

The logic (casel_logic) sits beside the lane on the same supplies. Its ports, registers, bring-up
sequence with its time-outs and cause codes, and the duty-cycle loop are in doc/logic.md.

## Bring-up

After rst_n the logic waits for clk160, runs the two duty-cycle searches (dcd_swap low and high,
interleaved) and freezes their rounded mean as dcc_code, then waits for the host's start bit,
loads the FFE codes the host wrote, raises tx_en and then ready. The word path sends PRBS7 from
its first word after rst_lane_n. The trace below comes from the logic in Icarus around the
model at slow with a 45% bench clock (`make training-trace`, model, not transistors).

![duty-cycle training at slow](training_trace.png)

## Results

Every figure below comes from one clean-clone run of .ci/run on commit ea9faba (2026-12-20,
`signoff run signoff/casel.toml`, verdict SIGNOFF OPEN with only the pending rows failing). The
source column says what made each figure: the schematic means transistors with no layout
extracted, the model means the NumPy link model built from transistor block runs of the same
CI run.

| row | limit | typ | slow | slow_cold | fast | source |
|---|---|---|---|---|---|---|
| PRBS7 bit errors at the receiver pins | 0 | 0 | 0 | 0 | 0 | schematic, bench lane |
| PRBS7 bits compared | at least 254 | 276 | 276 | 276 | 277 | schematic, bench lane |
| far-end eye height (mVppd) | at least 70 at slow | 126.8 | 123.2 | 124.8 | 123.5 | schematic, bench lane |
| far-end eye width (UI) | at least 0.45 at slow | 0.800 | 0.768 | 0.808 | 0.816 | schematic, bench lane |
| first bit after the clk320 load edge (ns) | at most 2.0 (stretch 1.5) | 0.555 | 0.400 | 0.416 | 0.657 | schematic, bench lane |
| energy (pJ/bit) | at most 25 at typ (stretch 15) | 18.84 | 16.90 | 16.41 | 20.75 | schematic, bench lane |
| lane operating-area warnings after the supply ramp | 0 | 0 | 0 | 0 | 0 | schematic, bench lane |
| codes at ready: dcc_code, ffe_pre, ffe_post | | 184, 5, 43 | 178, 6, 44 | 178, 5, 41 | 186, 6, 39 | logic around the model, bench lane |
| model eye width at 1e-12 (UI) | at least 0.3 | 0.647 | 0.635 | 0.633 | 0.634 | model, bench model |
| latency spread over 20 resets (UI) | 0 | 0 | 0 | 0 | 0 | logic around the model, bench model |
| model against transistor PRBS7 eye height (%) | at most 20 | 7.9 | 6.8 | 8.9 | 8.7 | model and schematic, bench lane |
| lane CPU per simulated bit (s) | | 1.06 | 1.00 | 1.26 | 1.33 | bench lane |
| launch swing, FFE off (mVppd) | at least 650 | 830 | 898 | 766 | 743 | schematic, bench driver |
| de-emphasis at post code 44 (dB) | at least 9 | 10.15 | 10.15 | 10.15 | 10.15 | schematic, bench driver |
| largest de-emphasis step (dB) | at most 1.0 | 0.425 | 0.424 | 0.425 | 0.426 | schematic, bench driver |
| de-emphasis at code 0 (dB) | at most 0.1 | 0.015 | 0.020 | 0.016 | 0.016 | schematic, bench driver |
| de-emphasis reversals | 0 | 0 | 0 | 0 | 0 | schematic, bench driver |
| driver operating-area warnings | 0 | 0 | 0 | 0 | 0 | schematic, bench driver |
| swing with tx_en low (mVppd) | | -1.5 | -1.8 | -1.4 | -1.3 | schematic, bench driver |
| twinax loss at 8 GHz (dB) | 13.8 to 14.2 | 14.00 | | | | macromodel, bench channel |
| logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | | logic in Icarus, bench logic |

The energy row is met at typ, where it is bound, and the 15 pJ/bit stretch is missed. The
far-end eye rows are met on the schematic; the specification binds them with the mux block
extracted, which waits for its layout. The duty-cycle loop is closed around the model only, so
dcc_ui_mismatch, dcc_ui_mismatch_samples and detector_error wait for the transistor detector and
clock-path bench, and the flow rows for the logic's OpenROAD flow (signoff/pending).

The whole .ci/run took 13.6 minutes of wall time on an otherwise idle 8-core machine; the lane,
the longest bench, took 653 to 792 CPU seconds of ngspice a corner. An earlier clean-clone run of
commit c02b291, with the same circuits and the same figures, took 29.0 minutes while eight other
ngspice runs shared the cores. The last clean-clone run, of commit 331c48b after a review of the
benches and readers, gave every figure above again to the last digit in 17.3 minutes; its lane
took the same 7,705 to 7,722 time points but 1.24 to 1.69 CPU s per bit, so CPU time on this
machine varies by about a quarter from run to run, and time points are the steadier measure.

The far-end eye at typ (eye_typ.png, from the transistor lane at typ, `make eye`, schematic):

![far-end eye at typ](eye_typ.png)

The model's bathtub at slow (`make bathtub`, model from transistor block runs, with the codes
the model picks and 0.5 ps rms random jitter):

![bathtub at slow](bathtub_slow.png)

The twinax macromodel's loss (`make channel`, model/channel.py):

![twinax loss](channel_loss.png)

## Changes from the 0.13 um design

The technique is the dual-phase serialiser of "A 3.2-Gbit/s serializer in 0.13 um CMOS for LHC
data readout" (section II.C): two 5-bit shift registers on the half-rate clock, a half-cycle latch
and a 2:1 mux. What changed, and why:

- The rate is five times higher, 16 Gb/s against 3.2 Gb/s, so the shift registers, latches and
  muxes are npn13G2 CML on 2.5 V instead of CMOS.
- The 0.13 um design took its 50% duty cycle from a divider of the VCO clock (section II.B). At
  16 Gb/s that divider would need a 16 GHz clock, so the 8 GHz clock comes from outside and a
  skew buffer with an 8-bit current DAC, set by the logic's duty-cycle loop, corrects its duty
  cycle.
- The driver has a 3-tap FFE (pre, main and post) because 1 m of twinax loses 14 dB at 8 GHz.
  The mux block gives all three taps at half rate from five latches and three muxes.
- The back-termination is rsil drawn as 55 ohm, to keep at least 650 mVppd at the fast, cold
  corner where rsil is lowest.
- The ten 1.6 Gb/s streams come from sg13_lv TSPC registers, and each passes a CMOS-to-CML
  converter before the 2.5 V shift registers.
- No PLL is on this slice yet.

The 0.13 um design was laid out with radiation-hardening rules and irradiated. CASEL claims no
radiation tolerance: it has had no such layout rules, no irradiation and no single-event upset
protection.
