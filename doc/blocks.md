# Lane blocks, ports and levels

Every block is one hand-written subcircuit in spice/, named as its file. The top level,
spice/lane.sp, wires them and is included by the benches; the leaf blocks are the cells that
sign-off lists.

## Supplies and bias

| net | value | use |
|---|---|---|
| vcc | 2.5 V (2.375 to 2.625) | every npn13G2 stage, the CMOS-to-CML converters, the detector |
| vdd | 1.2 V (1.14 to 1.26) | sg13_lv CMOS: TSPC registers, dividers, code switches |
| vss | 0 V | common ground and substrate |
| vbn | about 0.55 V | gate of every NMOS tail, from the bias block |

The bias block takes the one 100 uA reference current (the chip's bandgap, the only ideal source
at the edge of the IP) into one 4 um by 0.5 um sg13_lv_nmos finger whose drain sits at 0.75 V,
the tails' own drain voltage, so every tail carries its nominal current. A tail of current I is
the same finger scaled in width, w = 4u x I / 100 uA, built from fingers (ng) or m. The gate line
vbn carries about 19 pF of tail gates, so three npn followers drive it, and a start-up injector
that the supply ramp kicks charges it until vbn is within about 0.1 V of its final value. Every
tail is within 2% of its final current 0.62 to 1.80 ns after a 100 ps supply ramp at every locked
and crossed corner, the latest at slow (`make startup-corners`, bench/startup.py with rst_n held,
schematic, run folders build/startup/held_CORNER).

A second bias block inside the DCC buffer drives only the DAC's elements. Its reference current
comes from vcc through rppd, so it falls as rppd rises, which keeps the DAC's reach from following
the resistor corner.

## Signal levels

| name | high | low | where |
|---|---|---|---|
| C level | vcc | vcc - 0.3 V | CML data between blocks: collectors of the driving stage, 300 mV single-ended |
| E level | vcc - Vbe | vcc - Vbe - 0.3 V | CML clocks and select inputs: one emitter follower below C level |
| CMOS | vdd | 0 | TSPC streams, divider outputs, static codes |

Data inputs of a two-level stage sit on the upper pair and take C level. Clock and select inputs
sit on the lower pair and take E level. The block that drives a clock has the follower, except
for the shift registers, which take their clock at C level and carry their own follower pair at
the centre of each row. Every
switching npn keeps Vce of at least 0.4 V and at most 1.6 V (the model's vce_max) at every corner.
Tails are NMOS current sinks. A differential pair is named NAMEp and NAMEn.

Inside the mux block the latches swing 250 mV under a common drop of 25 mV, which gives the
pairs they drive the Vce they need at slow. The block's inputs and outputs keep C level.
Every latch and select of the shift registers has the same levels, the last slave included, so
the mux block's E0, O0 and En inputs sit 25 mV under vcc and swing 250 mV.

The flops of the HBT divider and the reset synchroniser swing 225 mV, and a 1.2 kohm keep
resistor joins each latch's track and hold emitters, which keeps every npn of both blocks at
0.43 V or more at slow. The divider's c16 output keeps C level, and its ld output takes E level
with a 225 mV swing from a 2 mA follower pair, sized for the registers' load lines. The reset
synchroniser's rst output to the divider swings 225 mV as well.

## Blocks

| file | subcircuit ports | function |
|---|---|---|
| bias.sp | iref vbn vcc vss | 100 uA reference to vbn |
| clock_input.sp | inp inn outp outn vbn vcc vss | 100 ohm differential termination of ckin and the first CML buffer |
| dcc_buffer.sp | inp inn outp outn c0 c1 c2 c3 c4 c5 c6 c7 vbn vcc vdd vss | skew buffer with the 8-bit current DAC of 255 equal elements (c7 the MSB, CMOS levels, code 128 balanced); the elements sit on a bias block of their own, fed from vcc through rppd, so the reach does not follow rppd |
| clock_tree.sp | inp inn muxp muxn srp srn divp divn vbn vcc vss | branches to the mux block (E level), both shift registers (C level, collectors of the SR branch) and the HBT divider (E level) |
| div5_hbt.sp | ckp ckn rstp rstn ldp ldn c16p c16n vbn vcc vss | 8 GHz to 1.6 GHz, SR load enable (one 8 GHz cycle in five) |
| reset_sync.sp | rst_n ckp ckn rstp rstn ck16 rst16_n ck320 rst320_n vbn vcc vdd vss | reset released on 8 GHz, then on 1.6 GHz, then on 320 MHz |
| cml_to_cmos.sp | inp inn out outb vbn vcc vdd vss | 1.6 GHz CML clock to the TSPC clock |
| div5_cmos.sp | ck rst_n clk320 ld320 vdd vss | 1.6 GHz to 320 MHz and the TSPC load enable |
| div2_cmos.sp | ck rst_n clk160 vdd vss | 320 MHz to 160 MHz |
| tspc_sr5.sp | d0 d1 d2 d3 d4 ld ck q qb vdd vss | 5:1 load-and-shift register, d0 sent first |
| cmos_to_cml.sp | a ab outp outn vbn vcc vdd vss | 1.6 Gb/s stream to C level |
| cml_sr5.sp | d0p d0n ... d4p d4n ldp ldn ckp ckn qp qn nxp nxn vbn vcc vss | 5-bit CML shift register with its clock follower pair (2 mA a side) and the RC lines of its clock and ld along the row. ck takes C level and ld E level. q is the last flop, nx its D input |
| mux_block.sp | e0p e0n o0p o0n enp enn ckp ckn mainp mainn prep pren postp postn lckp lckn vbn vcc vss | five latches, three 2:1 muxes, local 8 GHz clock buffer; lckp/lckn is the local clock at the muxes' clock pairs, the detector's tap; drawn in Magic (layout/mux_block.tcl) |
| detector.sp | tapp tapn strobe swap decision vbn vcc vdd vss | duty-cycle detector: two npn input pairs on the tap, the second crossed, of which swap turns one on; an npn limiter whose levels a tail sets; three-pole rppd and cap_cmim average, its capacitors to vcc and vss so that it follows the supply ramp; npn preamplifier; StrongARM and a decision latch that strobe low precharges |
| predriver.sp | inp inn outp outn vbn vcc vss | CML stage with followers, one per tap |
| driver.sp | mainp mainn prep pren postp postn pre0..pre3 post0..post5 tx_en padp padn vbn vcc vdd vss | three npn13G2 taps summed into rsil loads drawn as 55 ohm; tx_en low opens every steering switch |
| pad.sp | pad vcc vss | kit ESD diode pair and pad capacitance, 200 fF in all |
| package.sp | bondwire, receiver | 1 nH bond wire; far-end pads and the 100 ohm receiver |
| channel.sp | in1 in2 out1 out2 ref | 1 m twinax macromodel, generated by model/channel.py |
