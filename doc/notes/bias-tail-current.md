# Tail currents at nominal

The tails ran 5 to 17% above their nominal current, and the mux block's main mux 18% below it. An operating point of every vbn tail at the bias block's own vbn (0.552 V at typ), with the drain voltages of a 12 ns probe run of the typ lane with the bench precharge (build/bias/base_typ, schematic), gave the figures in the first column below.

Three effects add up.

- The reference diode sat at Vds = Vgs = 0.55 V, while most tails sit at 0.69 to 0.82 V. sg13_lv at l=0.5u gains about 2.3% per 0.1 V of drain near 0.75 V, so every tail at 0.75 V carried 5% more than the diode.
- The kit's sg13_lv model gives more current per micron to wider fingers. At the same gate and drain voltage a 5 um finger carries 3.4% more per micron than a 4 um finger, a 6 um finger 6.5%, an 8 um finger 12% and a 10 um finger 16% (operating points of single devices, typ). The reference is one 4 um finger, while the tails used fingers of 5 to 11 um.
- Follower sinks and the driver sit at 0.9 to 1.15 V of drain, and the converter tails at 0.31 V.

## Fix

- The bias reference now holds its finger's drain at 0.75 V (see the note on the bias start-up), so a 4 um finger at 0.75 V carries exactly iref.
- Every tail in the clock input, clock tree, reset synchroniser, CMOS-to-CML converters, mux block and predrivers is built from 4 um fingers, one finger for each 100 uA.
- The follower sinks of the clock tree, the mux block's clock followers and the predriver input followers have larger series resistors, which put their drains near 0.75 V.
- The converter tails and the reset converter's tail keep the 0.31 V that their switches leave, where a 4 um finger gives 87 uA. The converter tail has seven fingers for 0.6 mA, the reset converter 14 um in three fingers for 0.3 mA.
- The driver's units now sit behind steering switches, which hold the sink drains near 0.5 V. A 5.1 um finger gives 0.125 mA there (see the note on the driver's steering switches).

## Result

Tail currents at typ, after: the start-up bench with rst_n held, mean over the last 125 ps of 4 ns (bench/startup.py, typ, build/bias/final/held_typ, schematic). Before: operating points as above.

| tail | nominal | before | after |
|---|---|---|---|
| clock input | 1.2 mA | 1.339 mA | 1.197 mA |
| clock tree stage | 1.2 mA | 1.348 mA | 1.196 mA |
| clock tree SR follower sink | 3.0 mA | 3.508 mA | 3.005 mA |
| reset synchroniser latch | 0.6 mA | 0.672 mA | 0.592 mA |
| CMOS-to-CML converter | 0.6 mA | 0.587 mA | 0.599 mA |
| mux block main mux | 3.0 mA | 2.468 mA | 3.077 mA |
| mux block latch | 1.3 mA | 1.351 mA | 1.307 mA |
| mux block clock follower sink | 3.0 mA | 3.158 mA | 2.957 mA |
| predriver tail | 4.0 mA | 4.327 mA | 3.966 mA |
| driver, one unit of the fixed main sink | 0.125 mA | 0.144 mA | 0.1246 mA |

Supply current of the two blocks named in the power budget, at typ:

| block | budget | before | after |
|---|---|---|---|
| driver | 16 mA | 18.0 mA | 15.98 mA |
| mux block | 20 mA | 22.2 mA | 22.59 mA |

The driver's "before" is the operating point of the driver bench circuit (see the note on the driver tail current). The mux block's "before" is the sum of its tail currents from the operating points above, and both "after" figures come from a probe copy of the lane with vcc split per block (build/bias/split_typ, typ, rst_n held, 4 ns). That run had the first cut of the new bias, with 600 uA in its followers, which settles to the same vbn within 1 mV.

The mux block still draws 22.6 mA, because its own design currents add up to that: 3 mA in the clock buffer, 3 mA in each clock follower, 1.3 mA in each of four latches, 3 mA in the main mux and 2.7 mA in each tap mux. The followers were raised from 2 to 3 mA for the clock slope at the muxes (see the note on the local clock of the mux block). Meeting the 20 mA of the power budget needs a choice there, not a bias change.

The blocks of the shift registers, HBT divider, CML-to-CMOS converter and DCC buffer still use 5, 6 and 8 um fingers. With the new reference they run 1 to 10% away from their nominal current (the start-up bench at typ gives 0.895 mA in an SR select tail and 0.869 mA in an SR latch tail against 1 mA, 0.630 mA in an HBT divider tail against 0.6 mA, and 1.043 mA in the DCC buffer's tail against 1 mA).
