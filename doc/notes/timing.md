# Strobe path design notes

The strobe path takes the DQS TIA output to the sense-amplifier clocks. rx_limiter slices the strobe at the mean of its own input (an AC-coupled self-biased inverter since its third pass) and gains it to full swing. rx_dline delays the result by a 6-bit code and drives cka (out) and ckb (outb).

These notes keep the first passes of both blocks. The delay line as built now, with its separate half bank, is described in the delay-line notes, and the limiter's output stage for the byte load in the limiter notes.

## rx_dline

The line is an input buffer, 32 inverter stages and an output section. Every stage node carries switched loads, each a 1 um MIM unit (2.65 fF) behind a transmission gate. The code is spread so that every code bit has its units on as many odd as even nodes:

| Bit | Units | Nodes |
|---|---|---|
| code5 | 32 | every node, one each |
| code4 | 16 | 1 to 16, one each |
| code3 | 8 | 17 to 24 |
| code2 | 4 | 25 to 28 |
| code1 | 2 | 29, 30 |
| code0 | 1 | 31 |

One unit is one LSB, so the code is thermometer-like in its physics even though it is binary in its wiring. No node carries more than two units, which keeps each node fast enough for a 500 ps half period. Because a rising and a falling input edge cross the same number of loaded odd and even nodes, the two delays stay alike. With `half` set, each selected unit also connects three more units through a second transmission gate, so the step grows about fourfold and code 0 keeps its delay.

The output section splits the last node into an inverter path (out) and a transmission-gate path (outb), with a weak cross-coupled pair between them. Out is in phase with in.

| Port | Direction | Notes |
|---|---|---|
| in | input | full-swing strobe from rx_limiter |
| code0 to code5 | input | static, code0 is the LSB, full swing |
| half | input | high for the 1 Gb/s mode |
| out | output | delayed strobe, same polarity as in, sized for 120 fF |
| outb | output | complement of out, sized for 60 fF |

The codes and `half` drive transmission gates inside the line through one inverter each. They must be static while a strobe edge is in flight.

## rx_dline results

The dline testbench gives each code its own slot. The code settles, one strobe pulse (500 ps wide in normal mode, 1 ns with `half`, 40 ps edges through 150 ohm) enters, and the line empties before the next slot. Rising and falling delays are measured apart, from `in` to `out` at half the supply. Steps are taken on the rising and on the falling delays, and the worst of both is printed. The range is the smaller of the rising and falling ranges. The outputs carry 120 fF (out) and 60 fF (outb).

| Corner | Step max / min (ps) | Range (ps) | Code 0 rise / fall (ps) | Code 63 rise / fall (ps) | Rise - fall max (ps) | Half range (ps) | Half step min (ps) |
|---|---|---|---|---|---|---|---|
| tt, 1.80 V, 25 C | 20.2 / 10.2 | 989 | 1452 / 1443 | 2441 / 2433 | 10.3 | 2150 | 12.1 |
| ss, 1.71 V, 105 C | 29.1 / 12.2 | 1395 | 1914 / 1905 | 3354 / 3300 | 54.2 | none | none |
| ff, 1.89 V, -10 C | 14.5 / 7.7 | 716 | 1152 / 1149 | 1868 / 1869 | 2.9 | 1609 | 11.1 |

The tt and ff rows are the testbench's printed figures. At ss the half-mode pulse is lost from half code 55 on, so the testbench prints no figures and the run fails. The ss row is taken from the normal-mode measurements in that run's log. Outb rises 10 to 11 ps before out falls at tt and ff.

Open items:

- The half range at ff is 1609 ps, short of 2.0 ns. More half units per unit would fix ff but slow ss further.
- Half mode fails at ss (see the last failure below).
- The testbench takes about 4.6 minutes of CPU a corner, against 60 s. Most of it is the 32 stages evaluated at every time point over 64 long half-mode slots.

## rx_limiter first pass

The reference is the strobe through an xhigh poly resistor into a MIM capacitor. A PMOS low-threshold pair compares the strobe with it, with diode loads and a weaker cross-coupled pair for gain. A second PMOS pair with an NMOS mirror converts to one side, and two inverters give full swing in phase with the input. A resistor-set bias feeds both tails. With `en` low the bias branch opens, the tails are pulled off and the mirror output is parked low, so no current flows.

The limiter_duty testbench feeds five 1 GHz, 50 % strobes with 50 ps edges through 150 ohm, at common modes of 0.6, 0.75 and 0.9 V and 100 to 300 mV peak to peak, and loads out with the first inverter of rx_dline. The duty-cycle error is half the difference between the high and low times of out, and the delay runs from the input crossing its own mean to out at half the supply.

| Corner | Delay (ps) | Duty-cycle error (ps) | Supply (uA) | Supply, en low (nA) |
|---|---|---|---|---|
| tt, 1.80 V, 25 C | 502 to 654 | -108 to -0.2 | 221 to 232 | 2.1 |
| ss, 1.71 V, 105 C | 561 to 776 | -238 to +137, no output at 0.9 V and 100 mV | 196 to 206 | 28 |
| ff, 1.89 V, -10 C | 401 to 539 | -90 to -13 | 261 to 271 | 2.5 |

The duty-cycle error misses the 20 ps budget at every corner. It grows with the common mode, so the second stage and the inverter trip point, not the slicing level, set it. The reference ripple at tt is 16 mV on a 200 mV square strobe, which points to a time constant near 3 ns rather than 5 ns. The pair is 48/0.36 low-threshold devices, whose offset sigma from the kit's mismatch coefficient is about 3.7 mV, above the 2.5 mV target. A 96/0.4 pair with a 5 kohm, 1 pF reference made the duty-cycle error worse at every corner, because of its larger gate load.

## rx_limiter second pass: duty-cycle loop

The DQS waveform at the TIA output is not symmetric about its mean. The nfet series resistor of the driver passes a rising edge in saturation and a falling edge in triode, so the two edges have different shapes and a slicer at the low-pass of the input crosses them at different heights. The limiter's two stages and its output inverters add their own rise-fall difference on top. In the lane this left cka high for about 380 ps of its 1000 ps period.

A slicing level taken from the input alone, such as the mid-level between peak and valley detectors, would remove the shape error of the input but not the limiter's own asymmetry, which reached 108 ps at tt on an ideal square strobe. We therefore close the loop on the limiter output:

- out and its complement o3 each pass through a 100 kohm xhigh poly resistor into 200 fF, about 21 ns.
- A PMOS pair with 78 kohm source resistors and an NMOS mirror compares the two means and integrates the difference on ctl (1.6 pF MIM, about 2 uA from the bias mirror).
- ctl feeds the reference node through a 26 kohm resistor equal to the input one, so the slicing level is the mean of the low-passed input and ctl.
- With en low a transmission gate separates ctl from the reference, and the integrator keeps its level through idle.

The loop drives the mean of out to the mean of o3, which is the point where out is high for half the period as long as o3 is the exact complement of out. The source resistors keep the pair linear across the filter ripple. From a start near its final level the integrator settles within about 300 ns at tt. A cold start is slower and has not been simulated. Training covers it, and a wake on stored codes starts from the held level.

The sense point is the limiter output, so rx_dline's own rise-fall difference is not corrected and must stay small.

## rx_dline second pass

Each selected unit now takes five half units instead of three. The half gates stay at 1.26 um, because 2.1 um gates added their junctions to every unit and raised the normal-mode step at tt from 20.2 to 23.8 ps.

The dline testbench keeps its normal-mode slots (one 500 ps pulse a 4.5 ns slot). Half mode now sends two periods of the 500 MHz strobe in each 9.5 ns slot and times the second period, whose edges have the history of a continuous strobe. A slot whose output edges do not fall inside it counts as a lost code, and a closing slot at half code 0 keeps every measure inside the run, so a lost pulse shows as half_lost_codes instead of a failed measure. The half-mode figures stop at the code before the first lost one.

## Second-pass results

The dline testbench was run by signoff at each corner. Steps and ranges are in ps, and half lost is the number of half codes whose strobe did not come through.

| Corner | Step max / min | Range | Code 0 rise / fall | Code 63 rise / fall | Rise - fall max | Half range | Half step max / min | Half lost | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt, 1.80 V, 25 C | 21.0 / 10.8 | 989 | 1452 / 1443 | 2441 / 2433 | 10.0 | 2469 | 73.4 / 12.5 | 0 | 374 |
| ss, 1.71 V, 105 C | 29.8 / 12.2 | 1395 | 1914 / 1905 | 3353 / 3300 | 53.5 | 1282 up to the first lost code | 104.2 / 7.8 | 25 | 355 |
| ff, 1.89 V, -10 C | 14.5 / 6.4 | 716 | 1152 / 1149 | 1868 / 1869 | 3.6 | 1914 | 53.7 / 10.9 | 0 | 418 |

In half mode the largest rise-fall difference is 25.1 ps at tt, 141.5 ps at ss (over the codes that pass) and 11.7 ps at ff. Outb rises 10 to 11 ps before out falls at every code at tt and ff, and 19 to 20 ps at ss.

The limiter_strobe testbench drives the DQS through tx_driver, the channel and rx_tia at 1 GHz and 500 MHz, loads each limiter with the first inverter of rx_dline and runs 400 ns. At tt the integrators end at 0.836 V (1 GHz) and 0.844 V (500 MHz), and from 300 ns on they move by under 0.3 mV.

| Strobe at tt | Limiter output duty-cycle error, 98 / 198 / 298 / 394 ns (ps) |
|---|---|
| 1 GHz | -74.2 / -21.7 / -28.7 / -28.0 |
| 500 MHz | -107.3 / -46.8 / -43.1 / -44.1 |

Open items:

- The loop settles, but with the limiter output still 28 ps (1 GHz) and 44 ps (500 MHz) short of half high. The error roughly doubles with the period, as a fixed offset between the two filtered means would. The comparison with o3 is the first suspect, because o3 is a slow internal node whose mean need not match the complement of out. A vdd/2 divider as the second input is the next step.
- The dline_strobe testbench (rx_dline at code 32 on the same waveform) was run at tt only, and its 26 ns is too short, because the TIA output is still settling. There the limiter output was at -57.8 ps and cka at -71.0 ps at 1 GHz, and -78.9 ps and -109.7 ps at 500 MHz in half mode, so rx_dline adds about -13 ps and -31 ps of its own. It needs the 400 ns of limiter_strobe. The ss and ff strobe runs are not done. The held level of ctl through a long idle, which junction leakage moves at 105 C, is not checked either.
- Half mode loses 25 of its 64 codes at ss even with the two-period strobe, and its rising delay reaches only 3330 ps before the first lost code. The half range at ff is 1914 ps, short of 2.0 ns. More half units would lengthen ff but load the nodes further at ss, so the two rows pull against each other, and the stage drive or the number of loaded nodes must change instead.
- The dline testbench takes 6 to 7 minutes of CPU a corner with trtol=1, against about 90 s.
- The normal-mode step at ss is 29.8 ps against 30, and the rise-fall difference at ss is 53.5 ps.
- The limiter_duty testbench starts ctl from its power-up level and runs 60 ns, so it no longer shows the settled duty-cycle error.

## rx_limiter third pass

The duty-cycle loop needed about 300 ns to settle from a start near its final level, which is longer than the wake budget, and with the integrator starting from its power-up level the output stayed low at ss for the whole of a 60 ns run. The differential first pass had the opposite trouble at ss: its PMOS pairs had too little headroom at the TIA's 0.95 V level and 1.71 V, so the mirror output reached only 1.1 V and the strobe was lost in the lane. We replaced both with an AC-coupled self-biased slicer.

- A 10 x 10 um MIM (about 200 fF) couples the TIA output to the slicer input, so the strobe's mean is taken off and the slicer decides at the mean of its own input at every corner and level.
- The slicer is an inverter (2/0.15 and 4/0.15) whose xhigh poly feedback (0.69/20, about 60 kohm) holds its input at its own trip point. There is no pair, so there is no offset to size for, and the mismatch of the inverter only moves a trip point that the feedback follows.
- Three inverters take it to full swing, in phase with the input. With en low a header opens and the slicer output is parked low.

The duty-cycle error is set by the shape of the input about its mean and by the rise-fall balance of the inverters. The table is from the dline_strobe testbench (tx_driver, the channel with its corner scales, rx_tia, rx_limiter and rx_dline at code 32, in normal mode at 1 GHz and in half mode at 500 MHz), run with plain ngspice at each corner.

| Corner | Limiter out, 1 GHz (ps) | cka / ckb, 1 GHz (ps) | Limiter out, 500 MHz (ps) | cka / ckb, 500 MHz (ps) | Supply (uA) |
|---|---|---|---|---|---|
| tt, 1.80 V, 25 C | 3.4 | -14.7 / 14.7 | -1.4 | -23.9 / 24.5 | 72 |
| ss, 1.71 V, 105 C | -1.8 | -24.6 / 40.3 | -9.8 | -59.3 / 74.6 | 58 |
| ff, 1.89 V, -10 C | -8.9 | -18.9 / 19.7 | -13.7 | -28.5 / 29.5 | 148 |

The open items of the second pass that concern the loop and the limiter_duty testbench no longer apply. The limiter now meets the 20 ps budget at every corner. What remains at the SA clock pins comes from rx_dline's rise-fall difference, which misses the budget at ss in normal mode and at every corner in half mode. The supply is the limiter's static current with its input at 0.86 V (an .op run). While DQS is parked the slicer sits at its trip point, so it can chatter, which the parking of idle and wake must handle.

## Failures met

**MOS gate loads had little contrast.** Our first switched loads were NMOS gate capacitors whose source and drain went high to switch them off. Switched off, a 1 x 0.5 um gate still loaded the node with about half its on-state charge through its gate-to-body capacitance, and code 0 took 2.2 ns at tt through 16 stages. We moved to MIM units, which have no body term.

**A floating MIM bottom plate clamped.** With the MIM top plate on the node and the switch from the bottom plate to ground, a unit switched off while its node was high had its bottom plate pushed below ground on the next falling edge, where the switch conducts in reverse. The first edge after a code change then saw the unit as on, and the rising delay jumped by 198 ps from code 31 to 32 at tt. We put the switch between the node and the top plate, so an off unit does not move.

**An NMOS-only switch made leading edges slow.** Through a single NMOS switch the unit charges only to about vdd minus a threshold, then creeps higher while the node idles high. A strobe edge after a pause then moved more charge than one a half period later. At tt the rising delay exceeded the falling one by up to 46 ps in normal mode and 277 ps with `half`, and at ss the 1 ns pulse shrank until it vanished. Transmission gates remove the creep, and both edges now move the same charge.

**Weakening the stages for half mode made every node slow.** We first set the half step by switching off a strong section of each stage. Code 0 then took 3.7 ns at tt, and the last weak stage could not flip the output latch, so no edge came out. Extra MIM units behind a half gate leave code 0 alone.

**Sixteen heavily loaded stages ate the half period.** With 3.6 fF units, 16 stages and up to seven units a node, a node took about 140 ps at tt for code 63, and the trailing edge of a 500 ps pulse caught the leading one (rise 2294 ps, fall 1883 ps). We doubled the stage count and put one unit on each LSB, at most two on a node.

**Half mode still swallows pulses at ss.** With three half units per unit, the isolated 1 ns test pulse at ss shrinks by about 830 ps at half code 54, and from code 55 on no edge leaves the line. The leading edge starts from a fully settled line while the trailing edge follows 1 ns behind, with the units not yet settled. A continuous 500 MHz strobe gives both edges the same history, but the testbench does not show that yet, so the row stays failed.

**The limiter's standard-threshold pair had no headroom.** The bias diode needed a 1.2 V source-gate voltage at 20 uA, and the first pair starved at a 0.9 V common mode. Low-threshold devices for the pairs, tails and bias fixed the operating point.

**Diode loads alone gave too little gain.** The first stage reached a gain near 1.2 at 1 GHz, and the mirror output swung only 0.29 to 1.05 V, not across the inverter trip point. A cross-coupled pair beside the diodes raised the gain, and the output now swings 0.07 to 1.46 V at tt.

**A complementary second stage had no defined level.** We tried an NMOS pair with a PMOS mirror in parallel with the PMOS stage, so that both output edges pass one mirror. Its output sat wherever the two tail currents balanced (0.09 to 0.53 V at tt), below the inverter, so we took it out.

**A wider half gate loaded every unit.** With five half units we first widened the half gates to 2.1 um. Their junctions sit on every unit node even with `half` low, and at tt the normal-mode step rose from 20.2 to 23.8 ps and the range from 989 to 1125 ps, which would break the 30 ps step at ss. We kept the 1.26 um gates.

**The default trtol gave wrong delays.** To save time we ran the dline testbench with trtol=7 at its 100 ps print step. The code 0 delay came out at 1613 ps instead of 1452 ps, and the steps ranged from -34.6 to 75.2 ps. We kept trtol=1.

**The lost-code count started from an index vector.** `vector(128)` holds 0 to 127, not zeros, so the first run of the new testbench reported thousands of lost codes and cut the half-mode figures after code 1. The flags now start from `0*vector(128)`.

**An undegenerated integrator pair balanced the wrong quantity.** The first duty-cycle loop filtered out and o3 through 26 kohm and 200 fF, and its pair had no source resistors. On the real strobe at tt it settled ctl at 0.833 V with the limiter output still at -22 ps at 1 GHz and -37 ps at 500 MHz. The differential ripple at the pair was near 170 mV at 1 GHz, well past the linear range of a pair in weak inversion, and the error was larger at 500 MHz, where the ripple doubles. We took the saturated pair as the cause, since it then balances how long each side leads rather than the means. We lengthened the filter resistors to 100 kohm and put 78 kohm in each source.

**The strobe at the TIA output keeps changing after it starts.** With the second loop at 1 GHz, the limiter output moved from -30 ps at 148 ns to -21 ps at 194 ns while ctl fell by 1.7 mV, which moves the slicing level by under 1 mV, worth about 1 ps. The input waveform itself was still settling, so the loop can only be judged after a few hundred ns, and the testbench runs 400 ns.

**Five half units lose the strobe at ss.** With five half units per selected unit and the two-period strobe, tt and ff pass every half code, but at ss 25 of the 64 half codes give no output edge inside their slot. The second period does not rescue them, so the loss is not only the settling history of an isolated pulse. We expect that a node with up to twelve units cannot follow a 1 ns half period at ss, but we have not looked at the node waveforms. This is open.
