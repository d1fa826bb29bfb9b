# Serialiser and receive word path

These notes cover the static-CMOS blocks of the lane: the 2:1 mux (mux2), the 8:1 tree (mux8), the strobe divider (rx_div) and the receive demultiplexer (rx_demux). Every block is built from kit transistors only. Latches are transmission-gate latches with a clocked keeper, and each block makes its own clock phases from its clock pins.

## mux2

The d1 input passes a latch that is transparent while ck is low. A pair of transmission gates then selects d0 while ck is low and the latched d1 while ck is high, and one inverter drives out. The inputs of a mux2 change just after the rising edge of ck, so the first bit after a launch edge is d0 (low half) and the second is d1 (next high half).

| Port | Direction | Function |
|---|---|---|
| d0 | in | bit sent while ck is low |
| d1 | in | bit sent while ck is high, latched at the rising edge of ck |
| ck | in | half-rate clock |
| out | out | serial output, full swing |

The true phase (ckt) takes two inverters and the complement (ckc) one inverter and an always-on transmission gate, so both phases switch together. A cross-coupled inverter pair between ckt and ckc, at about three quarters of the phase drivers, holds the two phases together across temperature. Each ckc edge is set by one device type while each ckt edge passes one of each, so without the pair ckc drifted against ckt by 11 ps from -10 C to 105 C at ss. We sized the two input inverters well above their load, because their rise and fall delays then depend less on the slew of ck and on the corner. The latch opens as the mux leaves it, and a new d1 needs a gate and three inverters to reach the mux, so out does not glitch at the falling edge.

Timing rules for users:

- Every bit at out must last 500 +- 20 ps at every corner, crossed ones too, with a 50 % clock at the ck pin. Of this, mux2 itself takes at most 10 ps and the clock source the rest.
- d0 and d1 must not change before the latch closes. With 60 ps clock edges (20 to 80 %) the latch closes 84 ps (ff), 99 ps (tt) and 122 ps (ss) after the rising edge at the ck pin.
- d0 must be settled at the falling edge of ck, and d1 at the rising edge.

## mux8

Seven mux2 are placed in three stages. Stage 1 runs on ck250 with the pairs (d0,d4), (d2,d6), (d1,d5) and (d3,d7). Stage 2 runs on ck500, the first mux taking the (d0,d4) and (d2,d6) muxes and the second the (d1,d5) and (d3,d7) muxes. Stage 3 runs on ck1g. Every output of stage 1 and stage 2 changes at both edges of its own clock, and those edges coincide with rising edges of the next clock, which is what each next latch expects.

With ck250, ck500 and ck1g rising together at t0 and the word launched 150 ps after the ck250 pin edge, the bits leave in the order d0, d1, ..., d7. Bit d0 leaves at t0 + 3.5 ns plus the stage-3 delay, in a low half of ck1g, and each bit lasts 0.5 ns.

The width of each bit at out follows the duty cycle of ck1g at the pin one for one, since d0, d2, d4 and d6 leave in the low halves and the odd bits in the high halves. The clock source must meet these limits at the mux8 pins at every corner:

| Clock | Requirement at the pins |
|---|---|
| ck1g high and low half | 500 +- 10 ps |
| ck1g edges, 20 to 80 % | at most 60 ps |
| ck250, ck500 | rise with ck1g, later only helps |

A single sky130_fd_sc_hd__clkbuf_4 does not meet the ck1g limit. It held ck1g high for 527 ps at ss and -10 C, so the clock that feeds ck1g needs duty-cycle correction close to the pins. The lane drives ck1g from a 50 % source through 50 ohm with 40 ps edges, which meets the limits.

Hold is met with aligned clocks at every corner, so the bench needs no skew. A later clock for the slower stage only helps, because each latch closes at a rising edge at which its inputs start to change.

## rx_div

Two toggle flip-flops, each a static master-slave pair, divide ck by 2 and ck2 by 4. The master has a NAND to force its output high and the slave a NOR to force q low, so rst holds ck2 and ck4 low. After rst falls, the first rising edge of ck raises ck2, and that edge of ck2 raises ck4. This holds whether rst falls in the low or the high half of ck. The ck4 flip-flop is clocked from the ck2 pin itself, so ck4 follows ck2 exactly.

| Port | Direction | Function |
|---|---|---|
| ck | in | delayed strobe (cka) |
| rst | in | high holds ck2 and ck4 low, released only once ck runs |
| ck2 | out | ck / 2, toggles on rising edges of ck |
| ck4 | out | ck / 4, toggles on rising edges of ck2 |

## rx_demux

Both sampler outputs pass two minimum inverters first. rx_sa holds q with weak keepers only, and a transmission gate on q would share the latch node's charge with q as it opens.

qa is decided at the rising edge of cka and qb at the falling edge. A latch transparent while cka is low moves qa into qb's phase. Both streams then change within about 0.5 ns after the falling edge of cka and hold across the next rising edge, and a late qa still passes. Each stream is sampled at both edges of ck2 (which follow rising edges of cka), and both halves leave after the falling edge of ck2. They are then stable across the ck4 edges, which follow the rising edges of ck2. A second 1:2 stage samples each half at both edges of ck4, and all eight bits leave after the rising edge of ck4. In all, 31 latches are used.

| Port | Direction | Function |
|---|---|---|
| qa | in | SA a output, decided at the rising edge of cka |
| qb | in | SA b output, decided at the falling edge of cka |
| cka | in | delayed strobe |
| ck2, ck4 | in | from rx_div |
| d0 to d7 | out | word, d0 earliest |

Bits d0, d2, d4, d6 come from SA a and d1, d3, d5, d7 from SA b. Within a word, d0 is the earliest bit and d7 the latest, so the word holds 8 consecutive serial bits that start with an SA a decision. Which SA a decision starts a word depends on the rising edge of cka on which ck4 first rises, which the framing step aligns. In the demux_words bench, cka rises 0.45 ns after ck1g, so SA a takes the bits that mux8 sends in the high halves of ck1g (d1, d3, d5, d7), and each received word holds d7 of one sent word followed by d0 to d6 of the next.

The word changes after the rising edge of ck4. The lane may sample d0 to d7 from 1.0 ns after a ck4 rising edge until the next ck4 rising edge, at every corner.

## Results

All figures are from schematic simulations (ngspice 45, kit models) with the benches below. Corners are tt 1.80 V 25 C, ss 1.71 V 105 C and ff 1.89 V -10 C.

| Figure | tt | ss | ff |
|---|---|---|---|
| mux2 delay, ck pin to out (ps) | 208 to 214 | 271 to 277 | 164 to 171 |
| mux2 duty-cycle error, clock pattern (ps) | 3.2 | -3.4 | 4.7 |
| mux2 duty-cycle error, inverse pattern (ps) | 3.1 | -3.0 | 5.5 |
| mux2 out edges 20 to 80 %, 5 fF load (ps) | 46 / 40 | 60 / 54 | 39 / 32 |
| mux2 latch closing, ck pin to ckt (ps) | 99 | 122 | 84 |
| mux2 half bits checked, errors | 156, 0 | 156, 0 | 156, 0 |
| mux8 latency, ck250 pin to middle of d0 (ns) | 3.97 | 4.03 | 3.92 |
| mux8 out edges 20 to 80 % (ps) | 46 / 40 | 60 / 55 | 39 / 32 |
| mux8 hold margin, stage 1 with launch at 150 ps (ps) | 65 | 34 | 83 |
| mux8 hold margin, stage 2 (ps) | 152 | 206 | 118 |
| mux8 hold margin, stage 3 (ps) | 97 | 131 | 73 |
| mux8 lone bits, least and most width (ps) | 487 / 513 | 486 / 513 | 485 / 515 |
| mux8 bits checked, errors | 208, 0 | 208, 0 | 208, 0 |
| rx_div ck to ck2, rising / falling (ps) | 289 / 303 | 386 / 421 | 225 / 230 |
| rx_div ck2 to ck4, rising / falling (ps) | 296 / 310 | 395 / 429 | 229 / 235 |
| rx_div ck to ck4 (ps) | 586 | 781 | 454 |
| rx_div first ck2 and ck4 rise after rst falls in the low half, from the next ck rise (ps) | 289, 584 | 385, 779 | 224, 453 |
| rx_div the same after rst falls in the high half (ps) | 289, 585 | 386, 781 | 225, 453 |
| rx_demux last output change after ck4 rises (ps) | 351 | 483 | 268 |
| rx_demux bits compared, errors, decisions at 100 ps | 64, 0 | 56, 0 | 64, 0 |
| rx_demux bits compared, errors, decisions at 400 ps | 64, 0 | 56, 0 | 64, 0 |
| mux8 to rx_demux, PRBS7 bits compared, errors | 96, 0 | 96, 0 | 96, 0 |
| mux8 to rx_demux, last output change after ck4 rises (ps) | 349 | 480 | 267 |

The mux2, mux8 and mux8 to rx_demux rows come from the mux2 with the cross-coupled clock pair, and the mux8 to rx_demux rows did not change with it. The rx_div and rx_demux rows do not depend on mux2 and were not run again. The duty-cycle error is the delay from the falling edge of ck minus the delay from the rising edge, so a bit sent while ck is low lasts 500 ps minus that error. The clock pattern is d0 = 0 and d1 = 1, and the inverse pattern is d0 = 1 and d1 = 0. A hold margin is the time from a latch closing (its ckt crossing half supply) to the first change at its input.

At the crossed corners both mux benches find no errors. The demux_words bench at ss, -10 C and 1.71 V compares 96 bits without error, with the last output change 459 ps after ck4 rises.

| Figure | ss -10 C 1.71 V, rc high | ff 105 C 1.71 V, rc low | ss 105 C 1.71 V, rc low | ff -10 C 1.89 V, rc high |
|---|---|---|---|---|
| mux2 duty-cycle error, clock / inverse pattern (ps) | 6.6 / 6.3 | 1.2 / -5.1 | -3.4 / -3.0 | 4.7 / 5.5 |
| mux2 half bits checked, errors | 156, 0 | 156, 0 | 156, 0 | 156, 0 |
| mux8 out edges 20 to 80 % (ps) | 56 / 48 | 48 / 41 | 60 / 55 | 39 / 32 |
| mux8 hold margin, stages 1, 2, 3 (ps) | 34, 207, 141 | 66, 148, 88 | 34, 206, 131 | 83, 118, 73 |
| mux8 lone bits, least and most width (ps) | 483 / 516 | 485 / 515 | 486 / 513 | 485 / 515 |
| mux8 bits checked, errors | 208, 0 | 208, 0 | 208, 0 | 208, 0 |

The corners with low and with high resistors and capacitors give the same figures as the locked ss and ff corners, because these blocks contain no kit resistor or capacitor.

All of these were run with plain ngspice on copies of the decks that include the kit's model files for each corner in the way signoff does. The mux benches are not rows of the sign-off configuration. With both added to a copy of it and the decks' own temperature taken out, `signoff sim` gave the same figures for mux_mux2 at ss 105 C and for mux_mux8 at ss -10 C.

## Benches

| Bench | Checks |
|---|---|
| mux_mux2 | delays from both clock edges, duty-cycle error, output edges, every half bit of 40 cycles for value and glitches with ck high for 510 ps and then for 490 ps |
| mux_mux8 | serial order and value of 13 words with ck1g high for 510 ps and then for 490 ps, width of every lone bit, latency, output edges, hold margin of each stage |
| demux_div | reset, start after a release in either half of ck, delays, periods |
| demux_timing | rx_div and rx_demux with PWL sampler outputs moving 100 ps and 400 ps after the cka pin edges, PRBS7 words |
| demux_words | PRBS7 words through mux8, two flip-flop stand-ins for the samplers, rx_div and rx_demux |

Each bench is a plain deck with the corner in its `.lib`, `.param vdd` and `.temp` lines. A deck reports its own bit errors, and a measurement that fails leaves its figure unprinted.

## Design failures

- **mux2 duty-cycle error at ss.** With a minimum first inverter in each clock phase, the rising edge came out 15 ps later than the falling edge at ss, against 0.4 ps at tt. A small inverter against its load has a delay that depends strongly on the slew of ck from the clock buffer and on the P/N ratio, and both move at ss and 105 C. We widened both input inverters (0.64/1.9 and 0.84/2.0) and re-centred the phases, which gives at most 6 ps at tt, ss and ff.
- **mux8 bit errors at ss and -10 C.**
  - Case: the crossed-corner run of the mux8 bench found 22 wrong bits of 104 at ss, -10 C and 1.71 V, all of them sent in the low half of ck1g. The check wants each level held until 50 ps before the next bit, and d0 lasted 459 ps.
  - Cause: the clkbuf_4 that fed ck1g held it high for 527 ps, and the mux2 of stage 3 shortened the low-half bits by another 13 ps. In mux2 each ckc edge is set by one device type, so ckc drifted 11 ps against ckt as the slow corner got cold.
  - Fix: a cross-coupled pair between ckt and ckc. In a separate mux2 deck (not kept) that drives ck from a 50 % source through 50 ohm with 40 ps edges, it brings the duty-cycle error from 15.7 ps to at most 4.9 ps at all seven corners, and the mux2 bench with 60 ps edges gives at most 6.6 ps. The cost is about 25 ps of mux2 delay and 28 ps of stage-1 hold margin at ss. With this mux2 and the clkbuf_4 still in place, d0 lasted 472 ps and the same 22 bits failed, so the larger part was the bench's clock. ck1g now comes through 50 ohm with 60 ps edges, once 10 ps long and once 10 ps short in its high half, which are the limits set for the clock source, and the mux2 bench drives ck the same way. The checks of both benches are unchanged, and both pass at all seven corners. The mux2 without the pair still lost the same 22 bits in the new mux8 bench at ss and -10 C, in the run with the long high half (least bit 472 ps, most 528 ps), so both parts of the fix are needed.
  - Attempts: the pair at 0.42/0.84, 0.64/1.4 and 0.84/1.9 gave a worst duty-cycle error of 8.1, 5.4 and 4.8 ps over the corners tried. We took the middle one because the widest adds another 14 ps of delay.
- **mux2 bench captured the next bit at ss.** The first bench changed d0 and d1 120 ps after the source edge. At ss the latch closes about 250 ps after the source edge, once the clock buffer is counted, so it took the next bit in 13 of 78 half bits. The fault was in the bench, as a real stage before changes its output after its own buffer and mux delay. The bench now changes the inputs 300 ps after the source edge, and the mux8 bench launches each word 150 ps after the measured ck250 pin edge.
- **Comparisons in ngspice control.** A `let` with `>` or `<` redirected its output to a file, so the vector was never made and the print failed. We use `gt`, `lt`, `ne` and `and` in every `let`.
- **Vectors lost after a reset.** A second transient opens a new plot, so the vectors made before it were not found. The timing bench carries the values across in shell variables.
- **Name clash in rx_demux.** The wire load on the retimed qa and the one on stream a's rising-edge half were both named cwar. ngspice stopped at the second one. The first is now cwretime.
