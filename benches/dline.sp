rx_dline delay against code in normal and half modes
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/rx_dline.sp

.param vdd=1.8
* The corner sets the temperature, and a run by hand uses 27 C.

* TIMING
* Each code holds for one slot. The code settles, one strobe pulse enters, and the line
* empties before the slot ends, so every measured edge sees a single code.
.param edge=40p
.param lead=0.3n
.param slotnormal=5n widthnormal=0.5n
.param slothalf=9n widthhalf=1n
.param startnormal=5n
.param starthalf='startnormal+64*slotnormal'
.param stop='starthalf+64*slothalf'

* SUPPLY
vsupply vdd 0 {vdd}

* STROBE
vstrobenormal sn 0 pulse(0 {vdd} {startnormal+lead} {edge} {edge} {widthnormal-edge} {slotnormal} 64)
vstrobehalf sh sn pulse(0 {vdd} {starthalf+lead} {edge} {edge} {widthhalf-edge} {slothalf} 64)
rstrobe sh in 150

* MODE
vhalf hs 0 pwl(0 0 {starthalf-0.5n} 0 {starthalf-0.5n+edge} {vdd})
rhalf hs half 200

* CODES
vcode0n c0n 0 pulse(0 {vdd} {startnormal+slotnormal} {edge} {edge} {slotnormal-edge} {2*slotnormal} 32)
vcode0h c0h c0n pulse(0 {vdd} {starthalf+slothalf} {edge} {edge} {slothalf-edge} {2*slothalf} 32)
rcode0 c0h code0 200
vcode1n c1n 0 pulse(0 {vdd} {startnormal+2*slotnormal} {edge} {edge} {2*slotnormal-edge} {4*slotnormal} 16)
vcode1h c1h c1n pulse(0 {vdd} {starthalf+2*slothalf} {edge} {edge} {2*slothalf-edge} {4*slothalf} 16)
rcode1 c1h code1 200
vcode2n c2n 0 pulse(0 {vdd} {startnormal+4*slotnormal} {edge} {edge} {4*slotnormal-edge} {8*slotnormal} 8)
vcode2h c2h c2n pulse(0 {vdd} {starthalf+4*slothalf} {edge} {edge} {4*slothalf-edge} {8*slothalf} 8)
rcode2 c2h code2 200
vcode3n c3n 0 pulse(0 {vdd} {startnormal+8*slotnormal} {edge} {edge} {8*slotnormal-edge} {16*slotnormal} 4)
vcode3h c3h c3n pulse(0 {vdd} {starthalf+8*slothalf} {edge} {edge} {8*slothalf-edge} {16*slothalf} 4)
rcode3 c3h code3 200
vcode4n c4n 0 pulse(0 {vdd} {startnormal+16*slotnormal} {edge} {edge} {16*slotnormal-edge} {32*slotnormal} 2)
vcode4h c4h c4n pulse(0 {vdd} {starthalf+16*slothalf} {edge} {edge} {16*slothalf-edge} {32*slothalf} 2)
rcode4 c4h code4 200
vcode5n c5n 0 pulse(0 {vdd} {startnormal+32*slotnormal} {edge} {edge} {32*slotnormal-edge} {64*slotnormal} 1)
vcode5h c5h c5n pulse(0 {vdd} {starthalf+32*slothalf} {edge} {edge} {32*slothalf-edge} {64*slothalf} 1)
rcode5 c5h code5 200

* LINE
xline in code0 code1 code2 code3 code4 code5 half out outb vdd 0 rx_dline

* LOADS
* out carries two SA clock pins, the divider and the demultiplexer, outb two SA clock pins.
cloadout out 0 120f
cloadoutb outb 0 60f

* A 100 ps print step with trtol=1 keeps the delays within 2 ps of a 20 ps step run.
.options trtol=1
.save v(in) v(out) v(outb)
.tran 100p {stop}

.control
run

* DELAYS
* Every slot is found from its own input rising edge, so the deck holds no copy of the timing.
let threshold = 0.5*vecmax(v(in))
let rise = vector(128)
let fall = vector(128)
let skew = vector(128)
let failures = 0
let j = 0
while j lt 128
  let edge = -1
  let count = j + 1
  meas tran edge when v(in)=$&threshold rise=$&count
  let start = edge - 0.2e-9
  let r = -1
  let f = -1
  let s = -1
  meas tran r trig v(in) val=$&threshold rise=1 td=$&start targ v(out) val=$&threshold rise=1 td=$&start
  meas tran f trig v(in) val=$&threshold fall=1 td=$&start targ v(out) val=$&threshold fall=1 td=$&start
  meas tran s when v(outb)=$&threshold rise=1 td=$&start
  let fallout = -1
  meas tran fallout when v(out)=$&threshold fall=1 td=$&start
  if edge lt 0 | r lt 0 | f lt 0 | s lt 0 | fallout lt 0
    let failures = failures + 1
  end
  let rise[j] = r*1e12
  let fall[j] = f*1e12
  let skew[j] = (s - fallout)*1e12
  let j = j + 1
end

* FIGURES
if failures gt 0
  echo "dline: $&failures slots without a complete measurement, no figures printed"
else
  let normalrise = rise[0,63]
  let normalfall = fall[0,63]
  let halfrise = rise[64,127]
  let halffall = fall[64,127]
  let steprise = normalrise[1,63] - normalrise[0,62]
  let stepfall = normalfall[1,63] - normalfall[0,62]
  let halfsteprise = halfrise[1,63] - halfrise[0,62]
  let halfstepfall = halffall[1,63] - halffall[0,62]
  let max_step_ps = 0.5*(vecmax(steprise) + vecmax(stepfall) + abs(vecmax(steprise) - vecmax(stepfall)))
  let min_step_ps = 0.5*(vecmin(steprise) + vecmin(stepfall) - abs(vecmin(steprise) - vecmin(stepfall)))
  let rangerise = normalrise[63] - normalrise[0]
  let rangefall = normalfall[63] - normalfall[0]
  let range_ps = 0.5*(rangerise + rangefall - abs(rangerise - rangefall))
  let half_max_step_ps = 0.5*(vecmax(halfsteprise) + vecmax(halfstepfall) + abs(vecmax(halfsteprise) - vecmax(halfstepfall)))
  let half_min_step_ps = 0.5*(vecmin(halfsteprise) + vecmin(halfstepfall) - abs(vecmin(halfsteprise) - vecmin(halfstepfall)))
  let halfrangerise = halfrise[63] - halfrise[0]
  let halfrangefall = halffall[63] - halffall[0]
  let half_range_ps = 0.5*(halfrangerise + halfrangefall - abs(halfrangerise - halfrangefall))
  let rise_delay0_ps = normalrise[0]
  let fall_delay0_ps = normalfall[0]
  let rise_delay63_ps = normalrise[63]
  let fall_delay63_ps = normalfall[63]
  let max_rise_fall_ps = vecmax(abs(normalrise - normalfall))
  let halfrisefall = vecmax(abs(halfrise - halffall))
  let skewlow = vecmin(skew)
  let skewhigh = vecmax(skew)
  echo "max_step_ps = $&max_step_ps"
  echo "min_step_ps = $&min_step_ps"
  echo "range_ps = $&range_ps"
  echo "half_max_step_ps = $&half_max_step_ps"
  echo "half_min_step_ps = $&half_min_step_ps"
  echo "half_range_ps = $&half_range_ps"
  echo "rise_delay0_ps = $&rise_delay0_ps"
  echo "fall_delay0_ps = $&fall_delay0_ps"
  echo "rise_delay63_ps = $&rise_delay63_ps"
  echo "fall_delay63_ps = $&fall_delay63_ps"
  echo "max_rise_fall_ps = $&max_rise_fall_ps"
  echo "dline: half mode largest rise-fall difference $&halfrisefall ps"
  echo "dline: outb rising after out falling, from $&skewlow to $&skewhigh ps"
end
.endc
.end
