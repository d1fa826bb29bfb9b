rx_sa trim step, range, decision time and energy
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/rx_sa.sp
.param vdd=1.8
.temp 25
* input common mode at the rx_ref level of the corner (0.87 V at tt, 0.90 V at ss,
* 0.84 V at ff and at both crossed corners)
.param cm=0.87

* SUPPLY AND CLOCK
vsup vdd 0 {vdd}
vck cks 0 pulse(0 {vdd} 0.5n 40p 40p 460p 1n)
rck cks ck 100

* INPUTS
* inp stays at cm and inn moves, as ref and the TIA output do in rx_frontend.
* vstep sets inp - inn to the setup value, then to the test value in the
* first reset phase. vpattern carries the decision-time sequence.
vip ips 0 {cm}
vbase base 0 {cm}
vstep base stepped pulse(0 0 1.05n 40p 40p 10n 20n)
vpattern stepped ins pwl(0 0 1.05n 0 1.09n 0 2.05n 0 2.09n 0 3.05n 0 3.09n 0 4.05n 0 4.09n 0)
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

* ESTIMATED WIRING
* This testbench is run by hand on the schematic only, so it keeps one load
* for each net at its wiring budget. Run on the extraction, these loads would
* count the wiring twice.
* ngspice reaches the internal nets by their flattened names. cwqi and cwqbi
* are the cell's own part of q and qb.
cwck ck 0 15f
cwckb xsa.ckb 0 15f
cwdip xsa.dip 0 12f
cwdin xsa.din 0 12f
cwlatp xsa.latp 0 10f
cwlatn xsa.latn 0 10f
cwtailp xsa.tailp 0 8f
cwtailn xsa.tailn 0 8f
cwtail2 xsa.tail2 0 8f
cwheadt xsa.headt 0 8f
cwset xsa.set 0 3f
cwclear xsa.clear 0 3f
cwqi q 0 2f
cwqbi qb 0 2f
* demultiplexer latch input and route
cq q 0 5f
cqb qb 0 5f

.control
let supply = @vsup[dc]
let half = supply/2
let threshold = vector(32)
let prior = vector(2)
let wave = vector(7)
let wave[2] = 1.05e-9
let wave[3] = 40e-12
let wave[4] = 40e-12
let wave[5] = 10e-9
let wave[6] = 20e-9

* THRESHOLD AGAINST CODE
* Each point is the second decision of a transient, after a decision of
* either sign, and the two results are averaged.
let code = 0
while code < 32
  let bits = code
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
    let wave[0] = 0.2*side - 0.1
    let low = -0.4
    let high = 0.4
    let step = 0
    while step < 14
      let wave[1] = (low + high)/2
      alter @vstep[pulse] = wave
      tran 5p 1.98n
      meas tran qlevel find v(q) at=1.95n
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
  let threshold[code] = mean(prior)
  let shown = 1000*threshold[code]
  let hysteresis = 1000*(prior[0] - prior[1])
  echo code $&code threshold_mv $&shown hysteresis_mv $&hysteresis
  let code = code + 1
end

let steps = 1000*(threshold[1,31] - threshold[0,30])
let step_avg_mv = mean(steps)
let step_min_mv = vecmin(steps)
let step_max_mv = vecmax(steps)
let range_low_mv = 1000*threshold[0]
let range_high_mv = 1000*threshold[31]
let offset_t16_mv = 1000*threshold[16]
echo RESULT step_avg_mv $&step_avg_mv
echo RESULT step_min_mv $&step_min_mv
echo RESULT step_max_mv $&step_max_mv
echo RESULT range_low_mv $&range_low_mv
echo RESULT range_high_mv $&range_high_mv
echo RESULT offset_t16_mv $&offset_t16_mv

* DECISION TIME AND ENERGY AT T = 16
* threshold - 20 mV, + 1 mV, + 20 mV, - 1 mV on the edges at 0.5, 1.5, 2.5
* and 3.5 ns
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = $&supply
let wave[0] = 0
let wave[1] = 0
alter @vstep[pulse] = wave
let centre = threshold[16]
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
meas tran q_rise when v(q)=half rise=1 from=1.5n
meas tran ck_fall when v(ck)=half rise=4
meas tran q_fall when v(q)=half fall=1 from=3.5n
meas tran charge integ i(vsup) from=0.5n to=3.5n
let decide_rise_ps = 1e12*(q_rise - ck_rise)
let decide_fall_ps = 1e12*(q_fall - ck_fall)
let energy_fj = -1e15*charge*supply/3
echo RESULT decide_rise_ps $&decide_rise_ps
echo RESULT decide_fall_ps $&decide_fall_ps
echo RESULT energy_fj $&energy_fj
destroy all

* SAME AT 500 MHZ
* The threshold is searched again, because the longer reset phase lets tail1
* sag further and moves it.
let clock = vector(7)
let clock[0] = 0
let clock[1] = supply
let clock[2] = 1e-9
let clock[3] = 40e-12
let clock[4] = 40e-12
let clock[5] = 960e-12
let clock[6] = 2e-9
alter @vck[pulse] = clock
let index = 1
while index < 18
  let sequence[index] = 0
  let index = index + 2
end
alter @vpattern[pwl] = sequence
let wave[2] = 2.05e-9
let side = 0
while side < 2
  let wave[0] = 0.2*side - 0.1
  let low = -0.4
  let high = 0.4
  let step = 0
  while step < 14
    let wave[1] = (low + high)/2
    alter @vstep[pulse] = wave
    tran 5p 3.98n
    meas tran qlevel find v(q) at=3.95n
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
let centre = mean(prior)
let offset_500m_mv = 1000*centre
echo RESULT offset_t16_500m_mv $&offset_500m_mv
let wave[0] = 0
let wave[1] = 0
alter @vstep[pulse] = wave
let slow = vector(18)
let slow[1] = centre - 0.02
let slow[2] = 2.05e-9
let slow[3] = centre - 0.02
let slow[4] = 2.09e-9
let slow[5] = centre + 0.001
let slow[6] = 4.05e-9
let slow[7] = centre + 0.001
let slow[8] = 4.09e-9
let slow[9] = centre + 0.02
let slow[10] = 6.05e-9
let slow[11] = centre + 0.02
let slow[12] = 6.09e-9
let slow[13] = centre - 0.001
let slow[14] = 8.05e-9
let slow[15] = centre - 0.001
let slow[16] = 8.09e-9
let slow[17] = centre - 0.001
alter @vpattern[pwl] = slow
tran 2p 9n
meas tran ck_rise when v(ck)=half rise=2
meas tran q_rise when v(q)=half rise=1 from=3n
meas tran ck_fall when v(ck)=half rise=4
meas tran q_fall when v(q)=half fall=1 from=7n
meas tran q_low find v(q) at=8.95n
let decide_rise_500m_ps = 1e12*(q_rise - ck_rise)
let decide_fall_500m_ps = 1e12*(q_fall - ck_fall)
echo RESULT decide_rise_500m_ps $&decide_rise_500m_ps
echo RESULT decide_fall_500m_ps $&decide_fall_500m_ps
echo RESULT q_held_500m_v $&q_low
.endc
.end
