# First words of the lane after reset

The first lane runs sent three words of zeros before the first PRBS7 bit (bench/lane.py with the old word source, schematic, typ), and the lane counted them as compared bits. The word register and the gearbox both reset to zero, and until clk160 starts the gearbox sends the upper half of whatever the word register holds, so every load edge between the release and the second clk160 edge carried zeros.

The word path now leaves reset holding the first PRBS7 word in its word register and that word's lower half in the gearbox. At the first clk320 edge after rst_lane_n the gearbox launches the upper half, and the first clk160 edge registers the second word in time for the next edge, so the load edges carry PRBS7 from the release on. The release edge itself and the one after it both load the first lower half, because the gearbox's first launch only arrives after the second edge. Whether the TSPC loads on the release edge depends on the divider's load phase, so the lane may see that half twice. The lane compares against what it reads at the bridges, so a repeated half costs 50 UI of run and no error.

rst_lane_n comes from the lane's divider chain, which starts at 0 V, so it is low from time zero. The Icarus shim of d_cosim sets every input before the always blocks wait on it, so a reset low from time zero gives no falling edge and the flops stay unknown (the fault recorded for rst_n in the note on the word source's reset at start). The co-simulation top therefore holds both resets high for its first picosecond.

Runs that show it:

- `make logic-cosim` (tb/lane_cosim_tb.sv in Icarus, clk320 starting after the release as from the dividers): the release edge loads the first PRBS7 half, and the next 600 bits match x^7 + x^6 + 1 from seed 7'h7f with no error.
- A d_cosim deck with ideal clock and reset sources, kept outside the repository, ran the image from tools/build_vvp.sh in ngspice with both resets low from time zero. The release edge and the next loaded 11111110000001..., and the 550 bits from the second edge on matched PRBS7.
