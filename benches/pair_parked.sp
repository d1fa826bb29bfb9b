Parked blocks on the pad
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/tx_driver.sp
.include ../spice/rx_tia_core.sp
.include ../spice/rx_tia.sp
.param vdd=1.8
.temp 25
.param vline=0.8

vdd vdd 0 {vdd}

* PARKED RX_TIA
vtia padtia 0 dc {vline} ac 1
xtiapark padtia outpark 0 vdd 0 rx_tia

* PARKED TX_DRIVER
vdrv paddrv 0 dc {vline} ac 1
xdrvpark 0 0 paddrv vdd 0 tx_driver

* ENABLED RX_TIA
iin 0 padon dc 0 ac 1
xtiaon padon outon vdd vdd 0 rx_tia

.control
op
let itia = -i(vtia)
let idrv = -i(vdrv)
let vin = v(padon)
echo "DC current into the parked rx_tia $&itia A, into the parked tx_driver $&idrv A"
echo "enabled rx_tia input level $&vin V"

ac lin 3 0.5e9 2e9
let f = real(frequency)
let ctia = imag(-i(vtia)) / (2 * pi * f)
let gtia = real(-i(vtia))
let cdrv = imag(-i(vdrv)) / (2 * pi * f)
let gdrv = real(-i(vdrv))
let zon = mag(v(padon))
let k = 0
while k < 3
  let fk = f[k]
  let ck = ctia[k]
  let gk = gtia[k]
  let cdk = cdrv[k]
  let gdk = gdrv[k]
  let zk = zon[k]
  echo "at $&fk Hz: parked rx_tia $&ck F $&gk S, parked tx_driver $&cdk F $&gdk S, enabled rx_tia input $&zk ohm"
  let k = k + 1
end
.endc
.end
