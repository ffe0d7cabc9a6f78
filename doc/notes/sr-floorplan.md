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

Every line is taken over dense metal3 of the cells along its whole length, which is the larger of the kit's two cases (over substrate it would be 61 aF/um). The drawn mux block's local clock came to 0.145 fF/um with its taps, against 0.135 fF/um here.

| wire | layer, width | length | R | C to ground | C to partner | model |
|---|---|---|---|---|---|---|
| clock line, one side, per register | metal4, 0.3 um | 429 um | 125.8 ohm end to end, 62.9 ohm centre to end | 57.8 fF | 6.6 fF | four sections of 85.8 um (25.2 ohm, 11.56 fF, 1.33 fF), nodes at the five flops, the end stubs lumped at flops 0 and 4 |
| ld line, one side, per register | metal4, 0.3 um | 343 um (select 0 to select 4) | 100.7 ohm end to end, 50.4 ohm from select 2 | 46.2 fF | 5.3 fF | four sections of 85.8 um, nodes at the five selects, fed at select 2 |
| clock feed, one side, per register | metal4, 0.3 um | 40 um | 11.7 ohm | 5.4 fF | 0.6 fF, left out | one pi section in spice/lane.sp |
| ld feed, one side, per register | metal4, 0.3 um | 40 um | 11.7 ohm | 5.4 fF | 0.6 fF, left out | one pi section in spice/lane.sp |
| slave k to select k + 1 | metal3, 0.4 um | about 29 um | 6 ohm, left out | 4 fF | | one capacitor |

Each pi section puts half its capacitance at either end. An 85.8 um section has an RC product of 0.29 ps and the whole clock line, fed at its centre, an Elmore delay under 2 ps to its ends with the bases on it, so two sections from the centre to each end are enough.

The first register fed flop 0's shift pair from q, a ring that would run the row's whole length and put about 55 fF on q, where the mux block takes E0 or O0. Flop 0 now takes d4 on both of its select pairs. The bit it shifts in was always overwritten by the next load before it reached q.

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
