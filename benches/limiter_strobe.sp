rx_limiter on the DQS waveform through the channel, loaded by its rx_dline and the byte
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/mux2.sp
.include ../spice/tx_driver.sp
.include ../spice/channel.sp
.include ../spice/rx_tia_core.sp
.include ../spice/rx_tia.sp
.include ../spice/rx_limiter.sp
.include ../spice/rx_dline.sp
.include ../spice/byte_load.sp

.param vdd=1.8
.temp 25
.param route=1
.param edge=40p

* SUPPLIES
* The limiters have their own supplies, so their current is measured alone.
vsupply vdd 0 {vdd}
vlimiterf vlimf 0 {vdd}
vlimiters vlims 0 {vdd}

* CONTROLS
ren en vdd 1k
rhigh high vdd 1k
rlow low 0 1k

* 1 GHZ STROBE, HALF CLEAR
vclockf ckf_src 0 pulse(0 {vdd} {1.25n-edge/2} {edge} {edge} {0.5n-edge} 1n)
rclockf ckf_src ckf 50
xmuxf low high ckf dqsf vdd 0 mux2
xdriverf dqsf en padf vdd 0 tx_driver
xchannelf padf rxf 0 0 0 0 channel rscale={route} cscale={route}
xparktf padf parktf low vdd 0 rx_tia
xparkrf 0 low rxf vdd 0 tx_driver
xtiaf rxf tiaf en vdd 0 rx_tia
xlimiterf tiaf en low limf vlimf 0 rx_limiter
xlinef limf low low low low low low low ckaf ckbf vdd 0 rx_dline
xbytef limf vdd 0 byte_load
cloadaf ckaf 0 120f
cloadbf ckbf 0 60f

* 500 MHZ STROBE, HALF SET
vclocks cks_src 0 pulse(0 {vdd} {1.5n-edge/2} {edge} {edge} {1n-edge} 2n)
rclocks cks_src cks 50
xmuxs low high cks dqss vdd 0 mux2
xdrivers dqss en pads vdd 0 tx_driver
xchannels pads rxs 0 0 0 0 channel rscale={route} cscale={route}
xparkts pads parkts low vdd 0 rx_tia
xparkrs 0 low rxs vdd 0 tx_driver
xtias rxs tias en vdd 0 rx_tia
xlimiters tias en low lims vlims 0 rx_limiter
xlines lims low low low low low low high ckas ckbs vdd 0 rx_dline
xbytes lims vdd 0 byte_load
cloadas ckas 0 120f
cloadbs ckbs 0 60f

.options trtol=1
.csparam supply={vdd}
.save v(tiaf) v(limf) v(xbytef.far) v(tias) v(lims) v(xbytes.far) i(vlimiterf) i(vlimiters)
.tran 2p 64n 0 10p

.control
set num_threads=1
option klu
let points = 0
run
let points = length(v(limf))
if points lt 100
  echo "transient failed: no waveform"
  quit 1
end
let threshold = 0.5*supply
let low = 0.1*supply
let high = 0.9*supply
let periods = 8
let closing = periods + 1

* DUTY-CYCLE ERROR AFTER SETTLING
* The mean high time over eight periods less half the mean period, at three starting
* times, so a strobe still settling shows as a trend.
foreach node limf xbytef.far lims xbytes.far
  foreach start 20e-9 30e-9 45e-9
    let highs = 0
    let first = -1
    let last = -1
    meas tran first when v($node)=$&threshold rise=1 td=$start
    meas tran last when v($node)=$&threshold rise=$&closing td=$start
    let index = 1
    while index le periods
      let rising = -1
      let falling = -1
      meas tran rising when v($node)=$&threshold rise=$&index td=$start
      meas tran falling when v($node)=$&threshold fall=1 td=$&rising
      if rising lt 0 | falling lt 0
        echo "strobe $node after $start s: no complete output period"
        quit 1
      end
      let highs = highs + falling - rising
      let index = index + 1
    end
    if first lt 0 | last lt 0
      echo "strobe $node after $start s: no complete output period"
      quit 1
    end
    let period = (last - first)/periods
    let dutyerror = (highs/periods - period/2)*1e12
    let periodps = period*1e12
    echo "strobe $node after $start s: period $&periodps ps, duty-cycle error $&dutyerror ps"
  end
end

* EDGES
foreach node limf xbytef.far lims xbytes.far
  let lowrise = -1
  let highrise = -1
  let highfall = -1
  let lowfall = -1
  meas tran lowrise when v($node)=$&low rise=1 td=45e-9
  meas tran highrise when v($node)=$&high rise=1 td=$&lowrise
  meas tran highfall when v($node)=$&high fall=1 td=45e-9
  meas tran lowfall when v($node)=$&low fall=1 td=$&highfall
  if lowrise lt 0 | highrise lt 0 | highfall lt 0 | lowfall lt 0
    echo "strobe $node: edge does not reach 10 and 90 %"
    quit 1
  end
  let risetime = (highrise - lowrise)*1e12
  let falltime = (lowfall - highfall)*1e12
  echo "strobe $node: 10-90 % rise $&risetime ps, fall $&falltime ps"
end

* LIMITER CURRENT
meas tran currentf avg i(vlimiterf) from=45e-9 to=61e-9
meas tran currents avg i(vlimiters) from=45e-9 to=61e-9
let microampsf = -currentf*1e6
let microampss = -currents*1e6
echo "limiter supply, 1 GHz: $&microampsf uA"
echo "limiter supply, 500 MHz: $&microampss uA"
quit 0
.endc
.end
