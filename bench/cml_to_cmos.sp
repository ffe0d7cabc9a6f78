* CASEL CML-to-CMOS clock converter bench

* The run folder's wrapper includes the corner (header.spice), spice/bias.sp, cml_to_cmos.sp,
* tspc_sr5.sp and div5_cmos.sp ahead of this deck. mk/converter.mk writes it.
* The converter sees c16 as the HBT divide-by-5 gives it (C level from 500 ohm collector loads)
* and drives its own load in the lane: ten TSPC registers, the CMOS divide-by-5 and the reset
* chain's ck16 flops.

.option warn=1

* SUPPLIES AND BIAS
* The run starts from zero and ramps the supplies, as the lane does, because no operating point
* of the bias converges at the cold crossings with vcc high.
vvcc vcc 0 pwl(0 0 100p {vcc})
vvdd vdd 0 pwl(0 0 100p {vdd})
iref vcc iref pwl(0 0 100p 100u)
xbias iref vbn vcc 0 bias

* C16 FROM THE DIVIDER
* 1.6 GHz, 50% duty, 300 mV from 500 ohm, 30 ps edges
vc16p c16p_source 0 pulse({vcc - 0.3} {vcc} 100p 30p 30p 282.5p 625p)
vc16n c16n_source 0 pulse({vcc} {vcc - 0.3} 100p 30p 30p 282.5p 625p)
rc16p c16p_source c16p 500
rc16n c16n_source c16n 500

* CONVERTER AND ITS LOAD
xconv c16p c16n ck16 ck16b vbn vcc vdd 0 cml_to_cmos
vword word 0 0
vload ld 0 0
xtspc0 word word word word word ld ck16 q0 qb0 vdd 0 tspc_sr5
xtspc1 word word word word word ld ck16 q1 qb1 vdd 0 tspc_sr5
xtspc2 word word word word word ld ck16 q2 qb2 vdd 0 tspc_sr5
xtspc3 word word word word word ld ck16 q3 qb3 vdd 0 tspc_sr5
xtspc4 word word word word word ld ck16 q4 qb4 vdd 0 tspc_sr5
xtspc5 word word word word word ld ck16 q5 qb5 vdd 0 tspc_sr5
xtspc6 word word word word word ld ck16 q6 qb6 vdd 0 tspc_sr5
xtspc7 word word word word word ld ck16 q7 qb7 vdd 0 tspc_sr5
xtspc8 word word word word word ld ck16 q8 qb8 vdd 0 tspc_sr5
xtspc9 word word word word word ld ck16 q9 qb9 vdd 0 tspc_sr5
xdiv5 ck16 vdd clk320 ld320 vdd 0 div5_cmos
cresetflops ck16 0 6f                  $ the reset chain's two ck16 flops, about 4 um of gate
cline ck16 0 20f                       $ wire estimate, as in the lane

* DELAYS AND DUTY
* The first 1.6 GHz cycle after 3 ns, when the bias and the converter's level shift have settled.
.control
tran 1p 4.5n 0 2p uic
let c16 = v(c16p) - v(c16n)
let half = vdd / 2
meas tran inrise when c16=0 rise=1 td=3n
meas tran infall when c16=0 fall=1 td=inrise
meas tran outrise when v(ck16)=half rise=1 td=inrise
meas tran outfall when v(ck16)=half fall=1 td=infall
let rise_delay = (outrise - inrise) * 1e12
let fall_delay = (outfall - infall) * 1e12
let high = (outfall - outrise) * 1e12
echo rise_delay_ps = $&rise_delay
echo fall_delay_ps = $&fall_delay
echo ck16_high_ps = $&high
.endc
