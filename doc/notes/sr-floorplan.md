# Shift registers: floorplan, clock and load lines

Each CML shift register is one row of fifteen cells drawn as the mux block's cells are (layout/mux_block.tcl). A cell with four single-emitter columns at the 7.1 um pitch is 28.6 um wide (the kit's 3.35 um ring extent, 0.3 um to the edge and three pitches to the centre, mirrored), so the row is 429 um long and 49 um high. The cells run select 0, master 0, slave 0, select 1 and so on to slave 4, which drives q to the mux block from the row's end. Flop k's two latches sit either side of its centre, at 28.6 x (3k + 1.5) um (42.9, 128.7, 214.5, 300.3 and 386.1 um), so flop 2 lies at the centre of the row.

The even and odd rows lie one above the other. The clock tree's SR branch, the HBT divider and the two registers' clock follower pairs sit in a strip between them at the rows' centre, so each register's clock and ld arrive at its centre over a 40 um feed.

## Wires

The clock and ld lines follow the mux block's clock tracks: metal4, 0.3 um wide, the two sides of a pair 3.2 um apart, each line between its pair partner and a rail or track at the same spacing. The figures come from the kit's Magic extraction rules (libs.tech/magic/ihp-sg13g2-extract.tech, typical section) and agree with its ITF file (libs.tech/parasitics/itf/sg13g2_typ.itf, Metal4 RPSQ 0.088):

| figure | value |
|---|---|
| metal4 sheet resistance | 88 mohm/sq (73 and 103 at the low and high corners) |
| metal4 over metal3, area | 67.225 aF/um2 |
| metal4 over metal3, fringe | 49.537 aF/um each edge |
| metal4 sidewall | 49.526 aF/um over (spacing + 0.004 um) |
| line resistance, 0.3 um | 0.293 ohm/um |
| line to ground | 134.7 aF/um (20.2 area, 99.1 fringe, 15.5 to the neighbour on the outer side) |
| line to its pair partner | 15.5 aF/um |

Every line is taken over dense metal3 of the cells along its whole length, the larger of the kit's cases. Over bare substrate the area and fringe terms would give 61 aF/um instead of 119. The drawn mux block's local clock came to 0.145 fF/um with its taps, against 0.135 fF/um here.

| wire | layer, width | length | R | C to ground | C to partner | model |
|---|---|---|---|---|---|---|
| clock line, one side, per register | metal4, 0.3 um | 429 um | 125.8 ohm end to end, 62.9 ohm centre to end | 57.8 fF | 6.6 fF | four sections of 85.8 um (25.2 ohm, 11.56 fF, 1.33 fF), nodes at the five flops, the end stubs lumped at flops 0 and 4 |
| ld line, one side, per register | metal4, 0.3 um | 343 um (select 0 to select 4) | 100.7 ohm end to end, 50.4 ohm from select 2 | 46.2 fF | 5.3 fF | four sections of 85.8 um, nodes at the five selects, fed at select 2 |
| clock feed, one side, per register | metal4, 0.3 um | 40 um | 11.7 ohm | 5.4 fF | 0.6 fF, left out | one pi section in spice/lane.sp |
| ld feed, one side, per register | metal4, 0.3 um | 40 um | 11.7 ohm | 5.4 fF | 0.6 fF, left out | one pi section in spice/lane.sp |
| slave k to select k + 1 | metal3, 0.4 um | about 29 um | 6 ohm, left out | 4 fF | | one capacitor |

Each pi section puts half its capacitance at either end, and the ladder's nodes are the points where the bases tap the line. An 85.8 um section alone has an RC product of 0.29 ps. With the bases on it, the clock at flops 0 and 4 lags the clock at the followers by 2.3 ps at typ (make sr-lag CORNER=typ on b74400f).

Flop 0's shift pair used to take q, a ring that would run the row's whole length and put about 55 fF on q, where the mux block takes E0 or O0. Flop 0 now takes d4 on both of its select pairs. The bit it shifts in was always overwritten by the next load before it reached q.

## Clock followers

Each register has its own follower pair (npn13G2 Nx=2, 2 mA a side, 360 ohm rppd to a 2 mA sg13_lv sink) at the centre of its row, inside spice/cml_sr5.sp. It drives ten latch clock bases (Nx=1, 1 mA tails) a side through the line. The clock tree's SR branch ends at the collectors of its third stage (250 ohm, C level), which now carry only the two follower pairs' bases and the divider followers. The tree's shared 3 mA follower pair is gone, so the lane draws 2 mA more from vcc for the SR clock (8 mA against 6 mA).

## Load the ld follower sees

The ld followers are those of the HBT divider (spice/div5_hbt.sp, xqfp and xqfn, Nx=1, 0.8 mA). Each side of ld now carries:

| part | load |
|---|---|
| bases | ten select lower-pair bases (xload or xshift of each select, npn13G2 Nx=1 at 1 mA), five a register |
| feeds | two of 40 um, 11.7 ohm and 5.4 fF each |
| register lines | two of 343 um fed at select 2, 50.4 ohm to each end, 46.2 fF to ground and 5.3 fF to the other side each |
| in all | 103.2 fF to ground and 11.8 fF to the other side, against the 50 fF that the lumped estimates gave |

The farthest select base sits 62.1 ohm from the follower's emitter (feed plus half a line).

## Clock-path benches

The clock-path loop bench (bench/clockpath_loop.sp), the model's clock-path bench (bench/model_clockpath.sp) and the DAC bench (bench/clockpath.sp) loaded the tree's SR output with ten lower-pair copies of two emitters under cascodes and 40 fF a side. They now carry the lane's two feeds and two copies of a register's clock input: the follower pair, the clock line as in spice/cml_sr5.sp, and at each flop's tap one pair of two emitters (both latches' clock devices) under one npn whose base sits at vcc, which stands for the latches' upper pairs. (See the note on the clock-path load's Vce for a first copy that failed.)

The loop bench with the schematic cells has 191 npn13G2 instead of 199, 106 sg13_lv_nmos instead of 104, 109 rppd instead of 107, the same 51 plain resistors and 91 capacitors instead of 57 (counted from the deck and its cells).

## Runs

Every run below used the schematic of every block but the mux block, which was extracted with capacitance only (build/extracted/mux_block.spice). CPU times were taken on a machine shared with other runs.

| run | command | commit | corner | CPU s | figures |
|---|---|---|---|---|---|
| CML core, before | python3 bench/cmlcore_vce.py on the bench and netlists of 34e2ca8 | 34e2ca8 | typ | 170 | lowest SR Vce 0.295 V, no wrong bit, smallest sample 155 mV |
| CML core lag, before | bench/cmlcore.sp of 34e2ca8 by hand with a lag probe on its SR clock net | 34e2ca8 | typ | 154 | SR clock 18.7 ps behind the mux latch clock |
| CML core | python3 bench/cmlcore_vce.py FOLDER CORNER | b74400f | typ, slow, slow_cold, fast | 324, 241, 243, 360 | lowest SR Vce 0.510, 0.461, 0.555 and 0.548 V, no wrong bit (note on the Vce floor) |
| SR lag, before | bench/srlag.sp by hand on 34e2ca8's lane, clock tree and registers, probes on cksr, twice | 34e2ca8 | typ | 223, 223 | 17.9 ps, 22.6 mV/ps |
| SR lag, 75 fF trim | make sr-lag CORNER=typ | b74400f with the trim caps of 34e2ca8 | typ | 226 | 22.3, 20.0 and 22.3 ps at flops 0, 2 and 4 |
| SR lag | make sr-lag CORNER=typ | b74400f | typ | 211 | 19.8, 17.5 and 19.8 ps, 19.4 mV/ps at flop 4 |
| SR lag at slow, slow_cold and fast, before and after | make sr-lag CORNER=..., and bench/srlag.sp by hand on 34e2ca8 | 5d0e925 and 34e2ca8 | slow, slow_cold, fast | 192, 192, 252 and 151, 209, 226 | 14.8 to 23.0 ps after, 15.4 to 20.7 ps before (note on the SR clock lag) |
| clock path, first load copy | make clockpath CORNER=typ DUTY=0.45 (signoff sim, nominal) | b74400f | typ, 45% | 578 | codes 181, 181, 182, ui_mismatch_ps 0.432, 64 operating-area warnings in the bench's load copy |
| clock path | make clockpath CORNER=typ DUTY=0.45 (signoff sim, nominal) | 9563472 | typ, 45% | 604 | codes 181, 181, 182, ui_mismatch_ps 0.377, no warning, 130.5 ns simulated |
| start-up | make startup CORNER=slow (rst_n held) | b74400f | slow | 259 | every probed tail within 2% by 1.815 ns (the SR clock followers' sink by 1.739 ns), no operating-area warning, 111.8 mA from vcc |
| lane | lane.py's prepare_by_hand with the block runs one at a time, then ngspice -b bench/lane.sp in the folder and lane.py's figures on its output | b74400f | slow_cold | 528 (blocks and bring-up) and 891 (lane) | codes 173, 6, 32, no bit error in 276 compared, far-end eye 125.5 mVppd and 0.784 UI, first bit 0.424 ns, 16.34 pJ/bit, no operating-area warning |

The clock-path run of the last landing at typ and 45% gave the same codes, 0.20 ps of mismatch and 690 to 790 CPU s (CI of f8c646b). The mismatch moved by 0.18 ps at the same final code, well inside the 3 ps row, and the run is cheaper. The lane at slow_cold gave 0 errors in 276 bits, 128.1 mVppd, 0.792 UI and 16.09 pJ/bit before (CI of f8c646b). The 0.25 pJ/bit more is the 2 mA that the two follower pairs add to the tree's 6 mA. The SR clock's edge at the end of the line is slower than the shared follower's was at its output, 19.4 against 22.6 mV/ps from -120 to +120 mV at typ. The CML core bench samples more margin than before at typ all the same (166 against 155 mV). The start-up's latest tail at slow, 1.815 ns, compares with the 1.80 ns that doc/blocks.md gives for the same bench before. The new sinks put 320 um of gate width on vbn where the tree's pair had 240 um. The lane's block runs for the codes were made with the first clock-path load copy, whose resistor only matters during the ramp.

Not run: the skew sweep, the SR load window (bench/srload.sp, whose SR clock and ld now come through the lane's feeds), the start-up corners and any crossed corner.
