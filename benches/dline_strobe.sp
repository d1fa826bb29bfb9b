Strobe duty-cycle error at the rx_dline outputs on the DQS waveform through the channel
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/tx_driver.sp
.include ../spice/channel.sp
.include ../spice/rx_tia.sp
.include ../spice/rx_limiter.sp
.include ../spice/rx_dline.sp

.param vdd=1.8
.temp 25
.param route=1
.param edge=40p

* TRAINED LEVELS
* The limiter integrators start from the levels that the limiter_strobe testbench settles
* to at the same corner, because settling them here would take a few hundred ns.

* SUPPLY
vsupply vdd 0 {vdd}
ven en 0 {vdd}
vcode high 0 {vdd}

* 1 GHZ STROBE, NORMAL MODE, CODE 32
vstrobef sf 0 pulse(0 {vdd} 1n {edge} {edge} {0.5n-edge} 1n)
rstrobef sf dqsf 100
xdriverf dqsf en padf vdd 0 tx_driver
xchannelf padf rxf 0 0 0 0 channel rscale={route} cscale={route}
xtiaf rxf tiaf en vdd 0 rx_tia
xlimiterf tiaf en limf vdd 0 rx_limiter
xlinef limf 0 0 0 0 0 high 0 ckaf ckbf vdd 0 rx_dline
cloadaf ckaf 0 120f
cloadbf ckbf 0 60f

* 500 MHZ STROBE, HALF MODE, CODE 32
vstrobes ss 0 pulse(0 {vdd} 1n {edge} {edge} {1n-edge} 2n)
rstrobes ss dqss 100
xdrivers dqss en pads vdd 0 tx_driver
xchannels pads rxs 0 0 0 0 channel rscale={route} cscale={route}
xtias rxs tias en vdd 0 rx_tia
xlimiters tias en lims vdd 0 rx_limiter
xlines lims 0 0 0 0 0 high high ckas ckbs vdd 0 rx_dline
cloadas ckas 0 120f
cloadbs ckbs 0 60f

.options trtol=1
.save v(limf) v(ckaf) v(ckbf) v(lims) v(ckas) v(ckbs)
.tran 5p 26n

.control
run
let threshold = 0.5*vecmax(v(ckaf))
foreach node limf ckaf ckbf lims ckas ckbs
  let rising = -1
  let falling = -1
  let next = -1
  meas tran rising when v($node)=$&threshold rise=1 td=21e-9
  meas tran falling when v($node)=$&threshold fall=1 td=$&rising
  meas tran next when v($node)=$&threshold rise=1 td=$&falling
  let dutyerror = ((falling - rising) - (next - falling))/2*1e12
  echo "strobe $node: duty-cycle error $&dutyerror ps"
end
.endc
.end
