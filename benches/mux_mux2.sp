mux2 bench: duty cycle, delays and glitches at 1 GHz

.param vdd=1.8
.temp 25
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/mux2.sp

* SUPPLY
Vdd vdd 0 {vdd}

* CLOCK
* The source starts to rise at 0 and every 1 ns after it. ck has no clock buffer, because a
* clkbuf_4 held ck1g of the mux8 bench high for 527 ps at ss and -10 C, more duty-cycle error
* than the clock source may have. It comes through 50 ohm at the limits of the source instead:
* 100 ps ramps (60 ps from 20 to 80 %) and a high half of 510 ps in the first run and 490 ps
* in the second.
.param ck_skew=0
Vck cksrc 0 PULSE(0 {vdd} 0 100p 100p {0.4n + ck_skew} 1n)
Rck cksrc ck 50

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
* TWO RUNS
* Totals cross from one plot to the next in shell variables.
set bits_all = 0
set errors_all = 0
set worst_all = 1
set pass = 1
foreach skew 10e-12 -10e-12
  alterparam ck_skew = $skew
  reset
  tran 2p 41n
  let half = v(vdd)[0] / 2
  let low = v(vdd)[0] * 0.2
  let high = v(vdd)[0] * 0.8
  * from the start of the fourth source edge at 3 ns to out
  meas tran out_edge when v(out)=$&half rise=4
  let source_delay = out_edge - 3e-9

  if $pass = 1
    * DELAYS FROM BOTH CLOCK EDGES
    meas tran rise_rise trig v(ck) val=$&half rise=4 targ v(out) val=$&half rise=4
    meas tran fall_fall trig v(ck) val=$&half fall=4 targ v(out) val=$&half fall=4
    meas tran rise_fall trig v(ck) val=$&half td=11.95n rise=1 targ v(out) val=$&half td=11.95n fall=1
    meas tran fall_rise trig v(ck) val=$&half td=12.45n fall=1 targ v(out) val=$&half td=12.45n rise=1
    let dcd_clock = (fall_fall - rise_rise) * 1e12
    let dcd_inverse = (fall_rise - rise_fall) * 1e12
    print rise_rise fall_fall rise_fall fall_rise dcd_clock dcd_inverse
    meas tran latch_close trig v(ck) val=$&half rise=4 targ v(xdut.ckt) val=$&half rise=4
    print latch_close
    meas tran out_rise trig v(out) val=$&low rise=20 targ v(out) val=$&high rise=20
    meas tran out_fall trig v(out) val=$&high fall=20 targ v(out) val=$&low fall=20
  end

  * BIT CHECK
  * Each half cycle is checked from 100 ps after its expected output edge (from the edge itself when
  * the bit repeats) to 50 ps before the next one. A wrong bit or a glitch leaves the outer 20 % of vdd.
  compose expected values 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 0 0 1 1 0 1 0 0 0 0 1 1 0 0 0 0 0 0 0 1 1 0 1 0 0 0 0 0 0 1 1 1 0 1 0 1 0 1 0 1 1 1 0 0 0
  let n = length(expected)
  let errors = 0
  let worst = $worst_all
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
    if margin < worst
      let worst = margin
    end
    let i = i + 1
  end

  let bits_sum = $bits_all + n
  let errors_sum = $errors_all + errors
  set bits_all = "$&bits_sum"
  set errors_all = "$&errors_sum"
  set worst_all = "$&worst"
  set pass = 2
end

* BOTH RUNS
let n = $bits_all
let errors = $errors_all
let worst = $worst_all
print n errors worst
.endc
.end
