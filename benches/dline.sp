rx_dline delay against code in normal and half modes
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/rx_dline.sp

.param vdd=1.8
* The corner sets the temperature, and a run by hand uses 27 C.

* TIMING
* Each code holds for one slot, and the line empties before the slot ends, so every
* measured edge sees a single code. Normal mode sends one 500 ps pulse a slot. Half mode
* sends two periods of the 500 MHz strobe and measures the second, whose edges follow the
* history of a continuous strobe. One more slot at half code 0 closes the run.
.param edge=40p
.param lead=0.3n
.param slotnormal=4.5n widthnormal=0.5n
.param slothalf=9.5n widthhalf=1n periodhalf=2n
.param startnormal=2n
.param starthalf='startnormal+64*slotnormal'
.param stop='starthalf+65*slothalf'

* SUPPLY
vsupply vdd 0 {vdd}

* STROBE
vstrobenormal sn 0 pulse(0 {vdd} {startnormal+lead} {edge} {edge} {widthnormal-edge} {slotnormal} 64)
vstrobehalf1 sh1 sn pulse(0 {vdd} {starthalf+lead} {edge} {edge} {widthhalf-edge} {slothalf} 65)
vstrobehalf2 sh2 sh1 pulse(0 {vdd} {starthalf+lead+periodhalf} {edge} {edge} {widthhalf-edge} {slothalf} 65)
rstrobe sh2 in 150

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

* The default trtol of 7 moves the code 0 delay by 160 ps at this print step, so it stays at 1.
.options trtol=1
.save v(in) v(out) v(outb)
.tran 100p {stop}

.control
run

* SLOTS
* Every slot is found from its own first input edge, so the deck holds no copy of the timing.
* The input edge that starts the next slot closes the window in which the output must answer.
let threshold = 0.5*vecmax(v(in))
let first = vector(129)
let j = 0
while j lt 129
  let count = j + 1
  if j gt 64
    let count = 65 + 2*(j - 64)
  end
  let t = -1
  meas tran t when v(in)=$&threshold rise=$&count
  let first[j] = t
  let j = j + 1
end

* DELAYS
* The normal slots time their only pulse and the half slots their second one.
let rise = 0*vector(128)
let fall = 0*vector(128)
let skew = 0*vector(128)
let lost = 0*vector(128)
let j = 0
while j lt 128
  let start = first[j] - 0.2e-9
  let finish = first[j+1] - 0.2e-9
  let pulse = 1
  if j gt 63
    let pulse = 2
  end
  let inrise = -1
  let infall = -1
  let outrise = -1
  let outfall = -1
  let outbrise = -1
  meas tran inrise when v(in)=$&threshold rise=$&pulse td=$&start
  meas tran infall when v(in)=$&threshold fall=$&pulse td=$&start
  meas tran outrise when v(out)=$&threshold rise=$&pulse td=$&start
  meas tran outfall when v(out)=$&threshold fall=$&pulse td=$&start
  meas tran outbrise when v(outb)=$&threshold rise=$&pulse td=$&start
  let rise[j] = (outrise - inrise)*1e12
  let fall[j] = (outfall - infall)*1e12
  let skew[j] = (outbrise - outfall)*1e12
  if outrise lt start | outfall lt start | outbrise lt start | outrise gt finish | outfall gt finish
    let lost[j] = 1
  end
  let j = j + 1
end

* FIGURES
* A lost code stops the half-mode figures at the code before it, so they stay printed.
let normallost = 64*mean(lost[0,63])
let half_lost_codes = 64*mean(lost[64,127])
let lasthalf = 127
let j = 127
while j gt 64
  if lost[j] gt 0
    let lasthalf = j - 1
  end
  let j = j - 1
end
if lasthalf lt 65
  let lasthalf = 65
end
let normalrise = rise[0,63]
let normalfall = fall[0,63]
let halfrise = rise[64,$&lasthalf]
let halffall = fall[64,$&lasthalf]
let last = length(halfrise) - 1
let lastbefore = last - 1
let steprise = normalrise[1,63] - normalrise[0,62]
let stepfall = normalfall[1,63] - normalfall[0,62]
let halfsteprise = halfrise[1,$&last] - halfrise[0,$&lastbefore]
let halfstepfall = halffall[1,$&last] - halffall[0,$&lastbefore]
let max_step_ps = 0.5*(vecmax(steprise) + vecmax(stepfall) + abs(vecmax(steprise) - vecmax(stepfall)))
let min_step_ps = 0.5*(vecmin(steprise) + vecmin(stepfall) - abs(vecmin(steprise) - vecmin(stepfall)))
let rangerise = normalrise[63] - normalrise[0]
let rangefall = normalfall[63] - normalfall[0]
let range_ps = 0.5*(rangerise + rangefall - abs(rangerise - rangefall))
let half_max_step_ps = 0.5*(vecmax(halfsteprise) + vecmax(halfstepfall) + abs(vecmax(halfsteprise) - vecmax(halfstepfall)))
let half_min_step_ps = 0.5*(vecmin(halfsteprise) + vecmin(halfstepfall) - abs(vecmin(halfsteprise) - vecmin(halfstepfall)))
let halfrangerise = halfrise[$&last] - halfrise[0]
let halfrangefall = halffall[$&last] - halffall[0]
let half_range_ps = 0.5*(halfrangerise + halfrangefall - abs(halfrangerise - halfrangefall))
let rise_delay0_ps = normalrise[0]
let fall_delay0_ps = normalfall[0]
let rise_delay63_ps = normalrise[63]
let fall_delay63_ps = normalfall[63]
let max_rise_fall_ps = vecmax(abs(normalrise - normalfall))
let halfrisefall = vecmax(abs(halfrise - halffall))
let skewlow = vecmin(skew[0,63])
let skewhigh = vecmax(skew[0,63])
let halfrise0 = halfrise[0]
let halfrise63 = halfrise[$&last]
echo "max_step_ps = $&max_step_ps"
echo "min_step_ps = $&min_step_ps"
echo "range_ps = $&range_ps"
echo "half_max_step_ps = $&half_max_step_ps"
echo "half_min_step_ps = $&half_min_step_ps"
echo "half_range_ps = $&half_range_ps"
echo "half_lost_codes = $&half_lost_codes"
echo "rise_delay0_ps = $&rise_delay0_ps"
echo "fall_delay0_ps = $&fall_delay0_ps"
echo "rise_delay63_ps = $&rise_delay63_ps"
echo "fall_delay63_ps = $&fall_delay63_ps"
echo "max_rise_fall_ps = $&max_rise_fall_ps"
echo "dline: normal mode lost codes $&normallost"
echo "dline: half mode rising delay $&halfrise0 to $&halfrise63 ps, largest rise-fall difference $&halfrisefall ps"
echo "dline: outb rising after out falling, from $&skewlow to $&skewhigh ps"
.endc
.end
