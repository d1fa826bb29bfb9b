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

* Only the nets read below are kept, to save memory and time on the
* extracted block.
save v(source) v(cka) v(ckb) v(qa) v(qb) v(xfe.ref) v(xfe.tia)

* Scalars set inside the loops are made here, in the constant plot, because
* destroy all takes every vector made while a transient plot is current.
let ramp = vector(8)
let steps = vector(30)
let levels = vector(8)
let diff = vector(120)
let decided = vector(120)
let level = vector(120)
let delta = vector(4)
let threshold = vector(2)
let hysteresis = vector(2)
let centre = vector(2)
let found = 0*vector(2)
let wanted = vector(4)
let got = vector(4)
let error = vector(4)
let last_got = vector(4)
let last_level = vector(4)
let slope = vector(4)
let overdrive = vector(4)
let common = vector(4)
let timing = 1000 + 0*vector(4)
let decision_flag = 0*vector(4)
let stage = 0
let count = 0
let peak = 0
let stop = 0
let unit = 0
let k = 0
let i = 0
let slot = 0
let edge = 0
let change = 0
let sample_at = 0
let read_at = 0
let window_start = 0
let window_end = 0
let low = 0
let high = 0
let gain = 0.2
let guess = 0
let guess_late = 0
let up = 0
let up_level = 0
let down_level = 0
let up_diff = 0
let down_diff = 0
let up_found = 0
let down_found = 0
let index = 0
let limit = 5e-12
let candidate = 0
let settled = 0
let settled_level = 0
let pass = 0
let entry = 0
let sign = 0
let polarity = 0

* THRESHOLD BY RAMPS
* Three ramps of the source narrow the search: the full range at about
* 20 mV of input a strobe, 32 mV around the first change at 2 mV a
* strobe, and 3.5 mV up and back down at 0.2 mV a strobe. Each ramp
* starts after a 4 ns hold. The first three edges are not searched, because at
* ss the SAs decide high at any input for up to 3 ns after the start. Both
* SAs are read at every edge, 5 ps ahead of the strobe and its kickback. A
* threshold lies between the inputs of the two edges where the decision
* changes, so the last ramp places each direction's threshold within
* 0.1 mV. Their mean is the threshold and their difference the hysteresis.
* The first two ramps run with step limits of 20 and 10 ps to save time.
* A 20 ps limit moved the threshold by 0.8 mV on the schematic, which the
* fine ramp's window allows for.
let delta[0] = -0.024
let delta[1] = 0.008
let delta[2] = -0.002
let delta[3] = 0.0015
let stage = 0
while stage < 3
  if stage = 0
    let low = -0.3
    let high = 0.9
    let ramp[2] = 4e-9
    let ramp[4] = 16e-9
    let ramp[6] = 17e-9
    let count = 15
    let peak = 15
    let stop = 16e-9
    let limit = 20e-12
  end
  if stage = 1
    let low = guess + delta[0]/gain
    let high = guess + delta[1]/gain
    let ramp[2] = 4e-9
    let ramp[4] = 20e-9
    let ramp[6] = 21e-9
    let count = 19
    let peak = 19
    let stop = 20e-9
    let limit = 10e-12
  end
  if stage = 2
    let low = guess + delta[2]/gain
    let high = guess_late + delta[3]/gain
    let up = 17.5*(high - low)*gain/(delta[3] - delta[2])
    if up < 17.5
      let up = 17.5
    end
    if up > 27
      let up = 27
    end
    let ramp[2] = 4e-9
    let ramp[4] = (4 + up)*1e-9
    let ramp[6] = (4.5 + 2*up)*1e-9
    let count = floor(3.5 + 2*up)
    let peak = floor(3.5 + up)
    let stop = (4 + 2*up)*1e-9
    let limit = 5e-12
  end
  let ramp[1] = low
  let ramp[3] = low
  let ramp[5] = high
  let ramp[7] = high
  if stage = 2
    let ramp[7] = low
  end
  alter @vpad[pwl] = ramp
  tran $&limit $&stop

  * READ EVERY EDGE
  let unit = 0
  while unit < 2
    if unit = 0
      set sa = a
    else
      set sa = b
    end
    let k = 0
    while k < count
      let slot = 60*unit + k
      let edge = 0.5e-9 + 0.5e-9*unit + 1e-9*k
      let sample_at = edge - 5e-12
      let read_at = edge + 0.95e-9
      meas tran inp_level find v(xfe.ref) at=$&sample_at
      meas tran inn_level find v(xfe.tia) at=$&sample_at
      meas tran source_level find v(source) at=$&sample_at
      meas tran qlevel find v(q$sa) at=$&read_at
      let diff[slot] = inp_level - inn_level
      let level[slot] = source_level
      if qlevel > half
        let decided[slot] = 1
      else
        let decided[slot] = 0
      end
      let k = k + 1
    end
    let unit = unit + 1
  end
  destroy all

  * FIND THE CHANGES
  let unit = 0
  while unit < 2
    let up_found = 0
    let down_found = 0
    let k = 3
    while k < count - 1
      let slot = 60*unit + k
      if k < peak
        if up_found = 0
          if decided[slot] = 0
            if decided[slot + 1] = 1
              let up_found = 1
              let up_diff = (diff[slot] + diff[slot + 1])/2
              let up_level = (level[slot] + level[slot + 1])/2
              if unit = 0
                let index = k
              end
            end
          end
        end
      else
        if down_found = 0
          if decided[slot] = 1
            if decided[slot + 1] = 0
              let down_found = 1
              let down_diff = (diff[slot] + diff[slot + 1])/2
              let down_level = (level[slot] + level[slot + 1])/2
            end
          end
        end
      end
      let k = k + 1
    end
    if stage < 2
      let found[unit] = up_found
      let centre[unit] = up_level
    else
      let found[unit] = up_found*down_found
      let threshold[unit] = (up_diff + down_diff)/2
      let hysteresis[unit] = abs(up_diff - down_diff)
      let centre[unit] = (up_level + down_level)/2
    end
    let unit = unit + 1
  end

  * The gain is taken from SA a's last edges before its change, because
  * the change itself moves the inputs.
  if stage < 2
    if found[0] = 1
      let low = index - 5
      let high = index
      if low < 4
        let low = 4
      end
      if high > low
        let gain = (diff[high] - diff[low])/(level[high] - level[low])
      end
    end
  end
  let guess = mean(centre)

  * The inputs lag the source on a ramp, by about 1 mV at the middle ramp's
  * rate. The fine ramp is therefore placed from the settled inputs at the
  * end of the middle ramp's hold, not from its source level. It runs from
  * below the earlier of the two changes to above the later one, and is
  * lengthened to keep its rate when the two amplifiers' thresholds lie apart.
  if stage = 1
    let settled = diff[3]
    let settled_level = level[3]
    let guess = 1
    let guess_late = -1
    let unit = 0
    while unit < 2
      let slot = 60*unit
      let k = 3
      while k < count - 1
        if decided[slot + k] = 0
          if decided[slot + k + 1] = 1
            let candidate = settled_level + (diff[slot + k] + diff[slot + k + 1] - 2*settled)/(2*gain)
            if candidate < guess
              let guess = candidate
            end
            if candidate > guess_late
              let guess_late = candidate
            end
            break
          end
        end
        let k = k + 1
      end
      let unit = unit + 1
    end
    if guess_late < guess
      let guess_late = guess
    end
  end
  let stage = stage + 1
end

* DECISION TIME
* One transient gives SA a its threshold - 10 mV, + 1 mV, + 10 mV and
* - 1 mV on four successive edges, after six periods at - 10 mV, and then
* gives SA b the same four on its own edges. SA b starts 1.5 ns after SA
* a's last judged edge, because a level needs 0.75 ns to settle. The judged
* levels are corrected by the secant method on the inputs read at their
* edges, in up to six transients.
let delta[0] = -0.010
let delta[1] = 0.001
let delta[2] = 0.010
let delta[3] = -0.001
let i = 0
while i < 8
  let unit = floor(i/4)
  let levels[i] = centre[unit] + delta[i - 4*unit]/gain
  let i = i + 1
end
let entry = 0
while entry < 4
  let unit = floor(entry/2)
  let wanted[entry] = 0.001 - 0.002*(entry - 2*unit)
  let slope[entry] = gain
  let entry = entry + 1
end
let stop = 14.97e-9

let pass = 0
while pass < 6
  let steps[1] = levels[0]
  let i = 1
  while i < 8
    let change = 6.5e-9 + 1e-9*i + 0.5e-9*floor(i/4) - 0.75e-9
    let steps[4*i - 2] = change
    let steps[4*i - 1] = levels[i - 1]
    let steps[4*i] = change + 40e-12
    let steps[4*i + 1] = levels[i]
    let i = i + 1
  end
  alter @vpad[pwl] = steps
  tran 5p $&stop

  * JUDGED INPUTS
  let entry = 0
  while entry < 4
    let unit = floor(entry/2)
    let i = 2*entry + 1
    let edge = 6.5e-9 + 1e-9*i + 0.5e-9*unit
    let sample_at = edge - 5e-12
    meas tran inp_level find v(xfe.ref) at=$&sample_at
    meas tran inn_level find v(xfe.tia) at=$&sample_at
    let got[entry] = inp_level - inn_level - threshold[unit]
    let error[entry] = abs(got[entry] - wanted[entry])
    let entry = entry + 1
  end
  if vecmax(error) < 20e-6
    break
  end
  if pass = 5
    break
  end

  * SECANT STEP
  * At ss SA b's falling level moved its input 2.2 times as far as the
  * ramps' gain, so a slope is kept within a quarter to four times that gain.
  let entry = 0
  while entry < 4
    let i = 2*entry + 1
    if pass > 0
      let slope[entry] = (got[entry] - last_got[entry])/(levels[i] - last_level[entry])
      if slope[entry]/gain < 0.25
        let slope[entry] = gain
      end
      if slope[entry]/gain > 4
        let slope[entry] = gain
      end
    end
    let last_got[entry] = got[entry]
    let last_level[entry] = levels[i]
    let levels[i] = levels[i] - (got[entry] - wanted[entry])/slope[entry]
    let entry = entry + 1
  end
  destroy all
  let pass = pass + 1
end

* TIMING
* The last run stays loaded for its timing.
let entry = 0
while entry < 4
  let unit = floor(entry/2)
  let polarity = entry - 2*unit
  if unit = 0
    set sa = a
    set tag = a_rise
    if polarity = 1
      set tag = a_fall
    end
  else
    set sa = b
    set tag = b_rise
    if polarity = 1
      set tag = b_fall
    end
  end
  let i = 2*entry + 1
  let edge = 6.5e-9 + 1e-9*i + 0.5e-9*unit
  let change = edge - 0.75e-9
  let read_at = edge + 0.95e-9
  let window_start = edge - 0.1e-9
  let window_end = edge + 0.1e-9
  let stop = edge + 0.97e-9
  meas tran ck_$tag when v(ck$sa)=$&half rise=1 from=$&window_start to=$&window_end
  if polarity = 0
    meas tran q_$tag when v(q$sa)=$&half rise=1 from=$&window_start to=$&stop
  else
    meas tran q_$tag when v(q$sa)=$&half fall=1 from=$&window_start to=$&stop
  end
  meas tran held_$tag find v(q$sa) at=$&read_at
  meas tran common_$tag avg v(xfe.ref) from=$&change to=$&stop
  let timing[entry] = 1e12*(q_$tag - ck_$tag)
  let sign = 1 - 2*polarity
  let overdrive[entry] = got[entry]*sign
  let common[entry] = common_$tag

  * q must hold its decision to the next edge, the inputs must sit within
  * 0.1 mV of the intended 1 mV, and both ramps must have found the SA's
  * threshold.
  if polarity = 0
    if held_$tag < 0.9*supply
      let decision_flag[entry] = 1
    end
  else
    if held_$tag > 0.1*supply
      let decision_flag[entry] = 1
    end
  end
  if error[entry] > 100e-6
    let decision_flag[entry] = 1
  end
  if found[unit] = 0
    let decision_flag[entry] = 1
  end
  let entry = entry + 1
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
