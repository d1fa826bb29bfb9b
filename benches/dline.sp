rx_dline delay against code in normal and half modes
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/rx_dline.sp

.param vdd=1.8
* The corner sets the temperature, and a run by hand uses 27 C.

* TIMING
* Each code holds for one slot, and the line empties before the slot ends, so every measured
* edge sees a single code. The strobe starts 1.5 ns after the code changes, because newly
* connected half units share charge with their nodes and the dip runs some way down the line.
* Each slot sends two periods of the strobe and times the second, whose edges have the history
* of a running strobe. One more slot at half code 0 closes the run.
.param edge=40p
.param ahead=1.5n
.param slotnormal=8n widthnormal=0.5n periodnormal=1n
.param slothalf=14n widthhalf=1n periodhalf=2n
.param startnormal=2n
.param starthalf='startnormal+64*slotnormal'
.param stop='starthalf+65*slothalf'

* SENSITIVITY RUNS
* With sens set, every code bit rises together after the first slot, so two short slots give
* code 0 and code 63 in normal mode.
.param sens=0

* SUPPLY
vsupply vdd 0 {vdd}

* STROBE
vstrobenormal1 sn1 0 pulse(0 {vdd} {startnormal+ahead} {edge} {edge} {widthnormal-edge} {slotnormal} 64)
vstrobenormal2 sn2 sn1 pulse(0 {vdd} {startnormal+ahead+periodnormal} {edge} {edge} {widthnormal-edge} {slotnormal} 64)
vstrobehalf1 sh1 sn2 pulse(0 {vdd} {starthalf+ahead} {edge} {edge} {widthhalf-edge} {slothalf} 65)
vstrobehalf2 sh2 sh1 pulse(0 {vdd} {starthalf+ahead+periodhalf} {edge} {edge} {widthhalf-edge} {slothalf} 65)
rstrobe sh2 in 150

* MODE
vhalf hs 0 pwl(0 0 {starthalf-0.5n} 0 {starthalf-0.5n+edge} {sens ? 0 : vdd})
rhalf hs half 200

* CODES
vcode0n c0n 0 pulse(0 {vdd} {startnormal+slotnormal} {edge} {edge} {sens ? 1u : slotnormal-edge} {sens ? 2u : 2*slotnormal} {sens ? 1 : 32})
vcode0h c0h c0n pulse(0 {sens ? 0 : vdd} {starthalf+slothalf} {edge} {edge} {slothalf-edge} {2*slothalf} 32)
rcode0 c0h code0 200
vcode1n c1n 0 pulse(0 {vdd} {startnormal+(sens ? 1 : 2)*slotnormal} {edge} {edge} {sens ? 1u : 2*slotnormal-edge} {sens ? 2u : 4*slotnormal} {sens ? 1 : 16})
vcode1h c1h c1n pulse(0 {sens ? 0 : vdd} {starthalf+2*slothalf} {edge} {edge} {2*slothalf-edge} {4*slothalf} 16)
rcode1 c1h code1 200
vcode2n c2n 0 pulse(0 {vdd} {startnormal+(sens ? 1 : 4)*slotnormal} {edge} {edge} {sens ? 1u : 4*slotnormal-edge} {sens ? 2u : 8*slotnormal} {sens ? 1 : 8})
vcode2h c2h c2n pulse(0 {sens ? 0 : vdd} {starthalf+4*slothalf} {edge} {edge} {4*slothalf-edge} {8*slothalf} 8)
rcode2 c2h code2 200
vcode3n c3n 0 pulse(0 {vdd} {startnormal+(sens ? 1 : 8)*slotnormal} {edge} {edge} {sens ? 1u : 8*slotnormal-edge} {sens ? 2u : 16*slotnormal} {sens ? 1 : 4})
vcode3h c3h c3n pulse(0 {sens ? 0 : vdd} {starthalf+8*slothalf} {edge} {edge} {8*slothalf-edge} {16*slothalf} 4)
rcode3 c3h code3 200
vcode4n c4n 0 pulse(0 {vdd} {startnormal+(sens ? 1 : 16)*slotnormal} {edge} {edge} {sens ? 1u : 16*slotnormal-edge} {sens ? 2u : 32*slotnormal} {sens ? 1 : 2})
vcode4h c4h c4n pulse(0 {sens ? 0 : vdd} {starthalf+16*slothalf} {edge} {edge} {16*slothalf-edge} {32*slothalf} 2)
rcode4 c4h code4 200
vcode5n c5n 0 pulse(0 {vdd} {startnormal+(sens ? 1 : 32)*slotnormal} {edge} {edge} {sens ? 1u : 32*slotnormal-edge} {sens ? 2u : 64*slotnormal} 1)
vcode5h c5h c5n pulse(0 {sens ? 0 : vdd} {starthalf+32*slothalf} {edge} {edge} {32*slothalf-edge} {64*slothalf} 1)
rcode5 c5h code5 200

* LINE
xline in code0 code1 code2 code3 code4 code5 half out outb vdd 0 rx_dline

* LOADS
* out carries two SA clock pins, the divider and the demultiplexer, outb two SA clock pins.
cloadout out 0 120f
cloadoutb outb 0 60f

* THERMOMETER
* The sensitivity runs step the temperature from the corner's own, which only this source reports.
btemp temp 0 v=temper
rtemp temp 0 1meg

* The default trtol of 7 moves the delays by about 200 ps and the rise-fall difference by up to 55 ps.
.options trtol=1
.save v(in) v(out) v(outb) v(code0) v(temp) v(vdd)
.tran 0.5n {stop}

.control
run

* SLOTS
* Every slot is found from its own first input edge, so the deck holds no copy of the timing.
* code0 toggles at every slot boundary, and that change closes the window in which the output
* must answer, because an edge still in the line would see two codes.
let supply = mean(v(vdd))
let corner = mean(v(temp))
let threshold = 0.5*supply
let first = 0*vector(129)
let j = 0
while j lt 129
  let count = 2*j + 1
  let t = -1
  meas tran t when v(in)=$&threshold rise=$&count
  let first[j] = t
  let j = j + 1
end

* DELAYS
* A slot is lost unless out rises exactly twice inside it, the first time after the strobe.
let rise = 0*vector(128)
let fall = 0*vector(128)
let skew = 0*vector(128)
let lost = 0*vector(128)
let j = 0
while j lt 128
  let start = first[j] - 0.2e-9
  let finish = -1
  meas tran finish when v(code0)=$&threshold cross=1 td=$&start
  let inrise = -1
  let infall = -1
  let outfirst = -1
  let outrise = -1
  let outfall = -1
  let outextra = -1
  let outbrise = -1
  meas tran inrise when v(in)=$&threshold rise=2 td=$&start
  meas tran infall when v(in)=$&threshold fall=2 td=$&start
  meas tran outfirst when v(out)=$&threshold rise=1 td=$&start
  meas tran outrise when v(out)=$&threshold rise=2 td=$&start
  meas tran outfall when v(out)=$&threshold fall=2 td=$&start
  meas tran outextra when v(out)=$&threshold rise=3 td=$&start
  meas tran outbrise when v(outb)=$&threshold rise=2 td=$&start
  let rise[j] = (outrise - inrise)*1e12
  let fall[j] = (outfall - infall)*1e12
  let skew[j] = (outbrise - outfall)*1e12
  if outfirst lt first[j] | outrise gt finish | outfall gt finish | outbrise gt finish | outextra lt finish
    let lost[j] = 1
  end
  let j = j + 1
end

* NORMAL MODE
let normallost = 64*mean(lost[0,63])
let normalrise = rise[0,63]
let normalfall = fall[0,63]
let steprise = normalrise[1,63] - normalrise[0,62]
let stepfall = normalfall[1,63] - normalfall[0,62]
let max_step_ps = 0.5*(vecmax(steprise) + vecmax(stepfall) + abs(vecmax(steprise) - vecmax(stepfall)))
let min_step_ps = 0.5*(vecmin(steprise) + vecmin(stepfall) - abs(vecmin(steprise) - vecmin(stepfall)))
let rangerise = normalrise[63] - normalrise[0]
let rangefall = normalfall[63] - normalfall[0]
let range_ps = 0.5*(rangerise + rangefall - abs(rangerise - rangefall))
let max_rise_fall_ps = vecmax(abs(normalrise - normalfall))
let rise_delay0_ps = normalrise[0]
let fall_delay0_ps = normalfall[0]
let rise_delay63_ps = normalrise[63]
let fall_delay63_ps = normalfall[63]
if normallost gt 0
  echo "dline: $&normallost normal-mode codes lost, so no normal-mode figure is printed"
else
  echo "max_step_ps = $&max_step_ps"
  echo "min_step_ps = $&min_step_ps"
  echo "range_ps = $&range_ps"
  echo "max_rise_fall_ps = $&max_rise_fall_ps"
  echo "rise_delay0_ps = $&rise_delay0_ps"
  echo "fall_delay0_ps = $&fall_delay0_ps"
  echo "rise_delay63_ps = $&rise_delay63_ps"
  echo "fall_delay63_ps = $&fall_delay63_ps"
end

* HALF MODE
* A lost code voids the half-mode range and steps, because they would no longer cover every
* code. The count is printed, and the delays up to the code before the first lost one go to the log.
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
let halfrise = rise[64,$&lasthalf]
let halffall = fall[64,$&lasthalf]
let last = length(halfrise) - 1
let lastbefore = last - 1
let halfsteprise = halfrise[1,$&last] - halfrise[0,$&lastbefore]
let halfstepfall = halffall[1,$&last] - halffall[0,$&lastbefore]
let half_max_step_ps = 0.5*(vecmax(halfsteprise) + vecmax(halfstepfall) + abs(vecmax(halfsteprise) - vecmax(halfstepfall)))
let half_min_step_ps = 0.5*(vecmin(halfsteprise) + vecmin(halfstepfall) - abs(vecmin(halfsteprise) - vecmin(halfstepfall)))
let halfrangerise = halfrise[$&last] - halfrise[0]
let halfrangefall = halffall[$&last] - halffall[0]
let half_range_ps = 0.5*(halfrangerise + halfrangefall - abs(halfrangerise - halfrangefall))
let half_max_rise_fall_ps = vecmax(abs(halfrise - halffall))
let half_rise_delay0_ps = halfrise[0]
let half_fall_delay0_ps = halffall[0]
let half_rise_delay63_ps = halfrise[$&last]
let half_fall_delay63_ps = halffall[$&last]
let halflastcode = lasthalf - 64
echo "half_lost_codes = $&half_lost_codes"
if half_lost_codes gt 0
  echo "dline: half mode up to code $&halflastcode only, range $&half_range_ps ps, steps $&half_min_step_ps to $&half_max_step_ps ps"
else
  echo "half_max_step_ps = $&half_max_step_ps"
  echo "half_min_step_ps = $&half_min_step_ps"
  echo "half_range_ps = $&half_range_ps"
  echo "half_max_rise_fall_ps = $&half_max_rise_fall_ps"
  echo "half_rise_delay0_ps = $&half_rise_delay0_ps"
  echo "half_fall_delay0_ps = $&half_fall_delay0_ps"
  echo "half_rise_delay63_ps = $&half_rise_delay63_ps"
  echo "half_fall_delay63_ps = $&half_fall_delay63_ps"
end

* OUTPUT SKEW
let skewlow = vecmin(skew[0,127])
let skewhigh = vecmax(skew[0,127])
echo "dline: outb rising after out falling, from $&skewlow to $&skewhigh ps"

* SENSITIVITY
* Four short runs at code 0 and code 63 in normal mode: the corner itself, the supply 10 mV
* either side, and the temperature 10 C inward from the corner, so that no run leaves -10 to
* 105 C. Each run makes a new plot, so what the later lines need is kept in variables, and the
* temperature is set after reset, which would restore the corner's own. The short runs use a
* reltol of 1e-4, because at 1e-3 the temperature figure moved by 1.5 ps between two netlists
* that are the same at codes 0 and 63.
let step = 10
if corner gt 50
  let step = -10
end
let hot = corner + step
let low = supply - 0.01
let high = supply + 0.01
let stopsens = first[2]
set stepv = "$&step"
set supplyv = "$&supply"
set cornerv = "$&corner"
set hotv = "$&hot"
set lowv = "$&low"
set highv = "$&high"
set stopsens = "$&stopsens"
alterparam sens=1

* CORNER
alterparam vdd=$supplyv
reset
option reltol=1e-4
option temp=$cornerv
tran 0.5n $stopsens
let level = 0.5*mean(v(vdd))
let inrise = -1
let outrise = -1
let infall = -1
let outfall = -1
meas tran inrise when v(in)=$&level rise=2
meas tran outrise when v(out)=$&level rise=2
meas tran infall when v(in)=$&level fall=2
meas tran outfall when v(out)=$&level fall=2
let delay = 0.5*(outrise - inrise + outfall - infall)*1e12
set base0 = "$&delay"
let inrise = -1
let outrise = -1
let infall = -1
let outfall = -1
meas tran inrise when v(in)=$&level rise=4
meas tran outrise when v(out)=$&level rise=4
meas tran infall when v(in)=$&level fall=4
meas tran outfall when v(out)=$&level fall=4
let delay = 0.5*(outrise - inrise + outfall - infall)*1e12
set base63 = "$&delay"

* SUPPLY 10 MV LOW
alterparam vdd=$lowv
reset
option reltol=1e-4
option temp=$cornerv
tran 0.5n $stopsens
let level = 0.5*mean(v(vdd))
let inrise = -1
let outrise = -1
let infall = -1
let outfall = -1
meas tran inrise when v(in)=$&level rise=2
meas tran outrise when v(out)=$&level rise=2
meas tran infall when v(in)=$&level fall=2
meas tran outfall when v(out)=$&level fall=2
let delay = 0.5*(outrise - inrise + outfall - infall)*1e12
set low0 = "$&delay"
let inrise = -1
let outrise = -1
let infall = -1
let outfall = -1
meas tran inrise when v(in)=$&level rise=4
meas tran outrise when v(out)=$&level rise=4
meas tran infall when v(in)=$&level fall=4
meas tran outfall when v(out)=$&level fall=4
let delay = 0.5*(outrise - inrise + outfall - infall)*1e12
set low63 = "$&delay"

* SUPPLY 10 MV HIGH
alterparam vdd=$highv
reset
option reltol=1e-4
option temp=$cornerv
tran 0.5n $stopsens
let level = 0.5*mean(v(vdd))
let inrise = -1
let outrise = -1
let infall = -1
let outfall = -1
meas tran inrise when v(in)=$&level rise=2
meas tran outrise when v(out)=$&level rise=2
meas tran infall when v(in)=$&level fall=2
meas tran outfall when v(out)=$&level fall=2
let delay = 0.5*(outrise - inrise + outfall - infall)*1e12
set high0 = "$&delay"
let inrise = -1
let outrise = -1
let infall = -1
let outfall = -1
meas tran inrise when v(in)=$&level rise=4
meas tran outrise when v(out)=$&level rise=4
meas tran infall when v(in)=$&level fall=4
meas tran outfall when v(out)=$&level fall=4
let delay = 0.5*(outrise - inrise + outfall - infall)*1e12
set high63 = "$&delay"

* TEMPERATURE STEP
alterparam vdd=$supplyv
reset
option reltol=1e-4
option temp=$hotv
tran 0.5n $stopsens
let level = 0.5*mean(v(vdd))
let inrise = -1
let outrise = -1
let infall = -1
let outfall = -1
meas tran inrise when v(in)=$&level rise=2
meas tran outrise when v(out)=$&level rise=2
meas tran infall when v(in)=$&level fall=2
meas tran outfall when v(out)=$&level fall=2
let delay = 0.5*(outrise - inrise + outfall - infall)*1e12
set hot0 = "$&delay"
let inrise = -1
let outrise = -1
let infall = -1
let outfall = -1
meas tran inrise when v(in)=$&level rise=4
meas tran outrise when v(out)=$&level rise=4
meas tran infall when v(in)=$&level fall=4
meas tran outfall when v(out)=$&level fall=4
let delay = 0.5*(outrise - inrise + outfall - infall)*1e12
set hot63 = "$&delay"

* SENSITIVITY FIGURES
let sens_supply_code0_ps_per_10mv = 0.5*($high0 - $low0)
let sens_supply_code63_ps_per_10mv = 0.5*($high63 - $low63)
let sens_temp_code0_ps_per_10c = ($hot0 - $base0)*10/$stepv
let sens_temp_code63_ps_per_10c = ($hot63 - $base63)*10/$stepv
echo "sens_supply_code0_ps_per_10mv = $&sens_supply_code0_ps_per_10mv"
echo "sens_supply_code63_ps_per_10mv = $&sens_supply_code63_ps_per_10mv"
echo "sens_temp_code0_ps_per_10c = $&sens_temp_code0_ps_per_10c"
echo "sens_temp_code63_ps_per_10c = $&sens_temp_code63_ps_per_10c"
echo "dline: sensitivity runs at $cornerv C and $supplyv V, mean of rise and fall $base0 ps at code 0 and $base63 ps at code 63"
quit
.endc
.end
