rx_frontend PRBS7 and calibration check
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/rx_tia_core.sp
.include ../spice/rx_tia.sp
.include ../spice/rx_ref.sp
.include ../spice/rx_sa.sp
.include ../spice/rx_frontend.sp
.param vdd=1.8
.temp 25
.param skew=150p
.param vone=0.70
.param vzero=-0.23

* SUPPLY
vsup vdd 0 {vdd}

* PAD
* 48 bits of PRBS7 at 2 Gb/s from 2 ns, driven through 1 kohm into the line
* capacitance. The levels stand in for the driver's unequal long-run currents
* (a zero draws about 1 mA out of the pad, a one nearly nothing), which put
* the TIA output about 100 mV either side of ref.
vdata source 0 pwl(0 {vone} 5.50n {vone} 5.54n {vzero} 8.50n {vzero} 8.54n {vone} 9.00n {vone} 9.04n {vzero}
+ 11.50n {vzero} 11.54n {vone} 12.50n {vone} 12.54n {vzero} 14.50n {vzero} 14.54n {vone} 15.00n {vone} 15.04n {vzero}
+ 15.50n {vzero} 15.54n {vone} 16.00n {vone} 16.04n {vzero} 17.50n {vzero} 17.54n {vone} 19.50n {vone} 19.54n {vzero}
+ 20.50n {vzero} 20.54n {vone} 21.00n {vone} 21.04n {vzero} 22.50n {vzero} 22.54n {vone} 23.00n {vone} 23.04n {vzero}
+ 23.50n {vzero} 23.54n {vone} 24.50n {vone} 24.54n {vzero} 25.50n {vzero} 25.54n {vone})
rdata source pad 1k
cline pad 0 1.5p

* STROBES
* cka samples the even bits and ckb the odd bits, skew after the bit centre
vcka ckas 0 pulse(0 {vdd} {2.25n + skew - 20p} 40p 40p 460p 1n)
vckb ckbs 0 pulse(0 {vdd} {2.75n + skew - 20p} 40p 40p 460p 1n)
rcka ckas cka 100
rckb ckbs ckb 100

* CONTROLS
vcal cals 0 0
ven ens 0 {vdd}
rcal cals cal 200
ren ens en 200
vta0 ta0s 0 0
vta1 ta1s 0 0
vta2 ta2s 0 0
vta3 ta3s 0 0
vta4 ta4s 0 {vdd}
vtb0 tb0s 0 0
vtb1 tb1s 0 0
vtb2 tb2s 0 0
vtb3 tb3s 0 0
vtb4 tb4s 0 {vdd}
rta0 ta0s ta0 200
rta1 ta1s ta1 200
rta2 ta2s ta2 200
rta3 ta3s ta3 200
rta4 ta4s ta4 200
rtb0 tb0s tb0 200
rtb1 tb1s tb1 200
rtb2 tb2s tb2 200
rtb3 tb3s tb3 200
rtb4 tb4s tb4 200

xfe pad cal en cka ckb ta0 ta1 ta2 ta3 ta4 tb0 tb1 tb2 tb3 tb4 qa qb vdd 0 rx_frontend
* demultiplexer inputs and route
cqa qa 0 5f
cqb qb 0 5f

.control
let supply = @vsup[dc]
let half = supply/2
compose bits values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1
let count = length(bits)
* kept equal to .param skew
let skew = 150e-12

* DATA
* each bit is read from its own output 450 ps after its strobe edge
tran 5p 27n
let errors = 0
let compared = 0
let k = 0
while k < count
  let when = 2.25e-9 + skew + k*0.5e-9 + 450e-12
  if k - 2*floor(k/2) = 0
    meas tran level find v(qa) at=$&when
  else
    meas tran level find v(qb) at=$&when
  end
  let decided = 0
  if level > half
    let decided = 1
  end
  let wanted = bits[k]
  if decided <> wanted
    let errors = errors + 1
  end
  let compared = compared + 1
  let k = k + 1
end
meas tran swing_high max v(xfe.tia) from=4n to=26n
meas tran swing_low min v(xfe.tia) from=4n to=26n
meas tran reference avg v(xfe.ref) from=4n to=26n
meas tran supply_current avg i(vsup) from=4n to=26n
echo RESULT bits_compared $&compared
echo RESULT bit_errors $&errors
echo RESULT tia_high_v $&swing_high
echo RESULT tia_low_v $&swing_low
echo RESULT ref_v $&reference
let supply_ma = -1000*supply_current
echo RESULT supply_ma $&supply_ma
destroy all

* CALIBRATION
* With cal high the TIA is released and both inputs sit at ref, so code 0
* (threshold near -230 mV at tt) must always return a one and code 31 a zero.
* The driver holds DQ low while calibrating, which the source at 0 V stands for.
compose low values 0 0 1e-6 0
alter @vdata[pwl] = low
alter vcal dc = $&supply
alter vta4 dc = 0
alter vtb0 dc = $&supply
alter vtb1 dc = $&supply
alter vtb2 dc = $&supply
alter vtb3 dc = $&supply
tran 5p 27n
let wrong = 0
let checked = 0
let k = 4
while k < count
  let when = 2.25e-9 + skew + k*0.5e-9 + 450e-12
  if k - 2*floor(k/2) = 0
    meas tran level find v(qa) at=$&when
    if level < half
      let wrong = wrong + 1
    end
  else
    meas tran level find v(qb) at=$&when
    if level > half
      let wrong = wrong + 1
    end
  end
  let checked = checked + 1
  let k = k + 1
end
echo RESULT cal_decisions $&checked
echo RESULT cal_wrong $&wrong
.endc
.end
