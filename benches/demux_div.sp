rx_div bench: reset release, start phase and divider delays

.param vdd=1.8
.temp 25
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/rx_div.sp

* SUPPLY
Vdd vdd 0 {vdd}

* STROBE
* 1 GHz from 1 ns, standing for the rx_dline output
Vck cksrc 0 PULSE(0 {vdd} 1n 40p 40p 460p 1n)
Rck cksrc ckbuf 100
Xbuf ckbuf 0 0 vdd vdd ck sky130_fd_sc_hd__clkbuf_4

* RESET
* Released once in the low half of ck at 5.75 ns and, after a second reset, in the high half at 20.2 ns.
Vrst rstsrc 0 PWL(0 {vdd} 5.73n {vdd} 5.77n 0 15.0n 0 15.04n {vdd} 20.18n {vdd} 20.22n 0)
Rrst rstsrc rst 150

* DEVICE AND LOADS
Xdiv ck rst ck2 ck4 vdd 0 rx_div
* rx_demux clock inputs and route
Cck2 ck2 0 6f
Cck4 ck4 0 6f

.control
tran 2p 34n
let half = v(vdd)[0] / 2
let low = v(vdd)[0] * 0.1

* HELD IN RESET
meas tran ck2_reset max v(ck2) from=1.5n to=5.7n
meas tran ck4_reset max v(ck4) from=1.5n to=5.7n
let held = (ck2_reset lt low) and (ck4_reset lt low)

* START AFTER A RELEASE IN THE LOW HALF
meas tran first_ck when v(ck)=$&half rise=1 td=5.77n
meas tran first_ck2 when v(ck2)=$&half rise=1 td=5.77n
meas tran first_ck4 when v(ck4)=$&half rise=1 td=5.77n
let start_ck2 = first_ck2 - first_ck
let start_ck4 = first_ck4 - first_ck
print held start_ck2 start_ck4

* START AFTER A RELEASE IN THE HIGH HALF
meas tran second_ck when v(ck)=$&half rise=1 td=20.22n
meas tran second_ck2 when v(ck2)=$&half rise=1 td=20.0n
meas tran second_ck4 when v(ck4)=$&half rise=1 td=20.0n
let restart_ck2 = second_ck2 - second_ck
let restart_ck4 = second_ck4 - second_ck
print restart_ck2 restart_ck4

* DELAYS
meas tran ck2_rise trig v(ck) val=$&half rise=10 targ v(ck2) val=$&half rise=3
meas tran ck2_fall trig v(ck) val=$&half rise=11 targ v(ck2) val=$&half fall=3
meas tran ck4_rise trig v(ck2) val=$&half rise=3 targ v(ck4) val=$&half rise=2
meas tran ck4_fall trig v(ck2) val=$&half rise=4 targ v(ck4) val=$&half fall=2
meas tran ck4_from_ck trig v(ck) val=$&half rise=10 targ v(ck4) val=$&half rise=2
meas tran ck2_period trig v(ck2) val=$&half rise=2 targ v(ck2) val=$&half rise=5
meas tran ck4_period trig v(ck4) val=$&half rise=1 targ v(ck4) val=$&half rise=3
print ck2_rise ck2_fall ck4_rise ck4_fall ck4_from_ck ck2_period ck4_period
.endc
.end
