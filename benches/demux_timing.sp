rx_demux bench: word timing with the earliest and the latest sampler decisions

.param vdd=1.8
.temp 25
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/rx_div.sp
.include ../spice/rx_demux.sp
* sampler decision time after the source edge, set in .control from the buffer delay
.param tdecide=0.5n

* SUPPLY
Vdd vdd 0 {vdd}

* STROBE
* cka stands for the rx_dline output and rises at 1 ns and every 1 ns after it
Vcka srca 0 PWL(0 0 1.000n 0 1.040n {vdd} 1.500n {vdd} 1.540n 0 2.000n 0 2.040n {vdd} 2.500n {vdd} 2.540n 0 3.000n 0 3.040n {vdd} 3.500n {vdd} 3.540n 0 4.000n 0 4.040n {vdd} 4.500n {vdd} 4.540n 0 5.000n 0 5.040n {vdd} 5.500n {vdd} 5.540n 0 6.000n 0 6.040n {vdd} 6.500n {vdd} 6.540n 0 7.000n 0 7.040n {vdd} 7.500n {vdd} 7.540n 0 8.000n 0 8.040n {vdd} 8.500n {vdd} 8.540n 0 9.000n 0 9.040n {vdd} 9.500n {vdd} 9.540n 0 10.000n 0 10.040n {vdd} 10.500n {vdd} 10.540n 0 11.000n 0 11.040n {vdd} 11.500n {vdd} 11.540n 0 12.000n 0 12.040n {vdd} 12.500n {vdd} 12.540n 0 13.000n 0 13.040n {vdd} 13.500n {vdd} 13.540n 0 14.000n 0 14.040n {vdd} 14.500n {vdd} 14.540n 0 15.000n 0 15.040n {vdd} 15.500n {vdd} 15.540n 0 16.000n 0 16.040n {vdd} 16.500n {vdd} 16.540n 0 17.000n 0 17.040n {vdd} 17.500n {vdd} 17.540n 0 18.000n 0 18.040n {vdd} 18.500n {vdd} 18.540n 0 19.000n 0 19.040n {vdd} 19.500n {vdd} 19.540n 0 20.000n 0 20.040n {vdd} 20.500n {vdd} 20.540n 0 21.000n 0 21.040n {vdd} 21.500n {vdd} 21.540n 0 22.000n 0 22.040n {vdd} 22.500n {vdd} 22.540n 0 23.000n 0 23.040n {vdd} 23.500n {vdd} 23.540n 0 24.000n 0 24.040n {vdd} 24.500n {vdd} 24.540n 0 25.000n 0 25.040n {vdd} 25.500n {vdd} 25.540n 0 26.000n 0 26.040n {vdd} 26.500n {vdd} 26.540n 0 27.000n 0 27.040n {vdd} 27.500n {vdd} 27.540n 0 28.000n 0 28.040n {vdd} 28.500n {vdd} 28.540n 0 29.000n 0 29.040n {vdd} 29.500n {vdd} 29.540n 0 30.000n 0 30.040n {vdd} 30.500n {vdd} 30.540n 0 31.000n 0 31.040n {vdd} 31.500n {vdd} 31.540n 0 32.000n 0 32.040n {vdd} 32.500n {vdd} 32.540n 0 33.000n 0 33.040n {vdd} 33.500n {vdd} 33.540n 0 34.000n 0 34.040n {vdd} 34.500n {vdd} 34.540n 0 35.000n 0 35.040n {vdd} 35.500n {vdd} 35.540n 0 36.000n 0 36.040n {vdd} 36.500n {vdd} 36.540n 0 37.000n 0 37.040n {vdd} 37.500n {vdd} 37.540n 0 38.000n 0 38.040n {vdd} 38.500n {vdd} 38.540n 0 39.000n 0 39.040n {vdd} 39.500n {vdd} 39.540n 0 40.000n 0 40.040n {vdd} 40.500n {vdd} 40.540n 0 41.000n 0 41.040n {vdd} 41.500n {vdd} 41.540n 0 42.000n 0 42.040n {vdd} 42.500n {vdd} 42.540n 0 43.000n 0 43.040n {vdd} 43.500n {vdd} 43.540n 0 44.000n 0 44.040n {vdd} 44.500n {vdd} 44.540n 0 45.000n 0 45.040n {vdd} 45.500n {vdd} 45.540n 0 46.000n 0 46.040n {vdd} 46.500n {vdd} 46.540n 0)
Rcka srca bufa 100
Xbufa bufa 0 0 vdd vdd cka sky130_fd_sc_hd__clkbuf_4

* SAMPLER OUTPUTS
* PRBS7 from the all-ones state. qa moves tdecide after each rising edge of cka and qb
* tdecide after each falling edge, as the SR latches of rx_sa would.
Vqa qasrc 0 PWL(0 {0*vdd} {4.000n+tdecide} {0*vdd} {4.040n+tdecide} {1*vdd} {5.000n+tdecide} {1*vdd} {5.040n+tdecide} {0*vdd} {7.000n+tdecide} {0*vdd} {7.040n+tdecide} {1*vdd} {8.000n+tdecide} {1*vdd} {8.040n+tdecide} {0*vdd} {10.000n+tdecide} {0*vdd} {10.040n+tdecide} {1*vdd} {12.000n+tdecide} {1*vdd} {12.040n+tdecide} {0*vdd} {13.000n+tdecide} {0*vdd} {13.040n+tdecide} {1*vdd} {15.000n+tdecide} {1*vdd} {15.040n+tdecide} {0*vdd} {16.000n+tdecide} {0*vdd} {16.040n+tdecide} {1*vdd} {17.000n+tdecide} {1*vdd} {17.040n+tdecide} {0*vdd} {18.000n+tdecide} {0*vdd} {18.040n+tdecide} {1*vdd} {20.000n+tdecide} {1*vdd} {20.040n+tdecide} {0*vdd} {21.000n+tdecide} {0*vdd} {21.040n+tdecide} {1*vdd} {25.000n+tdecide} {1*vdd} {25.040n+tdecide} {0*vdd} {26.000n+tdecide} {0*vdd} {26.040n+tdecide} {1*vdd} {28.000n+tdecide} {1*vdd} {28.040n+tdecide} {0*vdd} {31.000n+tdecide} {0*vdd} {31.040n+tdecide} {1*vdd} {33.000n+tdecide} {1*vdd} {33.040n+tdecide} {0*vdd} {34.000n+tdecide} {0*vdd} {34.040n+tdecide} {1*vdd} {35.000n+tdecide} {1*vdd} {35.040n+tdecide} {0*vdd} {37.000n+tdecide} {0*vdd} {37.040n+tdecide} {1*vdd} {38.000n+tdecide} {1*vdd} {38.040n+tdecide} {0*vdd} {39.000n+tdecide} {0*vdd} {39.040n+tdecide} {1*vdd} {42.000n+tdecide} {1*vdd} {42.040n+tdecide} {0*vdd} {43.000n+tdecide} {0*vdd} {43.040n+tdecide} {1*vdd})
Rqa qasrc qa 150
Vqb qbsrc 0 PWL(0 {0*vdd} {7.500n+tdecide} {0*vdd} {7.540n+tdecide} {1*vdd} {8.500n+tdecide} {1*vdd} {8.540n+tdecide} {0*vdd} {13.500n+tdecide} {0*vdd} {13.540n+tdecide} {1*vdd} {15.500n+tdecide} {1*vdd} {15.540n+tdecide} {0*vdd} {19.500n+tdecide} {0*vdd} {19.540n+tdecide} {1*vdd} {20.500n+tdecide} {1*vdd} {20.540n+tdecide} {0*vdd} {21.500n+tdecide} {0*vdd} {21.540n+tdecide} {1*vdd} {22.500n+tdecide} {1*vdd} {22.540n+tdecide} {0*vdd} {25.500n+tdecide} {0*vdd} {25.540n+tdecide} {1*vdd} {29.500n+tdecide} {1*vdd} {29.540n+tdecide} {0*vdd} {31.500n+tdecide} {0*vdd} {31.540n+tdecide} {1*vdd} {32.500n+tdecide} {1*vdd} {32.540n+tdecide} {0*vdd} {35.500n+tdecide} {0*vdd} {35.540n+tdecide} {1*vdd} {36.500n+tdecide} {1*vdd} {36.540n+tdecide} {0*vdd} {37.500n+tdecide} {0*vdd} {37.540n+tdecide} {1*vdd} {39.500n+tdecide} {1*vdd} {39.540n+tdecide} {0*vdd} {41.500n+tdecide} {0*vdd} {41.540n+tdecide} {1*vdd} {44.500n+tdecide} {1*vdd} {44.540n+tdecide} {0*vdd})
Rqb qbsrc qb 150

* RESET
Vrst rstsrc 0 PWL(0 {vdd} 4.70n {vdd} 4.74n 0)
Rrst rstsrc rst 150

* DEVICES AND LOADS
Xdiv cka rst ck2 ck4 vdd 0 rx_div
Xdemux qa qb cka ck2 ck4 d0 d1 d2 d3 d4 d5 d6 d7 vdd 0 rx_demux
Cd0 d0 0 5f
Cd1 d1 0 5f
Cd2 d2 0 5f
Cd3 d3 0 5f
Cd4 d4 0 5f
Cd5 d5 0 5f
Cd6 d6 0 5f
Cd7 d7 0 5f

.control
* BUFFER DELAY
tran 5p 3n
let half = v(vdd)[0] / 2
meas tran cka_pin when v(cka)=$&half rise=1
let buffer = cka_pin - 1e-9
let early = buffer + 100e-12
let late = buffer + 400e-12
set buffer = "$&buffer"
set early = "$&early"
set late = "$&late"

* WORDS
* Words are read 2 ns after each ck4 rising edge. A bit is stable when it reads the same 1 ns
* after the edge and just before the next one, and its last change after the edge is the
* settling time. The first word read is skipped, and d0 of the second is matched to each
* serial position in turn to find the word boundary.

* decisions 100 ps after the cka pin edges
alterparam tdecide = $early
reset
tran 5p 46.0n
let half = v(vdd)[0] / 2
compose sent values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0
let decision = $early - $buffer
let count = 0
let unstable = 0
let settle = 0
let received = vector(200) * 0
let rise_index = 2
while rise_index < 13
  meas tran edge when v(ck4)=$&half rise=$&rise_index
  if edge > 41.8e-9
    break
  end
  let t_read = edge + 2e-9
  let t_early = edge + 1e-9
  let t_late = edge + 3.9e-9
  meas tran v_read find v(d0) at=$&t_read
  meas tran v_early find v(d0) at=$&t_early
  meas tran v_late find v(d0) at=$&t_late
  let changed = (v_early gt half) ne (v_late gt half)
  let unstable = unstable + changed
  let received[count] = v_read gt half
  let t_cross = -1
  meas tran t_cross when v(d0)=$&half cross=1 td=$&edge
  let in_cycle = (t_cross gt edge) and (t_cross lt edge + 3.9e-9)
  if in_cycle
    if t_cross - edge > settle
      let settle = t_cross - edge
    end
  end
  let count = count + 1
  meas tran v_read find v(d1) at=$&t_read
  meas tran v_early find v(d1) at=$&t_early
  meas tran v_late find v(d1) at=$&t_late
  let changed = (v_early gt half) ne (v_late gt half)
  let unstable = unstable + changed
  let received[count] = v_read gt half
  let t_cross = -1
  meas tran t_cross when v(d1)=$&half cross=1 td=$&edge
  let in_cycle = (t_cross gt edge) and (t_cross lt edge + 3.9e-9)
  if in_cycle
    if t_cross - edge > settle
      let settle = t_cross - edge
    end
  end
  let count = count + 1
  meas tran v_read find v(d2) at=$&t_read
  meas tran v_early find v(d2) at=$&t_early
  meas tran v_late find v(d2) at=$&t_late
  let changed = (v_early gt half) ne (v_late gt half)
  let unstable = unstable + changed
  let received[count] = v_read gt half
  let t_cross = -1
  meas tran t_cross when v(d2)=$&half cross=1 td=$&edge
  let in_cycle = (t_cross gt edge) and (t_cross lt edge + 3.9e-9)
  if in_cycle
    if t_cross - edge > settle
      let settle = t_cross - edge
    end
  end
  let count = count + 1
  meas tran v_read find v(d3) at=$&t_read
  meas tran v_early find v(d3) at=$&t_early
  meas tran v_late find v(d3) at=$&t_late
  let changed = (v_early gt half) ne (v_late gt half)
  let unstable = unstable + changed
  let received[count] = v_read gt half
  let t_cross = -1
  meas tran t_cross when v(d3)=$&half cross=1 td=$&edge
  let in_cycle = (t_cross gt edge) and (t_cross lt edge + 3.9e-9)
  if in_cycle
    if t_cross - edge > settle
      let settle = t_cross - edge
    end
  end
  let count = count + 1
  meas tran v_read find v(d4) at=$&t_read
  meas tran v_early find v(d4) at=$&t_early
  meas tran v_late find v(d4) at=$&t_late
  let changed = (v_early gt half) ne (v_late gt half)
  let unstable = unstable + changed
  let received[count] = v_read gt half
  let t_cross = -1
  meas tran t_cross when v(d4)=$&half cross=1 td=$&edge
  let in_cycle = (t_cross gt edge) and (t_cross lt edge + 3.9e-9)
  if in_cycle
    if t_cross - edge > settle
      let settle = t_cross - edge
    end
  end
  let count = count + 1
  meas tran v_read find v(d5) at=$&t_read
  meas tran v_early find v(d5) at=$&t_early
  meas tran v_late find v(d5) at=$&t_late
  let changed = (v_early gt half) ne (v_late gt half)
  let unstable = unstable + changed
  let received[count] = v_read gt half
  let t_cross = -1
  meas tran t_cross when v(d5)=$&half cross=1 td=$&edge
  let in_cycle = (t_cross gt edge) and (t_cross lt edge + 3.9e-9)
  if in_cycle
    if t_cross - edge > settle
      let settle = t_cross - edge
    end
  end
  let count = count + 1
  meas tran v_read find v(d6) at=$&t_read
  meas tran v_early find v(d6) at=$&t_early
  meas tran v_late find v(d6) at=$&t_late
  let changed = (v_early gt half) ne (v_late gt half)
  let unstable = unstable + changed
  let received[count] = v_read gt half
  let t_cross = -1
  meas tran t_cross when v(d6)=$&half cross=1 td=$&edge
  let in_cycle = (t_cross gt edge) and (t_cross lt edge + 3.9e-9)
  if in_cycle
    if t_cross - edge > settle
      let settle = t_cross - edge
    end
  end
  let count = count + 1
  meas tran v_read find v(d7) at=$&t_read
  meas tran v_early find v(d7) at=$&t_early
  meas tran v_late find v(d7) at=$&t_late
  let changed = (v_early gt half) ne (v_late gt half)
  let unstable = unstable + changed
  let received[count] = v_read gt half
  let t_cross = -1
  meas tran t_cross when v(d7)=$&half cross=1 td=$&edge
  let in_cycle = (t_cross gt edge) and (t_cross lt edge + 3.9e-9)
  if in_cycle
    if t_cross - edge > settle
      let settle = t_cross - edge
    end
  end
  let count = count + 1
  let rise_index = rise_index + 1
end
let best = count
let best_offset = -1
let best_compared = 0
let offset = 0
while offset < 40
  let errors = 0
  let compared = 0
  let k = 8
  while k < count
    if offset + k < 88
      let errors = errors + (received[k] ne sent[offset + k])
      let compared = compared + 1
    end
    let k = k + 1
  end
  if compared > 40
    if errors < best
      let best = errors
      let best_offset = offset
      let best_compared = compared
    end
  end
  let offset = offset + 1
end
let bit_errors = best
let bits_compared = best_compared
let d0_parity = best_offset - 2 * floor(best_offset / 2)
print decision settle unstable d0_parity bits_compared bit_errors

* decisions 400 ps after the cka pin edges
alterparam tdecide = $late
reset
tran 5p 46.0n
let half = v(vdd)[0] / 2
compose sent values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0
let decision = $late - $buffer
let count = 0
let unstable = 0
let settle = 0
let received = vector(200) * 0
let rise_index = 2
while rise_index < 13
  meas tran edge when v(ck4)=$&half rise=$&rise_index
  if edge > 41.8e-9
    break
  end
  let t_read = edge + 2e-9
  let t_early = edge + 1e-9
  let t_late = edge + 3.9e-9
  meas tran v_read find v(d0) at=$&t_read
  meas tran v_early find v(d0) at=$&t_early
  meas tran v_late find v(d0) at=$&t_late
  let changed = (v_early gt half) ne (v_late gt half)
  let unstable = unstable + changed
  let received[count] = v_read gt half
  let t_cross = -1
  meas tran t_cross when v(d0)=$&half cross=1 td=$&edge
  let in_cycle = (t_cross gt edge) and (t_cross lt edge + 3.9e-9)
  if in_cycle
    if t_cross - edge > settle
      let settle = t_cross - edge
    end
  end
  let count = count + 1
  meas tran v_read find v(d1) at=$&t_read
  meas tran v_early find v(d1) at=$&t_early
  meas tran v_late find v(d1) at=$&t_late
  let changed = (v_early gt half) ne (v_late gt half)
  let unstable = unstable + changed
  let received[count] = v_read gt half
  let t_cross = -1
  meas tran t_cross when v(d1)=$&half cross=1 td=$&edge
  let in_cycle = (t_cross gt edge) and (t_cross lt edge + 3.9e-9)
  if in_cycle
    if t_cross - edge > settle
      let settle = t_cross - edge
    end
  end
  let count = count + 1
  meas tran v_read find v(d2) at=$&t_read
  meas tran v_early find v(d2) at=$&t_early
  meas tran v_late find v(d2) at=$&t_late
  let changed = (v_early gt half) ne (v_late gt half)
  let unstable = unstable + changed
  let received[count] = v_read gt half
  let t_cross = -1
  meas tran t_cross when v(d2)=$&half cross=1 td=$&edge
  let in_cycle = (t_cross gt edge) and (t_cross lt edge + 3.9e-9)
  if in_cycle
    if t_cross - edge > settle
      let settle = t_cross - edge
    end
  end
  let count = count + 1
  meas tran v_read find v(d3) at=$&t_read
  meas tran v_early find v(d3) at=$&t_early
  meas tran v_late find v(d3) at=$&t_late
  let changed = (v_early gt half) ne (v_late gt half)
  let unstable = unstable + changed
  let received[count] = v_read gt half
  let t_cross = -1
  meas tran t_cross when v(d3)=$&half cross=1 td=$&edge
  let in_cycle = (t_cross gt edge) and (t_cross lt edge + 3.9e-9)
  if in_cycle
    if t_cross - edge > settle
      let settle = t_cross - edge
    end
  end
  let count = count + 1
  meas tran v_read find v(d4) at=$&t_read
  meas tran v_early find v(d4) at=$&t_early
  meas tran v_late find v(d4) at=$&t_late
  let changed = (v_early gt half) ne (v_late gt half)
  let unstable = unstable + changed
  let received[count] = v_read gt half
  let t_cross = -1
  meas tran t_cross when v(d4)=$&half cross=1 td=$&edge
  let in_cycle = (t_cross gt edge) and (t_cross lt edge + 3.9e-9)
  if in_cycle
    if t_cross - edge > settle
      let settle = t_cross - edge
    end
  end
  let count = count + 1
  meas tran v_read find v(d5) at=$&t_read
  meas tran v_early find v(d5) at=$&t_early
  meas tran v_late find v(d5) at=$&t_late
  let changed = (v_early gt half) ne (v_late gt half)
  let unstable = unstable + changed
  let received[count] = v_read gt half
  let t_cross = -1
  meas tran t_cross when v(d5)=$&half cross=1 td=$&edge
  let in_cycle = (t_cross gt edge) and (t_cross lt edge + 3.9e-9)
  if in_cycle
    if t_cross - edge > settle
      let settle = t_cross - edge
    end
  end
  let count = count + 1
  meas tran v_read find v(d6) at=$&t_read
  meas tran v_early find v(d6) at=$&t_early
  meas tran v_late find v(d6) at=$&t_late
  let changed = (v_early gt half) ne (v_late gt half)
  let unstable = unstable + changed
  let received[count] = v_read gt half
  let t_cross = -1
  meas tran t_cross when v(d6)=$&half cross=1 td=$&edge
  let in_cycle = (t_cross gt edge) and (t_cross lt edge + 3.9e-9)
  if in_cycle
    if t_cross - edge > settle
      let settle = t_cross - edge
    end
  end
  let count = count + 1
  meas tran v_read find v(d7) at=$&t_read
  meas tran v_early find v(d7) at=$&t_early
  meas tran v_late find v(d7) at=$&t_late
  let changed = (v_early gt half) ne (v_late gt half)
  let unstable = unstable + changed
  let received[count] = v_read gt half
  let t_cross = -1
  meas tran t_cross when v(d7)=$&half cross=1 td=$&edge
  let in_cycle = (t_cross gt edge) and (t_cross lt edge + 3.9e-9)
  if in_cycle
    if t_cross - edge > settle
      let settle = t_cross - edge
    end
  end
  let count = count + 1
  let rise_index = rise_index + 1
end
let best = count
let best_offset = -1
let best_compared = 0
let offset = 0
while offset < 40
  let errors = 0
  let compared = 0
  let k = 8
  while k < count
    if offset + k < 88
      let errors = errors + (received[k] ne sent[offset + k])
      let compared = compared + 1
    end
    let k = k + 1
  end
  if compared > 40
    if errors < best
      let best = errors
      let best_offset = offset
      let best_compared = compared
    end
  end
  let offset = offset + 1
end
let bit_errors = best
let bits_compared = best_compared
let d0_parity = best_offset - 2 * floor(best_offset / 2)
print decision settle unstable d0_parity bits_compared bit_errors

.endc
.end
