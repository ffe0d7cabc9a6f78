# Lane operating point and start-up

No operating point of the whole lane converges. Newton iteration, gmin stepping, source stepping and the transient operating point all failed in the first lane runs, with the trouble reported in the clock input pair and a nan in the npn13G2 self-heating node. Options that widen the stepping (more gmin steps, more source steps, a smaller gmin) did not help at typ. The lane bench therefore starts from zero with uic and ramps vcc and vdd over 100 ps.

## Bias start

The first bias block took about 200 ns to charge the 35 pF of tail gates on vbn, so the first lane bench precharged vbn through an hv switch, which left vbn about 30 mV low as it opened (see the note "Three start-up faults of the first lane").

The bias block now has its own start-up path, and the bench precharge has been removed. Without it vbn reaches 0.537 V at 0.5 ns and 0.544 V at 1.5 ns, within 2 mV of the block's operating point (0.545 V), and reset is released at 2 ns (run build/lane/n1_noprecharge_3n, typ, schematic, 3 ns, and an operating point of the bias block alone).

## Pad common mode at start-up

The twinax model's T lines used to start from zero under uic, so both pads sat near 1.1 V until the common-mode wave returned from the open far end, 9.4 ns after the supply ramp, and settled at 2.0 to 2.1 V (runs build/lane/f7b_probe and build/lane/g0_default_28n, typ). Until then the driver's taps ran saturated (xqpren at 2.8 ns: base 1.88 V, collector 1.22 V). Counting every PRBS7 bit, run g0 gave a far-end eye of 48.6 mV, set by bits sent while the pads were low, against 107.1 mV for the bits sent after they settled, so the bench then compared only the bits that left the pad after its common mode had settled.

The channel subcircuit now takes its starting level from a parameter, common, and model/channel.py writes every state of it at the DC state of the line with both wires at that level and the far end open to the common mode. The T lines get `ic` from it, and so do the state capacitors of the fitted port networks, whose slowest pole (18 Mrad/s, 55 ns) would otherwise drift for the whole run. Without uic the operating point sets them, so the channel's other benches are unchanged. The lane deck sets common to vcc - 0.5 V (half the driver's 18 mA in each 55 ohm load at typ) and starts the far-end pins there with `.ic`. A deck of the channel alone, started at 2 V and driven at 2 V through 50 ohm per wire, stays within 7 mV of 2 V for 30 ns, which is the 56 uA per volt that the fit leaks at DC. With the state capacitors left at zero it moved by 2 V (tests/test_channel.py holds both cases).

In the first typ run of the lane deck with this start (build/integration/s0_start_typ_12n, schematic) the pads' common mode was 2.03 V from 1 ns on and 2.05 V over the PRBS run, so the start level is 20 to 50 mV low at typ. At slow_cold the pads sat at 1.93 V against a start of 1.875 V (build/integration/dead_slow_cold_9n). Those errors launch common-mode waves of a few tens of mV, which the differential eye does not see.

One excursion is left. The near-end pads charge from 0 V to the line's level through the bond wires in the first 0.2 ns, and the charge they take leaves as a short negative wave that returns from the far end at 9.6 ns, where the pads' common mode dips to 1.84 V for about 0.1 ns. The bench's old settling measure read this as the pads settling at 9.6 ns and would have left out 20 bits. Over the whole typ run (build/integration/w_4p_trtol7_30n) the far-end eye was 128.45 mV and 0.80 UI with and without those bits, and the pad eye 148.7 mV with and without them, so the dip does not touch the compared bits. The settling measure has been removed, and every PRBS7 bit from the first load edge on is compared. The bench prints the pads' mean common mode over the PRBS run as pads_common_v.
