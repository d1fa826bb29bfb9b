mux2 bench: duty cycle, delays and glitches at 1 GHz

.param vdd=1.8
.temp 25
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/mux2.sp

* SUPPLY
Vdd vdd 0 {vdd}

* CLOCK
* the source rises at 0 and every 1 ns after it
Vck cksrc 0 PWL(0 0 0.000n 0 0.040n {vdd} 0.500n {vdd} 0.540n 0 1.000n 0 1.040n {vdd} 1.500n {vdd} 1.540n 0 2.000n 0 2.040n {vdd} 2.500n {vdd} 2.540n 0 3.000n 0 3.040n {vdd} 3.500n {vdd} 3.540n 0 4.000n 0 4.040n {vdd} 4.500n {vdd} 4.540n 0 5.000n 0 5.040n {vdd} 5.500n {vdd} 5.540n 0 6.000n 0 6.040n {vdd} 6.500n {vdd} 6.540n 0 7.000n 0 7.040n {vdd} 7.500n {vdd} 7.540n 0 8.000n 0 8.040n {vdd} 8.500n {vdd} 8.540n 0 9.000n 0 9.040n {vdd} 9.500n {vdd} 9.540n 0 10.000n 0 10.040n {vdd} 10.500n {vdd} 10.540n 0 11.000n 0 11.040n {vdd} 11.500n {vdd} 11.540n 0 12.000n 0 12.040n {vdd} 12.500n {vdd} 12.540n 0 13.000n 0 13.040n {vdd} 13.500n {vdd} 13.540n 0 14.000n 0 14.040n {vdd} 14.500n {vdd} 14.540n 0 15.000n 0 15.040n {vdd} 15.500n {vdd} 15.540n 0 16.000n 0 16.040n {vdd} 16.500n {vdd} 16.540n 0 17.000n 0 17.040n {vdd} 17.500n {vdd} 17.540n 0 18.000n 0 18.040n {vdd} 18.500n {vdd} 18.540n 0 19.000n 0 19.040n {vdd} 19.500n {vdd} 19.540n 0 20.000n 0 20.040n {vdd} 20.500n {vdd} 20.540n 0 21.000n 0 21.040n {vdd} 21.500n {vdd} 21.540n 0 22.000n 0 22.040n {vdd} 22.500n {vdd} 22.540n 0 23.000n 0 23.040n {vdd} 23.500n {vdd} 23.540n 0 24.000n 0 24.040n {vdd} 24.500n {vdd} 24.540n 0 25.000n 0 25.040n {vdd} 25.500n {vdd} 25.540n 0 26.000n 0 26.040n {vdd} 26.500n {vdd} 26.540n 0 27.000n 0 27.040n {vdd} 27.500n {vdd} 27.540n 0 28.000n 0 28.040n {vdd} 28.500n {vdd} 28.540n 0 29.000n 0 29.040n {vdd} 29.500n {vdd} 29.540n 0 30.000n 0 30.040n {vdd} 30.500n {vdd} 30.540n 0 31.000n 0 31.040n {vdd} 31.500n {vdd} 31.540n 0 32.000n 0 32.040n {vdd} 32.500n {vdd} 32.540n 0 33.000n 0 33.040n {vdd} 33.500n {vdd} 33.540n 0 34.000n 0 34.040n {vdd} 34.500n {vdd} 34.540n 0 35.000n 0 35.040n {vdd} 35.500n {vdd} 35.540n 0 36.000n 0 36.040n {vdd} 36.500n {vdd} 36.540n 0 37.000n 0 37.040n {vdd} 37.500n {vdd} 37.540n 0 38.000n 0 38.040n {vdd} 38.500n {vdd} 38.540n 0 39.000n 0 39.040n {vdd} 39.500n {vdd} 39.540n 0 40.000n 0 40.040n {vdd} 40.500n {vdd} 40.540n 0)
Rck cksrc cka 100
Xckbuf cka 0 0 vdd vdd ck sky130_fd_sc_hd__clkbuf_4

* DATA
* Cycles 0 to 7 repeat d0=0 d1=1 and cycles 8 to 15 the inverse, then random pairs with a fixed seed.
Vd0 d0src 0 PWL(0.000n {0*vdd} 8.300n {0*vdd} 8.340n {1*vdd} 17.300n {1*vdd} 17.340n {0*vdd} 18.300n {0*vdd} 18.340n {1*vdd} 19.300n {1*vdd} 19.340n {0*vdd} 22.300n {0*vdd} 22.340n {1*vdd} 23.300n {1*vdd} 23.340n {0*vdd} 27.300n {0*vdd} 27.340n {1*vdd} 29.300n {1*vdd} 29.340n {0*vdd} 32.300n {0*vdd} 32.340n {1*vdd} 33.300n {1*vdd} 33.340n {0*vdd} 37.300n {0*vdd} 37.340n {1*vdd} 38.300n {1*vdd} 38.340n {0*vdd})
Rd0 d0src d0 150
Vd1 d1src 0 PWL(0.000n {1*vdd} 8.300n {1*vdd} 8.340n {0*vdd} 18.300n {0*vdd} 18.340n {1*vdd} 20.300n {1*vdd} 20.340n {0*vdd} 22.300n {0*vdd} 22.340n {1*vdd} 23.300n {1*vdd} 23.340n {0*vdd} 26.300n {0*vdd} 26.340n {1*vdd} 27.300n {1*vdd} 27.340n {0*vdd} 31.300n {0*vdd} 31.340n {1*vdd} 38.300n {1*vdd} 38.340n {0*vdd})
Rd1 d1src d1 150

* DEVICE AND LOAD
Xdut d0 d1 ck out vdd 0 mux2
* tx_driver input
Cload out 0 5f

.control
tran 2p 41n

* DELAYS FROM BOTH CLOCK EDGES
let half = v(vdd)[0] / 2
let low = v(vdd)[0] * 0.2
let high = v(vdd)[0] * 0.8
meas tran rise_rise trig v(ck) val=$&half rise=4 targ v(out) val=$&half rise=4
meas tran fall_fall trig v(ck) val=$&half fall=4 targ v(out) val=$&half fall=4
meas tran rise_fall trig v(ck) val=$&half td=11.95n rise=1 targ v(out) val=$&half td=11.95n fall=1
meas tran fall_rise trig v(ck) val=$&half td=12.45n fall=1 targ v(out) val=$&half td=12.45n rise=1
meas tran source_delay trig v(cksrc) val=$&half rise=4 targ v(out) val=$&half rise=4
let dcd_clock = (fall_fall - rise_rise) * 1e12
let dcd_inverse = (fall_rise - rise_fall) * 1e12
print rise_rise fall_fall rise_fall fall_rise dcd_clock dcd_inverse
meas tran out_rise trig v(out) val=$&low rise=20 targ v(out) val=$&high rise=20
meas tran out_fall trig v(out) val=$&high fall=20 targ v(out) val=$&low fall=20

* BIT CHECK
* Each half cycle is checked from 100 ps after its expected output edge (from the edge itself when
* the bit repeats) to 50 ps before the next one. A wrong bit or a glitch leaves the outer 20 % of vdd.
compose expected values 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 0 0 1 1 0 1 0 0 0 0 1 1 0 0 0 0 0 0 0 1 1 0 1 0 0 0 0 0 0 1 1 1 0 1 0 1 0 1 0 1 1 1 0 0 0
let n = length(expected)
let errors = 0
let worst = 0
let i = 0
while i < n
  let edge_time = (1 + 0.5 * i) * 1e-9 + source_delay
  let start = edge_time + 100e-12
  if i > 0
    if expected[i] = expected[i - 1]
      let start = edge_time
    end
  end
  let stop = edge_time + 450e-12
  meas tran vmin min v(out) from=$&start to=$&stop
  meas tran vmax max v(out) from=$&start to=$&stop
  if expected[i] = 1
    let margin = vmin / v(vdd)[0]
  else
    let margin = 1 - vmax / v(vdd)[0]
  end
  if margin < 0.8
    let errors = errors + 1
  end
  if i = 0
    let worst = margin
  end
  if margin < worst
    let worst = margin
  end
  let i = i + 1
end
print n errors worst
.endc
.end
