rx_frontend sense-amplifier decision time at 1 mV
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/rx_tia.sp
.include ../spice/rx_ref.sp
.include ../spice/rx_sa.sp
.include ../spice/rx_frontend.sp
.param vdd=1.8

* SUPPLY
vsup vdd 0 {vdd}

* STROBES
* ckb is the complement of cka, as rx_dline drives them, so SA b decides
* 500 ps after SA a and each sees the other's kickback and reset.
vcka ckas 0 pulse(0 {vdd} 0.5n 40p 40p 460p 1n)
vckb ckbs 0 pulse({vdd} 0 0.5n 40p 40p 460p 1n)
rcka ckas cka 100
rckb ckbs ckb 100

* PAD
* The source through 1 kohm stands in for the driver's long-run current, and
* 1.5 pF for the line. A higher source voltage pushes current into the pad,
* lowers the TIA output and raises inp - inn at both SAs.
vpad source 0 pwl(0 0.3 1n 0.3)
rpad source pad 1k
cline pad 0 1.5p

* CONTROLS
vcal cals 0 0
ven ens 0 {vdd}
rcal cals cal 200
ren ens en 200

* TRIM CODE 16 ON BOTH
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

* OUTPUT LOADS
* each q drives an rx_demux input inverter through 3 fF of route
xloadan qaload qa 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xloadap qaload qa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xloadbn qbload qb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xloadbp qbload qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cwqa qa 0 3f
cwqb qb 0 3f
cwqaload qaload 0 1f
cwqbload qbload 0 1f

.control
set num_threads=1
let supply = @vsup[dc]
let half = supply/2
let setup = vector(6)
let sequence = vector(14)
let target = vector(4)
let target[0] = -0.01
let target[1] = 0.001
let target[2] = 0.01
let target[3] = -0.001
let level = vector(4)
let measured = vector(4)
let prior = vector(2)
let prior_source = vector(2)
let tried = vector(14)
let seen = vector(14)
let threshold = vector(2)
let hysteresis = vector(2)
let overdrive = vector(4)
let common = vector(2)
let decision = vector(2)
let rise = vector(2)
let fall = vector(2)

let unit = 0
while unit < 2
  if unit = 0
    set sa = a
  else
    set sa = b
  end
  let offset = 0.5e-9*unit
  let first = 0.5e-9 + offset
  let change = first + 0.25e-9

  * THRESHOLD BY BISECTION
  * The source is bisected to 75 uV (about 0.02 mV at the SA inputs) for the
  * second decision of a run, after a first decision 0.1 V of source away on
  * either side. The input is read 5 ps before the strobe edge, ahead of the
  * kickback. The two results are averaged and their difference is the
  * hysteresis.
  let side = 0
  while side < 2
    let low = -0.3
    let high = 0.9
    let step = 0
    while step < 14
      let test = (low + high)/2
      let setup[0] = 0
      let setup[1] = test + 0.2*side - 0.1
      let setup[2] = change
      let setup[3] = setup[1]
      let setup[4] = change + 40e-12
      let setup[5] = test
      alter @vpad[pwl] = setup
      let stop = first + 1.95e-9
      let read_at = first + 1.9e-9
      let sample_at = first + 1e-9 - 5e-12
      tran 5p $&stop
      meas tran qlevel find v(q$sa) at=$&read_at
      meas tran inp_level find v(xfe.ref_sense) at=$&sample_at
      meas tran inn_level find v(xfe.tia_sense) at=$&sample_at
      let tried[step] = test
      let seen[step] = inp_level - inn_level
      if qlevel > half
        let high = test
      else
        let low = test
      end
      destroy all
      let step = step + 1
    end
    let prior[side] = seen[13]
    let prior_source[side] = tried[13]
    let side = side + 1
  end
  let threshold[unit] = mean(prior)
  let hysteresis[unit] = abs(prior[0] - prior[1])
  let centre = mean(prior_source)

  * Steps 3 and 4 lie 37.5 mV of source apart, close enough to be linear.
  let gain = (seen[4] - seen[3])/(tried[4] - tried[3])

  * DECISION TIME
  * The inputs go to threshold - 10 mV, + 1 mV, + 10 mV and - 1 mV on four
  * successive edges. The source levels are corrected up to three times from
  * the inputs read at each edge, since the line is still settling from the
  * previous level.
  let entry = 0
  while entry < 4
    let level[entry] = centre + target[entry]/gain
    let entry = entry + 1
  end
  let pass = 0
  let error = 1
  while pass < 4
    let sequence[0] = 0
    let sequence[1] = level[0]
    let entry = 1
    while entry < 4
      let sequence[4*entry - 2] = change + 1e-9*(entry - 1)
      let sequence[4*entry - 1] = level[entry - 1]
      let sequence[4*entry] = change + 1e-9*(entry - 1) + 40e-12
      let sequence[4*entry + 1] = level[entry]
      let entry = entry + 1
    end
    alter @vpad[pwl] = sequence
    let stop = first + 4e-9
    tran 2p $&stop
    let entry = 0
    while entry < 4
      let sample_at = first + 1e-9*entry - 5e-12
      meas tran inp_level find v(xfe.ref_sense) at=$&sample_at
      meas tran inn_level find v(xfe.tia_sense) at=$&sample_at
      let measured[entry] = inp_level - inn_level - threshold[unit]
      let entry = entry + 1
    end
    let error = abs(measured[1] - target[1])
    if abs(measured[3] - target[3]) > error
      let error = abs(measured[3] - target[3])
    end
    if error < 20e-6
      break
    end
    if pass = 3
      break
    end
    let entry = 0
    while entry < 4
      let level[entry] = level[entry] - (measured[entry] - target[entry])/gain
      let entry = entry + 1
    end
    destroy all
    let pass = pass + 1
  end

  * The last run stays loaded for its timing.
  let window_start = first + 0.9e-9
  let window_end = first + 1.1e-9
  meas tran ck_rise_$sa when v(ck$sa)=$&half rise=1 from=$&window_start to=$&window_end
  meas tran q_rise_$sa when v(q$sa)=$&half rise=1 from=$&window_start to=$&stop
  let window_start = first + 2.9e-9
  let window_end = first + 3.1e-9
  meas tran ck_fall_$sa when v(ck$sa)=$&half rise=1 from=$&window_start to=$&window_end
  meas tran q_fall_$sa when v(q$sa)=$&half fall=1 from=$&window_start to=$&stop
  let held_at = first + 1.99e-9
  meas tran held_high_$sa find v(q$sa) at=$&held_at
  let held_at = first + 3.99e-9
  meas tran held_low_$sa find v(q$sa) at=$&held_at
  meas tran common_$sa avg v(xfe.ref_sense) from=$&first to=$&stop
  let rise[unit] = 1e12*(q_rise_$sa - ck_rise_$sa)
  let fall[unit] = 1e12*(q_fall_$sa - ck_fall_$sa)
  let decision[unit] = rise[unit]
  if fall[unit] > rise[unit]
    let decision[unit] = fall[unit]
  end

  * q must hold each 1 mV decision until the next edge, and the inputs must
  * sit within 0.1 mV of the intended 1 mV.
  if held_high_$sa < 0.9*supply
    let decision[unit] = 1000
  end
  if held_low_$sa > 0.1*supply
    let decision[unit] = 1000
  end
  if error > 100e-6
    let decision[unit] = 1000
  end
  let overdrive[2*unit] = measured[1]
  let overdrive[2*unit + 1] = -measured[3]
  let common[unit] = common_$sa
  destroy all
  let unit = unit + 1
end

* RESULTS
let decision_ps = vecmax(decision)
let decision_a_rise_ps = rise[0]
let decision_a_fall_ps = fall[0]
let decision_b_rise_ps = rise[1]
let decision_b_fall_ps = fall[1]
let threshold_a_mv = 1000*threshold[0]
let threshold_b_mv = 1000*threshold[1]
let hysteresis_a_mv = 1000*hysteresis[0]
let hysteresis_b_mv = 1000*hysteresis[1]
let overdrive_min_mv = 1000*vecmin(overdrive)
let overdrive_max_mv = 1000*vecmax(overdrive)
let common_mode_mv = 1000*mean(common)
echo decision_ps = $&decision_ps
echo decision_a_rise_ps = $&decision_a_rise_ps
echo decision_a_fall_ps = $&decision_a_fall_ps
echo decision_b_rise_ps = $&decision_b_rise_ps
echo decision_b_fall_ps = $&decision_b_fall_ps
echo threshold_a_mv = $&threshold_a_mv
echo threshold_b_mv = $&threshold_b_mv
echo hysteresis_a_mv = $&hysteresis_a_mv
echo hysteresis_b_mv = $&hysteresis_b_mv
echo overdrive_min_mv = $&overdrive_min_mv
echo overdrive_max_mv = $&overdrive_max_mv
echo common_mode_mv = $&common_mode_mv
.endc
.end
