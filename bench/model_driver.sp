CASEL model driver, pulse response of one tap from its output mux through pads, package and channel
.option warn=1
.param pulsemain=0.25 pulsepre=0 pulsepost=0
.param pre=8 post=22
.param tstart=200p tui=62.5p tedge=15p

* SUPPLIES AND BIAS
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
iref vcc iref 100u
xbias iref vbn vcc 0 bias

* MUX OUTPUT STAGES
* Each tap is driven by a copy of its output mux from the schematic mux block, with its select
* held and its a input pulsed. The a and b inputs come from latch outputs: 250 ohm loads from
* vcc less the 25 mV shift, 250 mV swing, 15 ps 20-80 edges. The tap under test goes high for
* one UI from tstart and the others stay low. The hold sources lift the tap under test's input
* for the operating point after the run.
.param latchhigh={vcc-0.025} latchlow={vcc-0.275} trise={tedge/0.6} twidth={tui-tedge/0.6}
.csparam pulsemain={pulsemain}
.csparam pulsepre={pulsepre}
.csparam pulsepost={pulsepost}
vmainp smainp 0 pulse({latchlow} {latchlow+pulsemain} {tstart} {trise} {trise} {twidth} 1)
vmainn smainn 0 pulse({latchhigh} {latchhigh-pulsemain} {tstart} {trise} {trise} {twidth} 1)
vprep sprep 0 pulse({latchlow} {latchlow+pulsepre} {tstart} {trise} {trise} {twidth} 1)
vpren spren 0 pulse({latchhigh} {latchhigh-pulsepre} {tstart} {trise} {trise} {twidth} 1)
vpostp spostp 0 pulse({latchlow} {latchlow+pulsepost} {tstart} {trise} {trise} {twidth} 1)
vpostn spostn 0 pulse({latchhigh} {latchhigh-pulsepost} {tstart} {trise} {trise} {twidth} 1)
vholdmainp hmainp smainp 0
vholdmainn hmainn smainn 0
vholdprep hprep sprep 0
vholdpren hpren spren 0
vholdpostp hpostp spostp 0
vholdpostn hpostn spostn 0
rmainp hmainp amainp 250
rmainn hmainn amainn 250
rprep hprep aprep 250
rpren hpren apren 250
rpostp hpostp apostp 250
rpostn hpostn apostn 250
vlatchlow slatchlow 0 {latchlow}
vlatchhigh slatchhigh 0 {latchhigh}
rbmainp slatchlow bmainp 250
rbmainn slatchhigh bmainn 250
rbprep slatchlow bprep 250
rbpren slatchhigh bpren 250
rbpostp slatchlow bpostp 250
rbpostn slatchhigh bpostn 250

* Static select from the clock followers, about one Vbe below the buffer's 300 mV levels.
vselect sselp 0 {vcc-0.9}
vdeselect sseln 0 {vcc-1.2}
rselect sselp selp 10
rdeselect sseln seln 10

xstagemain amainp amainn bmainp bmainn selp seln mainp mainn vbn vcc 0 stage_mux_main
xstagepre aprep apren bprep bpren selp seln prep pren vbn vcc 0 stage_mux_tap
xstagepost apostp apostn bpostp bpostn selp seln postp postn vbn vcc 0 stage_mux_tap
cwmainp mainp 0 15f                    $ wire estimate, as in the lane
cwmainn mainn 0 15f
cwprep prep 0 15f
cwpren pren 0 15f
cwpostp postp 0 15f
cwpostn postn 0 15f

* TAP CODES
* Static bits from 1 kohm, which stands for the logic's output driver.
.func bit(code, k) {floor(code/2**k)-2*floor(code/2**(k+1))}
vpre0 pre0s 0 {vdd*bit(pre, 0)}
vpre1 pre1s 0 {vdd*bit(pre, 1)}
vpre2 pre2s 0 {vdd*bit(pre, 2)}
vpre3 pre3s 0 {vdd*bit(pre, 3)}
vpost0 post0s 0 {vdd*bit(post, 0)}
vpost1 post1s 0 {vdd*bit(post, 1)}
vpost2 post2s 0 {vdd*bit(post, 2)}
vpost3 post3s 0 {vdd*bit(post, 3)}
vpost4 post4s 0 {vdd*bit(post, 4)}
vpost5 post5s 0 {vdd*bit(post, 5)}
rpre0 pre0s pre0 1k
rpre1 pre1s pre1 1k
rpre2 pre2s pre2 1k
rpre3 pre3s pre3 1k
rpost0 post0s post0 1k
rpost1 post1s post1 1k
rpost2 post2s post2 1k
rpost3 post3s post3 1k
rpost4 post4s post4 1k
rpost5 post5s post5 1k
vtxen tx_ens 0 {vdd}                    $ the driver enabled, as at ready
rtxen tx_ens tx_en 1k

* PREDRIVERS AND DRIVER
xpdmain mainp mainn dmainp dmainn vbn vcc 0 predriver
xpdpre prep pren dprep dpren vbn vcc 0 predriver
xpdpost postp postn dpostp dpostn vbn vcc 0 predriver
cwdmainp dmainp 0 20f                  $ wire estimate, as in the lane
cwdmainn dmainn 0 20f
cwdprep dprep 0 20f
cwdpren dpren 0 20f
cwdpostp dpostp 0 20f
cwdpostn dpostn 0 20f
xdriver dmainp dmainn dprep dpren dpostp dpostn pre0 pre1 pre2 pre3
+ post0 post1 post2 post3 post4 post5 tx_en padp padn vbn vcc vdd 0 driver
xpadp padp vcc 0 pad
xpadn padn vcc 0 pad

* PACKAGE, TWINAX AND FAR END
xbondp padp nearp bondwire
xbondn padn nearn bondwire
xchannel nearp nearn farp farn 0 channel
xfarbondp farp rxp bondwire
xfarbondn farn rxn bondwire
xreceiver rxp rxn receiver

.control
* PULSE RESPONSE
* A 5 ps step ceiling keeps the main cursor within 0.5% of a 1 ps run at a fifth of the CPU.
* Only the mux outputs, the pads and the receiver pins are saved.
set wr_singlescale
save v(mainp) v(mainn) v(prep) v(pren) v(postp) v(postn) v(padp) v(padn) v(rxp) v(rxn)
tran 1p 10n 0 5p
let pad = v(padp)-v(padn)
let rx = v(rxp)-v(rxn)
let muxmain = v(mainp)-v(mainn)
let muxpre = v(prep)-v(pren)
let muxpost = v(postp)-v(postn)
meas tran padbase find pad at=150p
meas tran rxbase find rx at=150p
meas tran padpeak max pad from=150p to=1n
meas tran padmin min pad from=150p to=1n
meas tran rxpeak max rx from=4n to=10n
meas tran rxmin min rx from=4n to=10n
let pad_base = padbase*1e3
let rx_base = rxbase*1e3
let pad_excursion = (padpeak+padmin-2*padbase)*1e3
let rx_excursion = (rxpeak+rxmin-2*rxbase)*1e3
echo pad_base_mv = $&pad_base
echo rx_base_mv = $&rx_base
echo pad_excursion_mv = $&pad_excursion
echo rx_excursion_mv = $&rx_excursion
* The model reads the mux outputs, the pads and the receiver pins on a 1 ps grid.
linearize pad rx muxmain muxpre muxpost
wrdata pulse.txt pad rx muxmain muxpre muxpost

* HELD OPERATING POINT
* The operating point with the tap under test's input held high. The parameters keep it beside the
* tail law, which takes its final value from the fitted channel instead, because the limiting
* stages' 1-UI pulses sum to 8 to 12% less than this.
let holdmain = pulsemain
let holdpre = pulsepre
let holdpost = pulsepost
let dropmain = -pulsemain
let droppre = -pulsepre
let droppost = -pulsepost
alter vholdmainp dc = $&holdmain
alter vholdmainn dc = $&dropmain
alter vholdprep dc = $&holdpre
alter vholdpren dc = $&droppre
alter vholdpostp dc = $&holdpost
alter vholdpostn dc = $&droppost
op
let rx_dc = (v(rxp)-v(rxn))*1e3
echo rx_dc_mv = $&rx_dc
.endc
.end
