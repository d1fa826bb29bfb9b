Parked blocks on the pad
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/tx_driver.sp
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
echo "DC current into the parked rx_tia and tx_driver at the line level (A), enabled input level (V)"
print itia idrv v(padon)
ac lin 3 0.5e9 2e9
let ctia = imag(-i(vtia)) / (2 * pi * frequency)
let gtia = real(-i(vtia))
let cdrv = imag(-i(vdrv)) / (2 * pi * frequency)
let gdrv = real(-i(vdrv))
let zon = mag(v(padon))
echo "Parked loads (F, S) and the enabled input impedance (ohm) at 0.5, 1.25 and 2 GHz"
print ctia gtia cdrv gdrv zon
.endc
.end
