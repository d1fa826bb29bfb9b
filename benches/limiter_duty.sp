rx_limiter delay, duty-cycle error and supply current
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/rx_limiter.sp

.param vdd=1.8
.temp 25

* STROBE CASES
* A 1 GHz, 50 % strobe at the corners of the TIA output window: common mode 0.6 to 0.9 V,
* 100 to 300 mV peak to peak. The low level comes first, so the reference starts one half
* swing low and the run waits ten time constants before measuring.
.param period=1n edge=50p
vsupply0 vdd0 0 {vdd}
vmid0 m0 0 0.6
vstrobe0 s0 m0 pulse(-0.05 0.05 0.2n {edge} {edge} {period/2-edge} {period})
rstrobe0 s0 in0 150
xlimiter0 in0 en out0 vdd0 0 rx_limiter

vsupply1 vdd1 0 {vdd}
vmid1 m1 0 0.6
vstrobe1 s1 m1 pulse(-0.15 0.15 0.2n {edge} {edge} {period/2-edge} {period})
rstrobe1 s1 in1 150
xlimiter1 in1 en out1 vdd1 0 rx_limiter

vsupply2 vdd2 0 {vdd}
vmid2 m2 0 0.75
vstrobe2 s2 m2 pulse(-0.1 0.1 0.2n {edge} {edge} {period/2-edge} {period})
rstrobe2 s2 in2 150
xlimiter2 in2 en out2 vdd2 0 rx_limiter

vsupply3 vdd3 0 {vdd}
vmid3 m3 0 0.9
vstrobe3 s3 m3 pulse(-0.05 0.05 0.2n {edge} {edge} {period/2-edge} {period})
rstrobe3 s3 in3 150
xlimiter3 in3 en out3 vdd3 0 rx_limiter

vsupply4 vdd4 0 {vdd}
vmid4 m4 0 0.9
vstrobe4 s4 m4 pulse(-0.15 0.15 0.2n {edge} {edge} {period/2-edge} {period})
rstrobe4 s4 in4 150
xlimiter4 in4 en out4 vdd4 0 rx_limiter

* DISABLED
vsupplyoff vddoff 0 {vdd}
xlimiteroff in2 0 outoff vddoff 0 rx_limiter

* ENABLE
ven en 0 {vdd}

* LOADS
* Each output drives the first inverter of rx_dline.
vsupplyload vddload 0 {vdd}
xload0n l0 out0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload0p l0 out0 vddload vddload sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload1n l1 out1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload1p l1 out1 vddload vddload sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload2n l2 out2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload2p l2 out2 vddload vddload sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload3n l3 out3 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload3p l3 out3 vddload vddload sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload4n l4 out4 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload4p l4 out4 vddload vddload sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloadoffn loff outoff 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xloadoffp loff outoff vddload vddload sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.tran 5p 60n

.control
run
let threshold = 0.5*vecmax(v(vdd0))
let start = 52e-9
let cases = 5
let index = 0
while index lt cases
  let rising = -1
  let falling = -1
  let next = -1
  let inputrise = -1
  let current = 0
  meas tran middle avg v(m$&index) from=0 to=1n
  meas tran inputrise when v(in$&index)=$&middle rise=1 td=$&start
  meas tran rising when v(out$&index)=$&threshold rise=1 td=$&inputrise
  meas tran falling when v(out$&index)=$&threshold fall=1 td=$&rising
  meas tran next when v(out$&index)=$&threshold rise=1 td=$&falling
  meas tran current avg i(vsupply$&index) from=50e-9 to=60e-9
  if rising lt 0 | falling lt 0 | next lt 0 | inputrise lt 0
    echo "limiter case $&index: no complete output period"
  else
    let dutyerror = ((falling - rising) - (next - falling))/2*1e12
    let delay = (rising - inputrise)*1e12
    let microamps = -current*1e6
    echo "limiter case $&index: delay $&delay ps, duty-cycle error $&dutyerror ps, supply $&microamps uA"
  end
  let index = index + 1
end
meas tran offcurrent avg i(vsupplyoff) from=50e-9 to=60e-9
let offnanoamps = -offcurrent*1e9
echo "limiter disabled: supply $&offnanoamps nA"
.endc
.end
