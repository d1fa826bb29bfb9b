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
let prior = vector(2)
let prior_source = vector(2)
let tried = vector(13)
let seen = vector(13)
let threshold = vector(2)
let hysteresis = vector(2)
let overdrive = vector(4)
let common = vector(4)
let timing = vector(4)
let decision_flag = 0*vector(4)

* Scalars set inside the loops are made here, in the constant plot, because
* destroy all takes every vector made while a transient plot is current.
let unit = 0
let side = 0
let step = 0
let polarity = 0
let pass = 0
let entry = 0
let low = 0
let high = 0
let test = 0
let centre = 0
let gain = 0
let slope = 0
let sign = 0
let wanted = 0
let got = 0
let last_got = 0
let last_level = 0
let error = 0
let first = 0
let edge = 0
let change = 0
let sample_at = 0
let read_at = 0
let stop = 0
let window_start = 0
let window_end = 0

* Every run holds its first level for nine strobe periods, because the
* clocked SAs lift ref and the TIA output by up to 40 mV from the DC
* operating point (ss, -10 C) with a time constant near 1 ns. The tenth
* decision of the SA under test is the one judged.
let warm = 9e-9

let unit = 0
while unit < 2
  if unit = 0
    set sa = a
  else
    set sa = b
  end
  let first = 0.5e-9 + 0.5e-9*unit
  let edge = first + warm
  let change = edge - 0.75e-9
  let sample_at = edge - 5e-12
  let read_at = edge + 0.95e-9
  let stop = edge + 0.97e-9
  let setup[2] = change
  let setup[4] = change + 40e-12

  * THRESHOLD BY BISECTION
  * The source is bisected to 0.15 mV (about 0.04 mV at the SA inputs) for
  * the judged decision, after decisions at 0.1 V of source away on either
  * side. The inputs are read 5 ps before the strobe edge, ahead of the
  * kickback. The two results are averaged and their difference is the
  * hysteresis.
  let side = 0
  while side < 2
    let low = -0.3
    let high = 0.9
    let step = 0
    while step < 13
      let test = (low + high)/2
      let setup[1] = test + 0.2*side - 0.1
      let setup[3] = setup[1]
      let setup[5] = test
      alter @vpad[pwl] = setup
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
    let prior[side] = seen[12]
    let prior_source[side] = tried[12]
    let side = side + 1
  end
  let threshold[unit] = mean(prior)
  let hysteresis[unit] = abs(prior[0] - prior[1])
  let centre = mean(prior_source)

  * Steps 3 and 4 lie 37.5 mV of source apart, close enough to be linear.
  let gain = (seen[4] - seen[3])/(tried[4] - tried[3])

  * DECISION TIME
  * A rising decision at threshold + 1 mV follows decisions at - 10 mV, and a
  * falling one at - 1 mV follows + 10 mV. The test level is corrected by
  * the secant method on the inputs read at the judged edge, up to five
  * times, because the TIA output keeps part of the step from the level
  * before (about 70 % one period later at ss and -10 C).
  let polarity = 0
  while polarity < 2
    if unit = 0
      set tag = a_rise
      if polarity = 1
        set tag = a_fall
      end
    else
      set tag = b_rise
      if polarity = 1
        set tag = b_fall
      end
    end
    let sign = 1 - 2*polarity
    let wanted = 0.001*sign
    let setup[1] = centre - 0.01*sign/gain
    let setup[3] = setup[1]
    let setup[5] = centre + wanted/gain
    let slope = gain
    let pass = 0
    let error = 1
    while pass < 6
      alter @vpad[pwl] = setup
      tran 5p $&stop
      meas tran inp_level find v(xfe.ref_sense) at=$&sample_at
      meas tran inn_level find v(xfe.tia_sense) at=$&sample_at
      let got = inp_level - inn_level - threshold[unit]
      let error = abs(got - wanted)
      if error < 20e-6
        break
      end
      if pass = 5
        break
      end
      if pass > 0
        let slope = (got - last_got)/(setup[5] - last_level)
        if abs(slope) < 0.1*abs(gain)
          let slope = gain
        end
      end
      let last_got = got
      let last_level = setup[5]
      let setup[5] = setup[5] - (got - wanted)/slope
      destroy all
      let pass = pass + 1
    end

    * The last run stays loaded for its timing.
    let window_start = edge - 0.1e-9
    let window_end = edge + 0.1e-9
    meas tran ck_$tag when v(ck$sa)=$&half rise=1 from=$&window_start to=$&window_end
    if polarity = 0
      meas tran q_$tag when v(q$sa)=$&half rise=1 from=$&window_start to=$&stop
    else
      meas tran q_$tag when v(q$sa)=$&half fall=1 from=$&window_start to=$&stop
    end
    meas tran held_$tag find v(q$sa) at=$&read_at
    meas tran common_$tag avg v(xfe.ref_sense) from=$&change to=$&stop
    let entry = 2*unit + polarity
    let timing[entry] = 1e12*(q_$tag - ck_$tag)
    let overdrive[entry] = got*sign
    let common[entry] = common_$tag

    * q must hold its decision to the next edge, and the inputs must sit
    * within 0.1 mV of the intended 1 mV.
    if polarity = 0
      if held_$tag < 0.9*supply
        let decision_flag[entry] = 1
      end
    else
      if held_$tag > 0.1*supply
        let decision_flag[entry] = 1
      end
    end
    if error > 100e-6
      let decision_flag[entry] = 1
    end
    destroy all
    let polarity = polarity + 1
  end
  let unit = unit + 1
end

* RESULTS
let decision = timing + 1000*decision_flag
let decision_ps = vecmax(decision)
let decision_a_rise_ps = timing[0]
let decision_a_fall_ps = timing[1]
let decision_b_rise_ps = timing[2]
let decision_b_fall_ps = timing[3]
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
