rx_limiter delay, duty-cycle error and supply current on square strobes
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/rx_limiter.sp
.include ../spice/rx_dline.sp
.include ../spice/byte_load.sp

.param vdd=1.8
.temp 25

* STROBE CASES
* A 1 GHz, 50 % strobe at the corners of the TIA output window: common mode 0.6 to 0.9 V,
* 100 to 300 mV peak to peak.
.param period=1n edge=50p
vsupply0 vdd0 0 {vdd}
vmid0 m0 0 0.6
vstrobe0 s0 m0 pulse(-0.05 0.05 0.2n {edge} {edge} {period/2-edge} {period})
rstrobe0 s0 in0 150
xlimiter0 in0 en low out0 vdd0 0 rx_limiter

vsupply1 vdd1 0 {vdd}
vmid1 m1 0 0.6
vstrobe1 s1 m1 pulse(-0.15 0.15 0.2n {edge} {edge} {period/2-edge} {period})
rstrobe1 s1 in1 150
xlimiter1 in1 en low out1 vdd1 0 rx_limiter

vsupply2 vdd2 0 {vdd}
vmid2 m2 0 0.75
vstrobe2 s2 m2 pulse(-0.1 0.1 0.2n {edge} {edge} {period/2-edge} {period})
rstrobe2 s2 in2 150
xlimiter2 in2 en low out2 vdd2 0 rx_limiter

vsupply3 vdd3 0 {vdd}
vmid3 m3 0 0.9
vstrobe3 s3 m3 pulse(-0.05 0.05 0.2n {edge} {edge} {period/2-edge} {period})
rstrobe3 s3 in3 150
xlimiter3 in3 en low out3 vdd3 0 rx_limiter

vsupply4 vdd4 0 {vdd}
vmid4 m4 0 0.9
vstrobe4 s4 m4 pulse(-0.15 0.15 0.2n {edge} {edge} {period/2-edge} {period})
rstrobe4 s4 in4 150
xlimiter4 in4 en low out4 vdd4 0 rx_limiter

* DISABLED
vsupplyoff vddoff 0 {vdd}
xlimiteroff in2 low low outoff vddoff 0 rx_limiter

* CONTROLS
ren en vddload 1k
rlow low 0 1k

* LOADS
* Each limiter drives its own rx_dline at code 0 and the rest of the byte.
vsupplyload vddload 0 {vdd}
xline0 out0 low low low low low low low cka0 ckb0 vddload 0 rx_dline
xbyte0 out0 vddload 0 byte_load
cloada0 cka0 0 120f
cloadb0 ckb0 0 60f
xline1 out1 low low low low low low low cka1 ckb1 vddload 0 rx_dline
xbyte1 out1 vddload 0 byte_load
cloada1 cka1 0 120f
cloadb1 ckb1 0 60f
xline2 out2 low low low low low low low cka2 ckb2 vddload 0 rx_dline
xbyte2 out2 vddload 0 byte_load
cloada2 cka2 0 120f
cloadb2 ckb2 0 60f
xline3 out3 low low low low low low low cka3 ckb3 vddload 0 rx_dline
xbyte3 out3 vddload 0 byte_load
cloada3 cka3 0 120f
cloadb3 ckb3 0 60f
xline4 out4 low low low low low low low cka4 ckb4 vddload 0 rx_dline
xbyte4 out4 vddload 0 byte_load
cloada4 cka4 0 120f
cloadb4 ckb4 0 60f
xlineoff outoff low low low low low low low ckaoff ckboff vddload 0 rx_dline
xbyteoff outoff vddload 0 byte_load
cloadaoff ckaoff 0 120f
cloadboff ckboff 0 60f

.options trtol=1
.csparam supply={vdd}
.save v(m0) v(m1) v(m2) v(m3) v(m4) v(in0) v(in1) v(in2) v(in3) v(in4)
+ v(out0) v(out1) v(out2) v(out3) v(out4)
+ i(vsupply0) i(vsupply1) i(vsupply2) i(vsupply3) i(vsupply4) i(vsupplyoff)
.tran 2p 42n 0 10p

.control
set num_threads=1
option klu
let points = 0
run
let points = length(v(out0))
if points lt 100
  echo "transient failed: no waveform"
  quit 1
end
let threshold = 0.5*supply
let start = 30e-9
let periods = 8
let closing = periods + 1
let cases = 5
let index = 0
while index lt cases
  let inputrise = -1
  let rising = -1
  let first = -1
  let last = -1
  meas tran middle avg v(m$&index) from=0 to=1n
  meas tran inputrise when v(in$&index)=$&middle rise=1 td=$&start
  meas tran rising when v(out$&index)=$&threshold rise=1 td=$&inputrise
  meas tran first when v(out$&index)=$&threshold rise=1 td=$&start
  meas tran last when v(out$&index)=$&threshold rise=$&closing td=$&start
  meas tran current avg i(vsupply$&index) from=$&start to=38e-9
  if rising lt 0 | first lt 0 | last lt 0 | inputrise lt 0
    echo "limiter case $&index: no complete output period"
    quit 1
  end
  let highs = 0
  let cycle = 1
  while cycle le periods
    let up = -1
    let down = -1
    meas tran up when v(out$&index)=$&threshold rise=$&cycle td=$&start
    meas tran down when v(out$&index)=$&threshold fall=1 td=$&up
    if up lt 0 | down lt 0
      echo "limiter case $&index: no complete output period"
      quit 1
    end
    let highs = highs + down - up
    let cycle = cycle + 1
  end
  let dutyerror = (highs/periods - (last - first)/periods/2)*1e12
  let delay = (rising - inputrise)*1e12
  let microamps = -current*1e6
  echo "limiter case $&index: delay $&delay ps, duty-cycle error $&dutyerror ps, supply $&microamps uA"
  let index = index + 1
end
meas tran offcurrent avg i(vsupplyoff) from=$&start to=38e-9
let offnanoamps = -offcurrent*1e9
echo "limiter disabled: supply $&offnanoamps nA"
quit 0
.endc
.end
