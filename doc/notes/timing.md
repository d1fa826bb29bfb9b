# Strobe path design notes

The strobe path takes the DQS TIA output to the sense-amplifier clocks. rx_limiter slices the strobe at a low-pass of itself and gains it to full swing. rx_dline delays the result by a 6-bit code and drives cka (out) and ckb (outb).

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

## rx_limiter

The reference is the strobe through an xhigh poly resistor into a MIM capacitor. A PMOS low-threshold pair compares the strobe with it, with diode loads and a weaker cross-coupled pair for gain. A second PMOS pair with an NMOS mirror converts to one side, and two inverters give full swing in phase with the input. A resistor-set bias feeds both tails. With `en` low the bias branch opens, the tails are pulled off and the mirror output is parked low, so no current flows.

The limiter_duty testbench feeds five 1 GHz, 50 % strobes with 50 ps edges through 150 ohm, at common modes of 0.6, 0.75 and 0.9 V and 100 to 300 mV peak to peak, and loads out with the first inverter of rx_dline. The duty-cycle error is half the difference between the high and low times of out, and the delay runs from the input crossing its own mean to out at half the supply.

| Corner | Delay (ps) | Duty-cycle error (ps) | Supply (uA) | Supply, en low (nA) |
|---|---|---|---|---|
| tt, 1.80 V, 25 C | 502 to 654 | -108 to -0.2 | 221 to 232 | 2.1 |
| ss, 1.71 V, 105 C | 561 to 776 | -238 to +137, no output at 0.9 V and 100 mV | 196 to 206 | 28 |
| ff, 1.89 V, -10 C | 401 to 539 | -90 to -13 | 261 to 271 | 2.5 |

The duty-cycle error misses the 20 ps budget at every corner. It grows with the common mode, so the second stage and the inverter trip point, not the slicing level, set it. The reference ripple at tt is 16 mV on a 200 mV square strobe, which points to a time constant near 3 ns rather than 5 ns. The pair is 48/0.36 low-threshold devices, whose offset sigma from the kit's mismatch coefficient is about 3.7 mV, above the 2.5 mV target. A 96/0.4 pair with a 5 kohm, 1 pF reference made the duty-cycle error worse at every corner, because of its larger gate load.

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
