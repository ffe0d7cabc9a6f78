# Lane: lowest npn Vce

The locked row npn_vce_floor asks for 0.4 V of collector-emitter voltage on every npn13G2 of the lane, off devices included, from the end of the supply ramp to the end of the PRBS run at every corner. The lane bench prints it as lane.npn_vce_min_v, with the device and the time that set it and the lowest Vce of each block.

## Measurement

- Devices. bench/lane.py lists every npn13G2 under the lane instance through the hierarchy of the run folder's cells (cells_folded.spice), the mux block as extracted, and maps the lane's ports to the deck's nets from the xlane line of bench/lane.sp. There are 428 devices on 373 collector and emitter nets, 92 of them in the extracted mux block. Every block that the lane instantiates must be defined in the cells, so a block left out cannot drop its devices from the check.
- Vectors. The bench writes a .save line for each of those nets (vce_saves.spice), which the deck includes. After the run the deck writes every saved vector to an ASCII raw file (lane_vce.raw). The bench reads it and deletes it once the figure is taken.
- Interval. The figure is read from the end of the deck's supply ramp (ramp, 100 ps) to the bench clock's stop (clock_stop, 25.875 ns in a 30.5 ns run). From the clock stop on the lane stands still while the twinax carries the last bits, so that state is not part of the PRBS run.
- Failure. A block missing from the cells, a net without a waveform, a raw file that is missing or cannot be parsed, or a lane without npn leaves npn_vce_min_v unmeasured ("npn_vce_min_v not measured" with the reason), and the bench fails.
- Hand runs. `make lane-deck CORNER=...` writes the list as well. `python3 bench/lane.py deck build/lane/hand/CORNER` then runs only the deck and prints the lane's figures without the model.

Saving the 373 nets did not change the time points or iterations of a 4 ns piece (see the note on the lane's CPU time). Reading the raw file costs about 4 CPU s, and the whole measurement of a run about 6 CPU s beside the 667 CPU s of ngspice at slow, under 1%.

## Runs at slow

Both runs are `make lane-deck CORNER=slow`, then `python3 bench/lane.py deck build/lane/hand/slow`, with the codes that the logic reached around the slow model (dcc_code 176, ffe_pre 5, ffe_post 31), the mux block extracted and every other block schematic. The second run re-prepared the same folder with the same codes after the divider's follower changed, without a new model bench.

| figure | commit 0215547 | commit 4f0068a |
|---|---|---|
| bit errors, bits compared | 0, 276 | 0, 276 |
| eye height, width | 146.877 mV, 0.768 UI | 146.858 mV, 0.768 UI |
| first bit | 0.4098 ns | 0.4098 ns |
| energy | 16.54 pJ/bit | 16.86 pJ/bit |
| operating-area warnings | 0 | 0 |
| lane.npn_vce_min_v | -0.079 V | -0.078 V |
| device that sets it | xdetector.xstraightb at 0.100 ns | xdetector.xstraightb at 0.100 ns |
| time points, Newton iterations | 7,685, 31,049 | 7,685, 31,075 |
| ngspice CPU (lane_cpu_s) | 667 s | 709 s |
| CPU of the whole command | 673 s | 716 s |

The second run printed the lowest Vce of each block as well, over the same interval:

| block | lowest Vce | device | at |
|---|---|---|---|
| detector | -0.078 V | xstraightb | 0.100 ns |
| odd shift register | 0.262 V | xselect0.xparallelp | 16.268 ns |
| even shift register | 0.264 V | xselect0.xparalleln | 22.518 ns |
| mux block | 0.406 V | xprecursor_xap | 8.226 ns |
| HBT divider | 0.431 V | xqs4h2 | 23.606 ns |
| reset synchroniser | 0.447 V | xqs2h2 | 16.604 ns |
| clock tree | 0.482 V | xqc1 | 22.102 ns |
| driver | 0.503 V | xqpren | 9.614 ns |

Every other block keeps 0.518 V or more. The energy rose by 0.32 pJ/bit with the divider's 2 mA ld followers, close to the 0.36 pJ/bit (2.4 mA from 2.375 V) they add at slow.

The row therefore fails at slow on two causes that lie outside the divider and the reset synchroniser. The detector limiter's input pairs start with their collectors well below their emitters at the end of the supply ramp and stay under 0.4 V until 0.31 to 0.47 ns into the run at the four corners (start-up bench, commit 1140357, schematic). The shift registers' select pairs dip to 0.26 V in traffic, which their own mend on branch srclock addresses. With that branch's registers and this branch's divider, the start-up bench at typ left only the detector under 0.4 V (see the note on the ld followers).

## The lane with the shift registers of branch srclock

To see what is left once the registers are mended, we merged srclock (commit 5d0e925) into this branch (commit 9a25e83) in a scratch clone and ran the same two steps at slow there. The logic reached dcc_code 176, ffe_pre 7 and ffe_post 31 around that model (block runs 176.0 CPU s, residual run 12.0 CPU s). The lane carried PRBS7 with no error in 276 bits, an eye of 148.653 mV and 0.768 UI, the first bit 0.4096 ns after its load edge, 17.14 pJ/bit and no operating-area warning, in 7,686 time points, 30,573 iterations and 689 CPU s of ngspice (692 CPU s in all). lane.npn_vce_min_v was -0.079 V, again xdetector.xstraightb at 0.100 ns. Every other block kept 0.4 V:

| block | lowest Vce | device |
|---|---|---|
| mux block | 0.411 V | xmain_xbp |
| HBT divider | 0.434 V | xqm4g0 |
| reset synchroniser | 0.452 V | xqs2h2 |
| shift registers | 0.464 V | xmaster0.xdatan |
| clock tree | 0.490 V | xqc2 |

The model bench of the first hand run on this branch took 198.1 CPU s of block runs and 12.9 CPU s for the residual DCD, and the logic's bring-up was not timed.

## Every corner on the merged blocks

With the shift registers, divider, reset synchroniser and detector all mended, the lane bench ran at each locked corner in a clean clone (`make lane CORNER=...`, the mux block extracted and every other block schematic). typ, slow and slow_cold ran on 747a4af. At fast that commit stopped in the model's clock block run, whose operating point KLU no longer found (see the note on the model block runs), so fast ran on cb8d8f4, which moved that deck to Sparse and changed nothing in the lane's cells.

| corner | lane.npn_vce_min_v | device that sets it | lowest in the shift registers, divider, reset synchroniser, detector | bits, errors | eye | energy | CPU of the command |
|---|---|---|---|---|---|---|---|
| typ | 0.471 V | xmux.xmain_xbp at 23.264 ns | 0.515, 0.490, 0.499, 0.771 V | 274, 0 | 138.7 mVppd, 0.776 UI | 19.27 pJ/bit | 843 s |
| slow | 0.416 V | xmux.xmain_xbp at 23.406 ns | 0.464, 0.435, 0.451, 0.620 V | 276, 0 | 144.1 mVppd, 0.752 UI | 17.24 pJ/bit | 824 s |
| slow_cold | 0.513 V | xsrodd.xslave4.xdatan at 0.100 ns | 0.513, 0.527, 0.540, 0.726 V | 274, 0 | 124.7 mVppd, 0.768 UI | 16.74 pJ/bit | 969 s |
| fast | 0.500 V | xmux.xcascp at 0.920 ns | 0.552, 0.526, 0.535, 0.846 V | 274, 0 | 124.0 mVppd, 0.800 UI | 21.28 pJ/bit | 962 s |

Every corner keeps 0.4 V, so npn_vce_floor is met on these netlists. The lowest figure is the main mux's data pair at slow, 16 mV above the floor, in the mux block as it is drawn today. The redraw of the block must keep it.
