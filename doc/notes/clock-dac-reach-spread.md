# DCC DAC reach over the corners

bench/clockpath.sp loaded the mux branch with a copy of the mux block's clock buffer as it stood before the block was mended, with seven lower pairs as its latches. Its end points put the DAC's reach at 23.57 ps at slowmos_fastpass_hot, under the 25 ps that the loop's range allows for. The bench now drives the extracted mux block itself, with the predrivers and the detector after it and the lane's wire on every branch, as bench/clockpath_loop.sp does.

With that load the committed DAC reaches further, but its reach still follows rppd and cap_cmim. The crossings move by the DAC current times the 150 ohm tap times the load capacitance over the tail current, and every one of those currents was a copy of vbn. The end points (`python3 bench/dac_sweep.py ends FOLDER CORNER`, schematic with the mux block extracted, bench of commit 762ccd1, DAC of 34e2ca8):

| corner | code 0 (ps) | code 128 (ps) | code 255 (ps) | CPU (s) |
|---|---|---|---|---|
| typ | -36.71 | -0.09 | +36.37 | 387 |
| slow | -40.42 | -0.09 | +39.99 | 366 |
| slowmos_fastpass_hot | -27.68 | -0.05 | +27.44 | 381 |
| slowmos_fastpass_cold | -28.92 | -0.01 | +28.68 | 495 |

The reach at slow is 1.46 times that at slowmos_fastpass_hot. The largest step at slow was 0.367 ps over a range of 71.6 ps before, so the range of 80.4 ps would put it near 0.41 ps, over the 0.375 ps of one code. Scaling the full scale alone cannot meet both ends, because 25 ps at slowmos_fastpass_hot and 0.375 ps a step at slow leave a ratio of 1.46 at most.

We first fed the 255 elements from a diode of 64 elements through an rppd resistor from vcc. That node carries about 2 pF of element gates and charges through the resistor alone until the diode turns on, so at slow code 0 read -15.08 ps and code 255 +24.83 ps, with codes still moving by 0.53 ps across a dwell (folder build/dac/mend1_slow).

The elements now take their gate from a bias block of their own inside the DCC buffer, whose reference current comes from vcc through 11.4 kohm of rppd instead of the chip's reference. That current falls as rppd rises, which takes the resistor's part out of the reach's spread, and the bias block's followers drive the gate line and start it. The tail and the rest of the buffer stay on vbn. At typ the reach is within 1% of what the vbn copies gave (36.70 against 36.37 ps), at slow it falls to 34.29 ps and at slowmos_fastpass_hot it stays at 27.41 ps, so the spread between those two is now 1.25. The end points of every corner on commit f9b1e68 are in doc/crossed_corners.md.

The loop's codes move with the DAC, so we ran the clock-path bench once at typ with the 45% bench clock on f9b1e68 (`make clockpath-hand CORNER=typ DUTY=0.45`, bench/clockpath_loop.sp with the mux block extracted, folder build/clockpath/hand/typ_0.45, 130.5 ns simulated, 618 CPU s for the whole target). Make was told to take the layout and its extraction as they were (`-o build/layout/mux_block.gds -o build/extracted/mux_block.spice`), because the checkout had made their sources look newer.

| DAC | straight code | swapped code | final code | ui_mismatch_ps | unsteady decisions |
|---|---|---|---|---|---|
| elements on vbn (doc/clockpath.md, `signoff sim signoff/casel.toml clockpath --corner typ --samples 4 --at duty=0.45` on 64631cc, nominal run) | 181 | 181 | 182 | 0.20 | 1 |
| elements on their own bias, f9b1e68 | 180 | 180 | 181 | 0.29 | 3 |

The loop settles one code lower and stays well inside the 3 ps of dcc_ui_mismatch. The other corners and the 55% clock were not run.

## Every code at slow on the DAC's own bias

With the elements on their own bias the slow range narrowed, so the step there was swept again on 747a4af (schematic, mux block extracted), the same way as before. The sweep with 0.5 ns at each code (`python3 bench/dac_sweep.py sweep build/hand/dac_slow slow --dwell 500p`, two runs side by side, 4,077 CPU s) runs from -35.90 to +35.55 ps and is monotonic. Twelve codes did not settle within their dwell (the first code of each run and the carries at 15, 31, 47, 63, 79, 95, 111, 127, 160, 192 and 224). Between the other codes every step rises by 0.261 to 0.321 ps (median 0.276 ps). Each carry was run again as three codes with 1.5 ns each (`bench/clockpath.sp` through bench/dac_sweep.py's run writer with sweep_codes=0, code_a to code_c the codes around the carry and dwell=1.5n, on 894f42b with the same cells, folders build/hand/carry_slow/codesN, eleven runs four at a time, 3,227 CPU s). Every reading settled within 0.004 ps, and the steps are:

| carry | steps (ps) |
|---|---|
| 14 to 16 | 0.258, 0.257 |
| 30 to 32 | 0.257, 0.257 |
| 46 to 48 | 0.256, 0.258 |
| 62 to 64 | 0.259, 0.255 |
| 78 to 80 | 0.258, 0.258 |
| 94 to 96 | 0.260, 0.260 |
| 110 to 112 | 0.263, 0.264 |
| 126 to 128 | 0.267, 0.267 |
| 158 to 160 | 0.279, 0.278 |
| 190 to 192 | 0.295, 0.292 |
| 222 to 224 | 0.324, 0.318 |

The DAC is monotonic at slow with a largest step of 0.324 ps (222 to 223) against 0.375 ps, from the schematic.
