rx_sa decision time at 1 mV and trim range
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/rx_sa.sp
.param vdd=1.8
* inputs at the lowest rx_ref level over the corners, where the NMOS pair has
* the least overdrive
.param cm=0.84

* SUPPLY AND CLOCK
vsup vdd 0 {vdd}
vck cks 0 pulse(0 {vdd} 0.5n 40p 40p 460p 1n)
rck cks ck 100

* INPUTS
* inp stays at cm and inn moves, as ref and the TIA output do in rx_frontend.
* inp - inn is the sum of vstep (a setup value, then a test value from the
* first reset phase) and vpattern (the decision-time sequence).
vip ips 0 {cm}
vbase base 0 {cm}
vstep base stepped pulse(0 0 1.05n 40p 40p 10n 20n)
vpattern stepped ins pwl(0 0 1n 0)
rip ips inp 1k
rin ins inn 1k

* TRIM CODE
vt0 t0s 0 0
vt1 t1s 0 0
vt2 t2s 0 0
vt3 t3s 0 0
vt4 t4s 0 {vdd}
rt0 t0s t0 200
rt1 t1s t1 200
rt2 t2s t2 200
rt3 t3s t3 200
rt4 t4s t4 200

* in use, so the half step is on
vcal cal 0 0
xsa inp inn ck cal t0 t1 t2 t3 t4 q qb vdd 0 rx_sa

* WIRING
* rx_sa is simulated from its extraction, which carries the cell's wiring, so
* this deck adds none. Run on the schematic, it leaves out the wiring budgets
* that benches/sa_trim.sp carries as loads.

* OUTPUT LOADS
* q drives the rx_demux input inverter, qb only its route
xloadn qload q 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xloadp qload q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cwq q 0 3f
cwqb qb 0 3f
cwqload qload 0 1f

.control
set num_threads=1
let supply = @vsup[dc]
let half = supply/2
let wave = vector(7)
let wave[2] = 1.05e-9
let wave[3] = 40e-12
let wave[4] = 40e-12
let wave[5] = 10e-9
let wave[6] = 20e-9
let codes = vector(3)
let codes[0] = 16
let codes[1] = 0
let codes[2] = 31
let threshold = vector(3)
let prior = vector(2)

* THRESHOLDS AT CODES 16, 0 AND 31
* Each threshold is the second decision of a run, found by bisection to
* 0.05 mV after a first decision of either sign, and the two are averaged.
let entry = 0
while entry < 3
  let bits = codes[entry]
  let b = 0
  while b < 5
    let level = supply*(bits - 2*floor(bits/2))
    if b = 0
      alter vt0 dc = $&level
    end
    if b = 1
      alter vt1 dc = $&level
    end
    if b = 2
      alter vt2 dc = $&level
    end
    if b = 3
      alter vt3 dc = $&level
    end
    if b = 4
      alter vt4 dc = $&level
    end
    let bits = floor(bits/2)
    let b = b + 1
  end
  let side = 0
  while side < 2
    let wave[0] = 0.3*side - 0.15
    let low = -0.4
    let high = 0.4
    let step = 0
    while step < 14
      let wave[1] = (low + high)/2
      alter @vstep[pulse] = wave
      tran 5p 2.45n
      meas tran qlevel find v(q) at=2.4n
      if qlevel > half
        let high = wave[1]
      else
        let low = wave[1]
      end
      destroy all
      let step = step + 1
    end
    let prior[side] = (low + high)/2
    let side = side + 1
  end
  let threshold[entry] = mean(prior)
  if entry = 0
    let hysteresis_mv = 1000*abs(prior[0] - prior[1])
  end
  let entry = entry + 1
end

* DECISION TIME AT CODE 16
* threshold - 20 mV, + 1 mV, + 20 mV and - 1 mV on the edges at 0.5, 1.5,
* 2.5 and 3.5 ns
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = $&supply
let wave[0] = 0
let wave[1] = 0
alter @vstep[pulse] = wave
let centre = threshold[0]
let sequence = vector(18)
let sequence[1] = centre - 0.02
let sequence[2] = 1.05e-9
let sequence[3] = centre - 0.02
let sequence[4] = 1.09e-9
let sequence[5] = centre + 0.001
let sequence[6] = 2.05e-9
let sequence[7] = centre + 0.001
let sequence[8] = 2.09e-9
let sequence[9] = centre + 0.02
let sequence[10] = 3.05e-9
let sequence[11] = centre + 0.02
let sequence[12] = 3.09e-9
let sequence[13] = centre - 0.001
let sequence[14] = 4.05e-9
let sequence[15] = centre - 0.001
let sequence[16] = 4.09e-9
let sequence[17] = centre - 0.001
alter @vpattern[pwl] = sequence
tran 2p 4.5n
meas tran ck_rise when v(ck)=half rise=2
meas tran q_rise when v(q)=half rise=1 from=1.5n to=2.5n
meas tran ck_fall when v(ck)=half rise=4
meas tran q_fall when v(q)=half fall=1 from=3.5n to=4.5n
meas tran held_high find v(q) at=2.49n
meas tran held_low find v(q) at=4.49n
meas tran charge integ i(vsup) from=0.5n to=4.5n
let rise_ps = 1e12*(q_rise - ck_rise)
let fall_ps = 1e12*(q_fall - ck_fall)
let decision_ps = rise_ps
if fall_ps > rise_ps
  let decision_ps = fall_ps
end
* q must still hold each 1 mV decision just before the next edge
if held_high < 0.9*supply
  let decision_ps = 1000
end
if held_low > 0.1*supply
  let decision_ps = 1000
end
let range_neg_mv = 1000*threshold[1]
let range_pos_mv = 1000*threshold[2]
let offset_mv = 1000*threshold[0]
let energy_fj = -1e15*charge*supply/4
echo decision_ps = $&decision_ps
echo decision_rise_ps = $&rise_ps
echo decision_fall_ps = $&fall_ps
echo range_neg_mv = $&range_neg_mv
echo range_pos_mv = $&range_pos_mv
echo offset_mv = $&offset_mv
echo hysteresis_mv = $&hysteresis_mv
echo energy_fj = $&energy_fj
* LARGE INPUTS
* Once both preamp outputs fall before the latch starts, a double-tail
* amplifier decides by its latch alone. Inputs of either sign out to 0.7 V,
* as long runs of one value give the TIA output, must still be decided right
* at codes 8, 16 and 24. Vectors for the loops are made after the last
* transient is destroyed, so that they sit in the constant plot and outlive
* the destroy all of each run.
destroy all
let wave[0] = 0
let wave[1] = 0
alter @vstep[pulse] = wave
let swing = vector(8)
let swing[0] = 0.25
let swing[1] = -0.25
let swing[2] = 0.35
let swing[3] = -0.35
let swing[4] = 0.5
let swing[5] = -0.5
let swing[6] = 0.7
let swing[7] = -0.7
let large = vector(34)
let large[0] = 0
let large[1] = 0
let i = 0
while i < 8
  let large[4*i + 2] = 1.05e-9 + 1e-9*i
  let large[4*i + 3] = large[4*i + 1]
  let large[4*i + 4] = 1.09e-9 + 1e-9*i
  let large[4*i + 5] = swing[i]
  let i = i + 1
end
alter @vpattern[pwl] = large
let large_input_errors = 0
let codes[0] = 8
let codes[1] = 16
let codes[2] = 24
let entry = 0
while entry < 3
  let bits = codes[entry]
  let b = 0
  while b < 5
    let level = supply*(bits - 2*floor(bits/2))
    if b = 0
      alter vt0 dc = $&level
    end
    if b = 1
      alter vt1 dc = $&level
    end
    if b = 2
      alter vt2 dc = $&level
    end
    if b = 3
      alter vt3 dc = $&level
    end
    if b = 4
      alter vt4 dc = $&level
    end
    let bits = floor(bits/2)
    let b = b + 1
  end
  tran 5p 9.5n
  let i = 0
  while i < 8
    let read_at = 2.45e-9 + 1e-9*i
    meas tran qlarge find v(q) at=$&read_at
    if swing[i] > 0
      if qlarge < half
        let large_input_errors = large_input_errors + 1
      end
    else
      if qlarge > half
        let large_input_errors = large_input_errors + 1
      end
    end
    let i = i + 1
  end
  destroy all
  let entry = entry + 1
end
echo large_input_errors = $&large_input_errors
.endc
.end
