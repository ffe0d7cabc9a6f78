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
| strobe, swap | in | CMOS 1.2 V | dcd_strobe and dcd_swap of the duty-cycle loop |
| decision | out | CMOS 1.2 V | dcd_decision, valid while strobe is high; one when the local clock's averaged high half is longer (swap low) |
| padp, padn | out | CML at the pad | line driver, kit ESD diodes, 200 fF per pad |
| clk320, clk160 | out | CMOS 1.2 V | logic clocks from the lane's dividers |
| rst_lane_n | out | CMOS 1.2 V | rst_n after the divider chain, for the logic's word path |
| iref | in | 100 uA | bias reference |
| vbn | out | about 0.55 V | tail bias line, brought out for benches only |
| vcc, vdd, vss | | 2.5 V, 1.2 V, 0 V | supplies, 5% either way |

The logic (casel_logic) sits beside the lane on the same supplies. Its ports and the duty-cycle
loop are in doc/logic.md, and its registers and bring-up below.

## Registers

Writes take effect on the reg_clk edge at which reg_we is high. reg_rdata takes the addressed
register on the edge at which reg_re is high and holds it until the next read. The host must
leave three reg_clk cycles after releasing rst_n before its first access, because the register
block is still in reset until its synchroniser lets go.

| address | name | bits | access | reset | meaning |
|---|---|---|---|---|---|
| 0x00 | CONTROL | 0 start | RW | 0 | set by the host after it has written the FFE codes |
| 0x01 | MODE | 1:0 mode, 2 checker PRBS15 | RW | 0 | mode 0 PRBS7, 1 PRBS15, 2 encoder, 3 bypass; checker PRBS7 when bit 2 is low |
| 0x02 | FFE_POST | 5:0 | RW | 0 | a write above 44 stores 44 and sets CLAMP bit 0 |
| 0x03 | FFE_PRE | 3:0 | RW | 0 | a write above 15 stores 15 and sets CLAMP bit 1 |
| 0x04 | OFFSET_BOUND | 7:0 | RW | 80 | largest code difference of the two searches |
| 0x05 | SEARCH_WAIT | 15:0 | RW | 8 | clk160 cycles the DAC holds a code before each dcd_strobe |
| 0x06 | START_TIMEOUT | 15:0 | RW | 1000 | start-bit wait in units of 1024 reg_clk cycles (25.6 ms at reset) |
| 0x08 | STATUS | 0 ready, 1 error, 2 dac_saturated, 3 tx_en, 6:4 state, 11:8 cause | RO | 0 | |
| 0x09 | CLAMP | 0 post clamped, 1 pre clamped | RW1C | 0 | a one written clears the flag |
| 0x0a | DCC_CODE | 7:0 | RO | 0 | frozen code, valid once calibration has ended |
| 0x0b | DCC_SEARCHES | 7:0 a, 15:8 b | RO | 0 | end codes of the swap-low and swap-high searches |
| 0x0c | CHECKER_COUNT | 15:0 | RO, write clears | 0 | bit errors since lock, saturating |
| 0x0d | CHECKER_STATUS | 0 locked | RO | 0 | |

## Bring-up

After rst_n the logic waits for clk160, runs the two duty-cycle searches (dcd_swap low and high,
interleaved) and freezes their rounded mean as dcc_code, then waits for the host's start bit,
loads the FFE codes the host wrote, raises tx_en and then ready. The sequencer runs on reg_clk.
Every wait has a time-out that ends in the error state with a cause code, and from calibration
on a stopped clk160 ends in error with the no-clock cause.

| state | code | leaves when | time-out |
|---|---|---|---|
| clock wait | 0 | the watchdog has counted 8 activity ticks (about 1.6 us of clk160) | 1024 reg_clk cycles, no clock |
| calibrate | 1 | the loop is done and its result passes | 8 SEARCH_WAIT + 128 reg_clk cycles, calibration time-out |
| start wait | 2 | the start bit is set | START_TIMEOUT x 1024 reg_clk cycles, start time-out |
| load | 3 | next cycle; ffe_pre and ffe_post follow their registers from here on | |
| enable | 4 | next cycle, with tx_en high | |
| ready | 5 | | |
| error | 6 | only by reset; tx_en and ready go low | |

| cause | code | set when |
|---|---|---|
| none | 0 | |
| no clock | 1 | clk160 never started in the clock wait, or stopped later |
| calibration time-out | 2 | the loop did not finish in time |
| detector | 3 | the two searches ended more than OFFSET_BOUND codes apart |
| DAC saturated | 4 | a search ended at code 0 or 255 |
| start time-out | 5 | the host never set the start bit |

A stuck decision drives one search to 0 and the other to 255, so it ends as a detector error
with dac_saturated also set. The detector cause is checked before the saturated one.

The watchdog divides clk160 by 64 in its own domain and passes the top bit through a two-flop
synchroniser to reg_clk. Each change is a tick. After the clock has been seen running, 32
reg_clk cycles (800 ns) without a tick set the stopped flag.

At the chip's clocks (clk160 at 6.25 ns, reg_clk at 40 MHz) and the reset values the time-outs are
25.6 us for the clock wait, 4.8 us for the calibration and 25.6 ms for the start bit.

The word path sends PRBS7 from its first word after rst_lane_n. The trace below comes from the
logic in Icarus around the model at slow with a 45% bench clock (`make training-trace`, model,
not transistors).

![duty-cycle training at slow](training_trace.png)

## Results

Every figure below comes from one clean-clone run of .ci/run on commit 95d0e3a (2026-12-22,
signoff/mux_block.toml and signoff/casel.toml both SIGNOFF PASS). "Extracted" means the mux block's netlist extracted from its layout
in the same run (capacitance only), with every other block as its schematic.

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

With the kit's mismatch at typ the two searches end up to 28 codes apart, and their mean leaves
at most 1.45 ps at main. The detector draws 0.14 to 0.15 mA at typ. doc/clockpath.md has the
runs and the residual budget term by term.

The longer runs below, the bathtub and the margin scan were made with the codes of the earlier
code choice (post 39 to 44) and the tap pulses before the tail law, and have not been rerun.

A lane of 1,068 PRBS7 bits ran without error at typ and at slow (`make lane-long`, extracted):
128.3 and 125.6 mVppd of far-end eye, 0.776 and 0.760 UI, 18.45 and 16.58 pJ/bit.

The logic's routed layout from the stock OpenROAD flow (`make flow`, doc/flow.md). The flow of
the same CI run left +0.385 ns of setup slack and +0.078 ns of hold slack at its slow and fast
corners with a 5% derate, and no route or antenna violation. The picture is from an earlier
`make flow`, before the present utilisation and layer adjustment:

![routed logic](flow_routed.png)

The far-end eye at typ (eye_typ.png, from the transistor lane at typ of the clean-clone CI run of ca2c305 with post 43, mux block extracted; `make eye` remakes it):

![far-end eye at typ](eye_typ.png)

The model's bathtub at slow (`make bathtub-corners`, doc/bathtub.md, model from transistor block
runs with the mux block extracted, with the codes the model picks and 0.5 ps rms random jitter;
an estimate, not a measured rate). The eye width at 1e-12 is 0.631 to 0.645 UI at the four corners:

![bathtub at slow](bathtub_slow.png)

The far-end eye at slow against ffe_post (`make margin-scan`, doc/margin_scan.md, transistor lane
with the mux block extracted):

![far-end eye against post code](margin_scan_slow.png)

The codes that the model now chooses are run against their neighbours in doc/code_scan.md
(`make code-scan` on 6773e4a, transistor lane with the mux block extracted): at typ the model's
post 33 gives 99.6% of the lane's best scanned eye, and at slow its post 30 gives 94.3%.

The twinax macromodel's loss (`make channel`, model/channel.py):

![twinax loss](channel_loss.png)

## Mux block layout

The mux block is drawn in Magic by layout/mux_block.tcl (`make layout`, about 2 s) from the kit's
npn13G2 cells, rppd resistors and sg13_lv tails, as one row of cells under a routing channel,
472.4 um by 75.6 um (35,713 um2). The clock pairs, the twenty emitters a side of the main mux's
clock pair and both inputs of each mux are drawn as mirror images, and the local clock crosses
over at the centre of the main mux. signoff/mux_block.toml runs the kit's DRC and LVS on it and
extracts it (capacitance only), and every bench of both configurations simulates that netlist.

| net | extracted wiring (fF) | estimate before layout (fF) |
|---|---|---|
| local clock lckp, lckn | 68.4, 68.0 (9.5 between them) | 20 |
| main output | 14.1, 13.5 | 5 |
| latch outputs to the muxes | 16.9 to 34.5 | 5 |

The wiring figures come from `signoff extract signoff/mux_block.toml mux_block` on the committed
script. The extracted clock slope at the main clock pair is 21.5 to 28.7 mV/ps (schematic 27.4 to
39.8), above the 20 mV/ps the loop's budget assumes. The clock's 470 um of 0.3 um metal4 carries
about 140 ohm that no netlist holds (finding_mux_clock_wire_r in signoff/pending).

![mux block layout](layout_mux_block.png)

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
protection. Triple-voted registers and an on-chip PLL are later work.
