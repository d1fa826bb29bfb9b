rx_limiter duty-cycle loop on the DQS waveform through the channel
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/tx_driver.sp
.include ../spice/channel.sp
.include ../spice/rx_tia.sp
.include ../spice/rx_limiter.sp

.param vdd=1.8
.temp 25
.param route=1
.param edge=40p

* SUPPLY
vsupply vdd 0 {vdd}
ven en 0 {vdd}

* 1 GHZ STROBE
vstrobef sf 0 pulse(0 {vdd} 1n {edge} {edge} {0.5n-edge} 1n)
rstrobef sf dqsf 100
xdriverf dqsf en padf vdd 0 tx_driver
xchannelf padf rxf 0 0 0 0 channel rscale={route} cscale={route}
xtiaf rxf tiaf en vdd 0 rx_tia
xlimiterf tiaf en limf vdd 0 rx_limiter

* 500 MHZ STROBE
vstrobes ss 0 pulse(0 {vdd} 1n {edge} {edge} {1n-edge} 2n)
rstrobes ss dqss 100
xdrivers dqss en pads vdd 0 tx_driver
xchannels pads rxs 0 0 0 0 channel rscale={route} cscale={route}
xtias rxs tias en vdd 0 rx_tia
xlimiters tias en lims vdd 0 rx_limiter

* LOADS
* Each limiter drives the first inverter of rx_dline.
xloadfn lf limf 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xloadfp lf limf vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloadsn ls lims 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xloadsp ls lims vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.options trtol=1
.save v(tiaf) v(limf) v(tias) v(lims) i(vsupply)
.tran 5p 100n

.control
run
let threshold = 0.5*vecmax(v(limf))
foreach node limf lims
  foreach start 48e-9 73e-9 94e-9
    let rising = -1
    let falling = -1
    let next = -1
    meas tran rising when v($node)=$&threshold rise=1 td=$start
    meas tran falling when v($node)=$&threshold fall=1 td=$&rising
    meas tran next when v($node)=$&threshold rise=1 td=$&falling
    let dutyerror = ((falling - rising) - (next - falling))/2*1e12
    echo "strobe $node after $start s: duty-cycle error $&dutyerror ps"
  end
end
.endc
.end
