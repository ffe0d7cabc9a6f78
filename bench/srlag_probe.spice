* SR clock lag probe, for bench/srlag.sp
.control
save xlane.tap_p xlane.tap_n xlane.ckmux_p xlane.ckmux_n xlane.xsreven.clk0p xlane.xsreven.clk0n xlane.xsreven.clk2p xlane.xsreven.clk2n xlane.xsreven.clk4p xlane.xsreven.clk4n
tran 1p 3n 0 2p uic
let dlatch = v(xlane.tap_p) - v(xlane.tap_n)
let d0 = v(xlane.xsreven.clk0p) - v(xlane.xsreven.clk0n)
let d2 = v(xlane.xsreven.clk2p) - v(xlane.xsreven.clk2n)
let d4 = v(xlane.xsreven.clk4p) - v(xlane.xsreven.clk4n)
meas tran tlatch when dlatch=0 rise=1 td=2.5n
let early = tlatch - 60p
meas tran t0 when d0=0 rise=1 td=$&early
meas tran t2 when d2=0 rise=1 td=$&early
meas tran t4 when d4=0 rise=1 td=$&early
meas tran rise4 trig d4 val=-0.12 rise=1 td=$&early targ d4 val=0.12 rise=1 td=$&early
let lag0_ps = (t0 - tlatch)*1e12
let lag2_ps = (t2 - tlatch)*1e12
let lag4_ps = (t4 - tlatch)*1e12
let slope4_mv_ps = 240/(rise4*1e12)
print lag0_ps lag2_ps lag4_ps slope4_mv_ps
.endc
