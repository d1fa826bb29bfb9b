mux8 bench: serial order, latency, edges and hold margins

.param vdd=1.8
* The corner sets the temperature, and a run by hand uses 27 C.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/mux2.sp
.include ../spice/mux8.sp
* launch delay after the source edge, set in .control to the buffer delay plus 150 ps
.param tlaunch=0.25n
* ck1g start and duty error, set in .control
.param ck1g_start=1n
.param ck1g_skew=0

* SUPPLY
Vdd vdd 0 {vdd}

* CLOCKS
* ck250 and ck500 rise at 1 ns, and their rising edges stay aligned.
Vck250 src250 0 PWL(0 0 1.000n 0 1.040n {vdd} 3.000n {vdd} 3.040n 0 5.000n 0 5.040n {vdd} 7.000n {vdd} 7.040n 0 9.000n 0 9.040n {vdd} 11.000n {vdd} 11.040n 0 13.000n 0 13.040n {vdd} 15.000n {vdd} 15.040n 0 17.000n 0 17.040n {vdd} 19.000n {vdd} 19.040n 0 21.000n 0 21.040n {vdd} 23.000n {vdd} 23.040n 0 25.000n 0 25.040n {vdd} 27.000n {vdd} 27.040n 0 29.000n 0 29.040n {vdd} 31.000n {vdd} 31.040n 0 33.000n 0 33.040n {vdd} 35.000n {vdd} 35.040n 0 37.000n 0 37.040n {vdd} 39.000n {vdd} 39.040n 0 41.000n 0 41.040n {vdd} 43.000n {vdd} 43.040n 0 45.000n 0 45.040n {vdd} 47.000n {vdd} 47.040n 0 49.000n 0 49.040n {vdd} 51.000n {vdd} 51.040n 0 53.000n 0 53.040n {vdd} 55.000n {vdd} 55.040n 0 57.000n 0 57.040n {vdd} 59.000n {vdd} 59.040n 0 61.000n 0 61.040n {vdd} 63.000n {vdd} 63.040n 0)
Vck500 src500 0 PWL(0 0 1.000n 0 1.040n {vdd} 2.000n {vdd} 2.040n 0 3.000n 0 3.040n {vdd} 4.000n {vdd} 4.040n 0 5.000n 0 5.040n {vdd} 6.000n {vdd} 6.040n 0 7.000n 0 7.040n {vdd} 8.000n {vdd} 8.040n 0 9.000n 0 9.040n {vdd} 10.000n {vdd} 10.040n 0 11.000n 0 11.040n {vdd} 12.000n {vdd} 12.040n 0 13.000n 0 13.040n {vdd} 14.000n {vdd} 14.040n 0 15.000n 0 15.040n {vdd} 16.000n {vdd} 16.040n 0 17.000n 0 17.040n {vdd} 18.000n {vdd} 18.040n 0 19.000n 0 19.040n {vdd} 20.000n {vdd} 20.040n 0 21.000n 0 21.040n {vdd} 22.000n {vdd} 22.040n 0 23.000n 0 23.040n {vdd} 24.000n {vdd} 24.040n 0 25.000n 0 25.040n {vdd} 26.000n {vdd} 26.040n 0 27.000n 0 27.040n {vdd} 28.000n {vdd} 28.040n 0 29.000n 0 29.040n {vdd} 30.000n {vdd} 30.040n 0 31.000n 0 31.040n {vdd} 32.000n {vdd} 32.040n 0 33.000n 0 33.040n {vdd} 34.000n {vdd} 34.040n 0 35.000n 0 35.040n {vdd} 36.000n {vdd} 36.040n 0 37.000n 0 37.040n {vdd} 38.000n {vdd} 38.040n 0 39.000n 0 39.040n {vdd} 40.000n {vdd} 40.040n 0 41.000n 0 41.040n {vdd} 42.000n {vdd} 42.040n 0 43.000n 0 43.040n {vdd} 44.000n {vdd} 44.040n 0 45.000n 0 45.040n {vdd} 46.000n {vdd} 46.040n 0 47.000n 0 47.040n {vdd} 48.000n {vdd} 48.040n 0 49.000n 0 49.040n {vdd} 50.000n {vdd} 50.040n 0 51.000n 0 51.040n {vdd} 52.000n {vdd} 52.040n 0 53.000n 0 53.040n {vdd} 54.000n {vdd} 54.040n 0 55.000n 0 55.040n {vdd} 56.000n {vdd} 56.040n 0 57.000n 0 57.040n {vdd} 58.000n {vdd} 58.040n 0 59.000n 0 59.040n {vdd} 60.000n {vdd} 60.040n 0 61.000n 0 61.040n {vdd} 62.000n {vdd} 62.040n 0 63.000n 0 63.040n {vdd} 64.000n {vdd} 64.040n 0)
Rck250 src250 buf250 100
Rck500 src500 buf500 100
Xbuf250 buf250 0 0 vdd vdd ck250 sky130_fd_sc_hd__clkbuf_4
Xbuf500 buf500 0 0 vdd vdd ck500 sky130_fd_sc_hd__clkbuf_4

* ck1g has no clock buffer, because a clkbuf_4 held it high for 527 ps at ss and -10 C, more
* duty-cycle error than the clock source may have. It is driven through 50 ohm at the limits
* of the source instead: 100 ps ramps (60 ps from 20 to 80 %), rising edges aligned with the
* ck250 pin, and a high half of 510 ps in the first run and 490 ps in the second.
Vck1g src1g 0 PULSE(0 {vdd} {ck1g_start} 100p 100p {0.4n + ck1g_skew} 1n)
Rck1g src1g ck1g 50

* WORDS
* Word 1 carries a lone d0 for the latency, words 2 to 5 toggle every latch input for the
* hold margins, and the rest are random with a fixed seed.
Vd0 src0 0 PWL(0 {0*vdd} {5.000n+tlaunch} {0*vdd} {5.040n+tlaunch} {1*vdd} {29.000n+tlaunch} {1*vdd} {29.040n+tlaunch} {0*vdd} {33.000n+tlaunch} {0*vdd} {33.040n+tlaunch} {1*vdd} {37.000n+tlaunch} {1*vdd} {37.040n+tlaunch} {0*vdd} {45.000n+tlaunch} {0*vdd} {45.040n+tlaunch} {1*vdd} {49.000n+tlaunch} {1*vdd} {49.040n+tlaunch} {0*vdd})
Rd0 src0 d0 150
Vd1 src1 0 PWL(0 {0*vdd} {9.000n+tlaunch} {0*vdd} {9.040n+tlaunch} {1*vdd} {25.000n+tlaunch} {1*vdd} {25.040n+tlaunch} {0*vdd} {45.000n+tlaunch} {0*vdd} {45.040n+tlaunch} {1*vdd} {49.000n+tlaunch} {1*vdd} {49.040n+tlaunch} {0*vdd} {53.000n+tlaunch} {0*vdd} {53.040n+tlaunch} {1*vdd})
Rd1 src1 d1 150
Vd2 src2 0 PWL(0 {0*vdd} {9.000n+tlaunch} {0*vdd} {9.040n+tlaunch} {1*vdd} {29.000n+tlaunch} {1*vdd} {29.040n+tlaunch} {0*vdd} {37.000n+tlaunch} {0*vdd} {37.040n+tlaunch} {1*vdd} {53.000n+tlaunch} {1*vdd} {53.040n+tlaunch} {0*vdd})
Rd2 src2 d2 150
Vd3 src3 0 PWL(0 {0*vdd} {29.000n+tlaunch} {0*vdd} {29.040n+tlaunch} {1*vdd} {33.000n+tlaunch} {1*vdd} {33.040n+tlaunch} {0*vdd} {37.000n+tlaunch} {0*vdd} {37.040n+tlaunch} {1*vdd} {41.000n+tlaunch} {1*vdd} {41.040n+tlaunch} {0*vdd} {45.000n+tlaunch} {0*vdd} {45.040n+tlaunch} {1*vdd})
Rd3 src3 d3 150
Vd4 src4 0 PWL(0 {0*vdd} {13.000n+tlaunch} {0*vdd} {13.040n+tlaunch} {1*vdd} {17.000n+tlaunch} {1*vdd} {17.040n+tlaunch} {0*vdd} {21.000n+tlaunch} {0*vdd} {21.040n+tlaunch} {1*vdd} {25.000n+tlaunch} {1*vdd} {25.040n+tlaunch} {0*vdd} {29.000n+tlaunch} {0*vdd} {29.040n+tlaunch} {1*vdd} {33.000n+tlaunch} {1*vdd} {33.040n+tlaunch} {0*vdd} {45.000n+tlaunch} {0*vdd} {45.040n+tlaunch} {1*vdd} {53.000n+tlaunch} {1*vdd} {53.040n+tlaunch} {0*vdd})
Rd4 src4 d4 150
Vd5 src5 0 PWL(0 {0*vdd} {9.000n+tlaunch} {0*vdd} {9.040n+tlaunch} {1*vdd} {25.000n+tlaunch} {1*vdd} {25.040n+tlaunch} {0*vdd} {33.000n+tlaunch} {0*vdd} {33.040n+tlaunch} {1*vdd} {37.000n+tlaunch} {1*vdd} {37.040n+tlaunch} {0*vdd} {45.000n+tlaunch} {0*vdd} {45.040n+tlaunch} {1*vdd})
Rd5 src5 d5 150
Vd6 src6 0 PWL(0 {0*vdd} {25.000n+tlaunch} {0*vdd} {25.040n+tlaunch} {1*vdd} {29.000n+tlaunch} {1*vdd} {29.040n+tlaunch} {0*vdd} {37.000n+tlaunch} {0*vdd} {37.040n+tlaunch} {1*vdd} {41.000n+tlaunch} {1*vdd} {41.040n+tlaunch} {0*vdd} {49.000n+tlaunch} {0*vdd} {49.040n+tlaunch} {1*vdd})
Rd6 src6 d6 150
Vd7 src7 0 PWL(0 {0*vdd} {41.000n+tlaunch} {0*vdd} {41.040n+tlaunch} {1*vdd} {45.000n+tlaunch} {1*vdd} {45.040n+tlaunch} {0*vdd})
Rd7 src7 d7 150

* DEVICE AND LOAD
Xmux d0 d1 d2 d3 d4 d5 d6 d7 ck250 ck500 ck1g out vdd 0 mux8
* tx_driver input
Cload out 0 5f

.control
* LAUNCH DELAY
tran 2p 3n
let half = v(vdd)[0] / 2
meas tran ck250_pin when v(ck250)=$&half rise=1
let launch = ck250_pin - 1e-9 + 150e-12
let ck1g_start = ck250_pin - 50e-12
alterparam tlaunch = $&launch
alterparam ck1g_start = $&ck1g_start

* TWO RUNS
* Totals cross from one plot to the next in shell variables.
set bits_all = 0
set errors_all = 0
set worst_all = 1
set width_least = 1
set width_most = 0
set pass = 1
foreach skew 10e-12 -10e-12
  alterparam ck1g_skew = $skew
  reset
  tran 2p 61.5n
  let half = v(vdd)[0] / 2
  let low = v(vdd)[0] * 0.2
  let high = v(vdd)[0] * 0.8
  meas tran d0_start when v(out)=$&half rise=1 td=7n
  meas tran d0_end when v(out)=$&half fall=1 td=7n
  meas tran high_time trig v(ck1g) val=$&half rise=10 targ v(ck1g) val=$&half fall=10

  if $pass = 1
    * LATENCY
    * from the ck250 pin edge that launches word 1 to the middle of its d0 at out
    meas tran launch_edge when v(ck250)=$&half rise=2
    let latency = (d0_start + d0_end) / 2 - launch_edge
    print latency

    * OUTPUT EDGES
    * both edges of the lone d0, so that no count can start inside an edge
    let edge_from = d0_start - 200e-12
    meas tran out_rise trig v(out) val=$&low rise=1 td=$&edge_from targ v(out) val=$&high rise=1 td=$&edge_from
    meas tran out_fall trig v(out) val=$&high fall=1 td=$&edge_from targ v(out) val=$&low fall=1 td=$&edge_from

    * HOLD MARGINS
    * time from a latch closing (its ckt rising) to the first change at its input
    meas tran close1 when v(xmux.xs1a.ckt)=$&half rise=1 td=12.9n
    meas tran change1 when v(d4)=$&half cross=1 td=12.9n
    meas tran close2 when v(xmux.xs2a.ckt)=$&half rise=1 td=16.9n
    meas tran change2 when v(xmux.s1b)=$&half cross=1 td=16.9n
    meas tran close3 when v(xmux.xs3.ckt)=$&half rise=1 td=17.9n
    meas tran change3 when v(xmux.s2b)=$&half cross=1 td=17.9n
    let hold_margin1 = change1 - close1
    let hold_margin2 = change2 - close2
    let hold_margin3 = change3 - close3
    print hold_margin1 hold_margin2 hold_margin3

    let ck1g_high_long = high_time
    let d0_width_long = d0_end - d0_start
    print ck1g_high_long d0_width_long
  else
    let ck1g_high_short = high_time
    let d0_width_short = d0_end - d0_start
    print ck1g_high_short d0_width_short
  end

  * BIT CHECK
  * Bit j of word k leaves 3.5 ns plus j half periods after the word's launch edge. Each bit is
  * checked from 100 ps after its expected output edge (from the edge itself when the bit repeats)
  * to 50 ps before the next one. A bit that differs from both neighbours also has its width
  * measured between its two crossings of half supply.
  let offset = d0_start - 8.5n
  compose expected values 0 0 0 0 0 0 0 0 1 0 0 0 0 0 0 0 1 1 1 0 0 1 0 0 1 1 1 0 1 1 0 0 1 1 1 0 0 1 0 0 1 1 1 0 1 1 0 0 1 0 1 0 0 0 1 0 0 0 0 1 1 0 0 0 1 0 0 0 0 1 0 0 0 0 1 1 0 0 1 0 0 0 1 0 0 0 0 1 1 1 1 1 1 1 0 0 0 0 1 1 1 1 1 0 0 1 0 1 0 1 1 0
  let n = length(expected)
  let errors = 0
  let worst = $worst_all
  let least = $width_least
  let most = $width_most
  let i = 8
  while i < n
    let edge_time = (4.5 + 0.5 * i) * 1e-9 + offset
    let start = edge_time + 100e-12
    if expected[i] = expected[i - 1]
      let start = edge_time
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

    if i < n - 1
      let lone = (expected[i] ne expected[i - 1]) and (expected[i] ne expected[i + 1])
      if lone
        let before = edge_time - 150e-12
        meas tran lone_start when v(out)=$&half cross=1 td=$&before
        meas tran lone_end when v(out)=$&half cross=2 td=$&before
        let width = lone_end - lone_start
        if width < least
          let least = width
        end
        if width gt most
          let most = width
        end
      end
    end
    let i = i + 1
  end

  let bits_sum = $bits_all + n - 8
  let errors_sum = $errors_all + errors
  set bits_all = "$&bits_sum"
  set errors_all = "$&errors_sum"
  set worst_all = "$&worst"
  set width_least = "$&least"
  set width_most = "$&most"
  set pass = 2
end

* BOTH RUNS
let bits = $bits_all
let errors = $errors_all
let worst = $worst_all
let bit_width_least = $width_least
let bit_width_most = $width_most
print bits errors worst bit_width_least bit_width_most
.endc
.end
