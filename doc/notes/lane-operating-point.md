# Lane operating point and start-up

No operating point of the whole lane converges. Newton iteration, gmin stepping, source stepping and the transient operating point all failed in the first lane runs, with the trouble reported in the clock input pair and a nan in the npn13G2 self-heating node. Options that widen the stepping (more gmin steps, more source steps, a smaller gmin) did not help at typ. The lane bench therefore starts from zero with uic and ramps vcc and vdd over 100 ps.

## Bias start

The first bias block took about 200 ns to charge the 35 pF of tail gates on vbn, so the first lane bench precharged vbn through an hv switch, which left vbn about 30 mV low as it opened (see the note "Three start-up faults of the first lane").

The bias block now has its own start-up path, and the bench precharge has been removed. Without it vbn reaches 0.537 V at 0.5 ns and 0.544 V at 1.5 ns, within 2 mV of the block's operating point (0.545 V), and reset is released at 2 ns (run build/lane/n1_noprecharge_3n, typ, schematic, 3 ns, and an operating point of the bias block alone).

## Pad common mode at start-up

The twinax model's T lines start from zero under uic, so both pads sit near 1.1 V until the common-mode wave returns from the open far end, 9.4 ns after the supply ramp, and settle at 2.0 to 2.1 V (runs build/lane/f7b_probe and build/lane/g0_default_28n, typ). Until then the driver's taps run saturated (xqpren at 2.8 ns: base 1.88 V, collector 1.22 V).

Counting every PRBS7 bit, run g0 gave a far-end eye of 48.6 mV, set by bits sent while the pads were low, against 107.1 mV for the bits sent after they settled. The bench now compares only the bits that leave the pad after its common mode has settled, and its energy window starts with them (doc/notes/lane-run-length.md). This lengthens the run by about 2 ns.

Started at the pads' common mode (the `ic` of each T line, 2.05 V on each conductor), the T lines bring the pads to their level by 0.2 ns (run build/lane/k0_lineic_klu_trtol7_tmax5_12n, with a copy of the channel model changed for that run only). The channel model should take that initial state from a parameter of its subcircuit, which belongs to the channel model and is not done yet. The same run shows that the saturated taps are not what makes the driver's pre tap fail at longer time steps (doc/notes/lane-cpu.md).
