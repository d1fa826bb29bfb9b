Strobe path from a parked DQS through the release of hold and an 8-word preamble
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/mux2.sp
.include ../spice/tx_driver.sp
.include ../spice/channel.sp
.include ../spice/rx_tia_core.sp
.include ../spice/rx_tia.sp
.include ../spice/rx_limiter.sp
.include ../spice/rx_dline.sp
.include ../spice/byte_load.sp

.param vdd=1.8
.param route_rscale=1 route_cscale=1
.param edge=40p

* SUPPLY
vsupply vdd 0 {vdd}

* CONTROLS
* DQS is parked low from the start. The receiver's en rises at 4 ns with hold already high,
* as at wake, and hold stays high until its release.
rtxon txon vdd 1k
ven en_src 0 pwl(0 0 3.98n 0 4.02n {vdd})
ren en_src en 100
rhigh high vdd 1k
rlow low 0 1k

* 2 GB/S, HOLD RELEASED 4 NS BEFORE THE PREAMBLE
* ckq rises at 0.25 ns + k ns. d1 of mux2 rises in the low phase before 36.25 ns, so the
* first DQS edge is the rising one at 36.25 ns. DQS runs on into the framing word and stops
* at 74 ns, after this path is measured, so that it adds no time steps to the other.
vclockn ckn_src 0 pulse(0 {vdd} {0.25n-edge/2} {edge} {edge} {0.5n-edge} 1n)
rclockn ckn_src ckn 50
vstartn startn_src 0 pwl(0 0 35.98n 0 36.02n {vdd} 73.98n {vdd} 74.02n 0)
rstartn startn_src startn 1k
vholdn holdn_src 0 pwl(0 {vdd} 32.23n {vdd} 32.27n 0)
rholdn holdn_src holdn 1k
xmuxn low startn ckn dqsn vdd 0 mux2
xdrivern dqsn txon padn vdd 0 tx_driver
xchanneln padn rxn 0 0 0 0 channel rscale={route_rscale} cscale={route_cscale}
xparktn padn parktn low vdd 0 rx_tia
xparkrn 0 low rxn vdd 0 tx_driver
xtian rxn tian en vdd 0 rx_tia
xlimitern tian en holdn limn vdd 0 rx_limiter
xlinen limn low low low low low high low ckan ckbn vdd 0 rx_dline
xbyten limn vdd 0 byte_load
cloadan ckan 0 120f
cloadbn ckbn 0 60f

* 1 GB/S WITH HALF, HOLD RELEASED 8 NS BEFORE THE PREAMBLE
vclockh ckh_src 0 pulse(0 {vdd} {0.5n-edge/2} {edge} {edge} {1n-edge} 2n)
rclockh ckh_src ckh 50
vstarth starth_src 0 pwl(0 0 39.98n 0 40.02n {vdd})
rstarth starth_src starth 1k
vholdh holdh_src 0 pwl(0 {vdd} 32.48n {vdd} 32.52n 0)
rholdh holdh_src holdh 1k
xmuxh low starth ckh dqsh vdd 0 mux2
xdriverh dqsh txon padh vdd 0 tx_driver
xchannelh padh rxh 0 0 0 0 channel rscale={route_rscale} cscale={route_cscale}
xparkth padh parkth low vdd 0 rx_tia
xparkrh 0 low rxh vdd 0 tx_driver
xtiah rxh tiah en vdd 0 rx_tia
xlimiterh tiah en holdh limh vdd 0 rx_limiter
xlineh limh low low low low low high high ckah ckbh vdd 0 rx_dline
xbyteh limh vdd 0 byte_load
cloadah ckah 0 120f
cloadbh ckbh 0 60f

.options trtol=1
.csparam supply={vdd}
.save v(dqsn) v(limn) v(ckan) v(dqsh) v(limh) v(ckah)
* The run ends 11.5 ns after the last measured half-rate DQS edge. At ss and -10 C the
* strobe path with half set took longer than 6.5 ns.
.tran 2p 116n 0 10p

.control
set num_threads=1
option klu
let points = 0
run
let points = length(v(ckan))
if points lt 100
  echo "transient failed: no waveform"
  quit 1
end
let threshold = 0.5*supply
let periods = 32
let budget = 20e-12

let pathindex = 0
let parkstart = 0.2e-9
foreach path n h
  let period = 1e-9
  let stop = 73.5e-9
  if pathindex eq 1
    let period = 2e-9
    let stop = 116e-9
  end

  * CROSSINGS
  * Every crossing of half the supply at dqs, the limiter output and cka, in time order,
  * with its sign (1 rising, -1 falling).
  foreach node dqs lim cka
    let wave = v({$node}{$path}) - threshold
    let t = time
    let count = length(t)
    let at = vector(400)*0
    let sense = vector(400)*0
    let found = 0
    let index = 1
    while index lt count
      if t[index] gt stop
        break
      end
      if wave[index-1]*wave[index] lt 0 | (wave[index] eq 0 & wave[index-1] ne 0)
        if found lt 400
          let at[found] = t[index-1] + (t[index]-t[index-1])*wave[index-1]/(wave[index-1]-wave[index])
          let sense[found] = 1
          if wave[index] lt wave[index-1]
            let sense[found] = -1
          end
        end
        let found = found + 1
      end
      let index = index + 1
    end
    if found ge 400
      echo "$node$path: more than 400 crossings"
      quit 1
    end
    let {$node}at = at
    let {$node}sense = sense
    let {$node}count = found
  end

  * DQS EDGES
  if dqscount lt 2*periods + 1
    echo "dqs$path: fewer than $&periods periods"
    quit 1
  end
  if dqssense[0] lt 0
    echo "dqs$path: the first DQS edge falls"
    quit 1
  end
  let rises = vector(periods+1)*0
  let falls = vector(periods)*0
  let k = 0
  while k lt periods
    let rises[k] = dqsat[2*k]
    let falls[k] = dqsat[2*k+1]
    let k = k + 1
  end
  let rises[periods] = dqsat[2*periods]

  * LIMITER DELAY
  * The limiter answers a DQS edge within one period, so the delay of each direction is the
  * time from the run's last limiter crossing to the last opposite DQS edge before it.
  let delayrise = -1
  let delayfall = -1
  let j = limcount - 1
  while j ge 0
    let i = dqscount - 1
    while i ge 0
      if dqsat[i] lt limat[j] & dqssense[i] eq -limsense[j]
        break
      end
      let i = i - 1
    end
    if i ge 0 & limsense[j] gt 0 & delayrise lt 0
      let delayrise = limat[j] - dqsat[i]
    end
    if i ge 0 & limsense[j] lt 0 & delayfall lt 0
      let delayfall = limat[j] - dqsat[i]
    end
    if delayrise ge 0 & delayfall ge 0
      break
    end
    let j = j - 1
  end
  if delayrise lt 0 | delayfall lt 0
    echo "lim$path: no limiter edge answers the strobe"
    quit 1
  end

  * EDGES WHILE PARKED
  * The limiter output is held low, and the first DQS edge (rising) drives it low too, so
  * no edge may come before the answer to the first falling DQS edge. cka is counted up to
  * 1 ns after that, sooner than the delay line at code 32 passes any edge.
  let answer = falls[0] + delayrise - period/4
  let parked = 0
  let j = 0
  while j lt limcount
    if limat[j] gt parkstart & limat[j] lt answer
      let parked = parked + 1
    end
    let j = j + 1
  end
  let j = 0
  while j lt ckacount
    if ckaat[j] gt parkstart & ckaat[j] lt answer + 1e-9
      let parked = parked + 1
    end
    let j = j + 1
  end

  * LIMITER PULSES
  * Period k's falling DQS edge must raise the limiter output near its delay and the next
  * rising DQS edge must lower it, with no other crossing between. pulse[k] is the index of
  * the rising crossing among the limiter's crossings, or -1.
  let pulse = vector(periods)*0 - 1
  let k = 0
  while k lt periods
    let opens = falls[k] + delayrise - period/4
    let closes = rises[k+1] + delayfall + period/4
    let j = 0
    let inside = 0
    let first = -1
    while j lt limcount
      if limat[j] gt opens & limat[j] lt closes
        let inside = inside + 1
        if first lt 0
          let first = j
        end
      end
      let j = j + 1
    end
    if inside eq 2
      if limsense[first] gt 0 & limat[first] lt opens + period/2 & limat[first+1] gt closes - period/2
        let pulse[k] = first
      end
    end
    let k = k + 1
  end

  * CKA PULSES
  * The delay line passes the limiter's crossings in order, so the n-th crossing of cka
  * answers the n-th of the limiter. A pulse that the line swallows or splits shifts that
  * count, and the delay check below then fails every period after it.
  if pulse[periods-1] lt 0
    echo "lim$path: the last preamble period has no clean limiter pulse"
    quit 1
  end
  let last = pulse[periods-1]
  if last+1 ge ckacount
    echo "cka$path: the run ends before the last preamble period reaches cka"
    quit 1
  end
  let delay = ckaat[last] - limat[last]
  let errors = vector(periods)*0
  let clean = vector(periods)*0
  let k = 0
  while k lt periods
    let j = pulse[k]
    if j ge 0 & j+1 lt ckacount
      let ckahigh = ckaat[j+1] - ckaat[j]
      if ckasense[j] lt 0
        let ckahigh = period - ckahigh
      end
      let errors[k] = ckahigh - period/2
      let drift = ckaat[j] - limat[j] - delay
      if abs(drift) lt period/4 & abs(errors[k]) le budget & ckasense[j] eq ckasense[last]
        let clean[k] = 1
      end
    end
    let k = k + 1
  end
  let from = periods
  let k = periods - 1
  while k ge 0
    if clean[k] lt 1
      break
    end
    let from = k
    let k = k - 1
  end

  * DUTY-CYCLE ERROR AT THE END
  let settled = 0
  let k = periods - 8
  while k lt periods
    if pulse[k] lt 0
      echo "lim$path: period $&k has no clean limiter pulse"
      quit 1
    end
    let settled = settled + errors[k]/8
    let k = k + 1
  end

  let riseps = delayrise*1e12
  let fallps = delayfall*1e12
  let delayps = delay*1e12
  let settledps = settled*1e12
  echo "path $path: limiter out $&riseps ps after falling DQS and $&fallps ps after rising DQS, cka $&delayps ps after the limiter"
  let k = 0
  while k lt periods
    let errorps = errors[k]*1e12
    let flag = clean[k]
    echo "path $path period $&k: clean $&flag, cka duty-cycle error $&errorps ps"
    let k = k + 1
  end
  if pathindex eq 0
    echo "park_edges = $&parked"
    echo "clean_period = $&from"
    echo "end_duty_ps = $&settledps"
  end
  if pathindex eq 1
    echo "park_edges_half = $&parked"
    echo "clean_period_half = $&from"
    echo "end_duty_half_ps = $&settledps"
  end
  let pathindex = pathindex + 1
end
quit 0
.endc
.end
