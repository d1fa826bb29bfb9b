# Delay line design notes

rx_dline delays the limited strobe by a 6-bit code and drives the SA clocks (out in phase with in, outb its complement). The line keeps the input buffer and the output section of the earlier passes, with 32 loaded inverter stages between them. Each loaded node carries switched MIM units, and every unit has two parts with their own transmission gates on the node:

- a normal unit, one 1 x 1 um MIM (one LSB) behind a 0.55/0.84 um gate driven by the code bit;
- a half bank, three 1.2 x 1.2 um MIMs (about 11 fF) behind a 0.55/1.1 um gate driven by the bit AND `half`.

With `half` low only the normal units switch. With `half` set a selected bit also connects its half banks, so the range grows 3.7 times at ff and 3.9 times at ss, and code 0 keeps its delay. The half bank hangs on the node, not behind the normal gate, which keeps the two in parallel and lets the fast corner see all of the half charge.

| Bit | Units, each with its half bank | Nodes |
|---|---|---|
| code5 | 32 | 1 to 32, one each |
| code4 | 16 | 1 to 16 |
| code3 | 8 | 17 to 24 |
| code2 | 4 | 25 to 28 |
| code1 | 2 | 29, 30 |
| code0 | 1 | 31 |

No node carries more than two units. Every bit but code0 has as many units on odd as on even nodes, so a rising and a falling edge see the same load. The loaded stages are 1.1/2.37 um, a P/N ratio that keeps rising and falling nodes alike at ss. The first stage stays at 1.0/2.15 um, because spice/byte_load.sp copies its gate as the load of the input buffer, so byte_load needs no change.

The six half selects are NAND gates with an inverter, one per bit. The code inputs and `half` must be static while a strobe edge is in flight. A code change connects units that share charge with their nodes, and the strobe needs about 1.5 ns after a change before its delay is the settled one.

| Port | Direction | Notes |
|---|---|---|
| in | input | full-swing strobe from rx_limiter |
| code0 to code5 | input | static, code0 is the LSB |
| half | input | high for the 1 Gb/s mode |
| out | output | delayed strobe, in phase with in, sized for 120 fF |
| outb | output | complement of out, sized for 60 fF |

## Testbench

The dline testbench gives each code a slot of its own, 64 in normal mode and 64 with `half` set, plus one closing slot. The strobe (40 ps edges through 150 ohm) starts 1.5 ns after the code changes and runs for two periods, at 1 GHz in normal mode and at 500 MHz with `half`. The second period is timed, because its edges follow the history of a running strobe. Rising and falling delays are taken apart, from `in` to `out` at half the supply. The out and outb pins carry 120 fF and 60 fF.

A slot counts as lost unless out rises exactly twice inside it, the first time after the strobe starts, and the second period has left the line before the next code change (code0 toggles at every slot boundary). A lost code in normal mode stops every normal-mode figure, and a lost code with `half` stops every half-mode figure but the count, so that no printed figure leaves a code out. The step figures take the worst of the rising and falling steps over all 63 code pairs, and the range is the smaller of the rising and falling ranges.

The sensitivities come from four short runs in the same deck at codes 0 and 63 in normal mode, on the mean of the rising and falling delays. The supply moves 10 mV either side of the corner's own. The temperature moves 10 C inward from the corner (to 35 C at tt, 95 C at ss and 0 C at ff), so that no run leaves the -10 to 105 C range. The short runs use a reltol of 1e-4. A negative supply figure means that the delay shrinks as the supply rises.

## Results

The figures below are those that `signoff sim signoff/batwire.toml dline --corner NAME` printed for the schematic at each corner, in the runs of the committed design. Delays and steps are in ps, and the CPU time is that of the whole run.

| Corner | Step max / min | Range | Code 0 rise / fall | Code 63 rise / fall | Rise - fall max |
|---|---|---|---|---|---|
| tt, 1.80 V, 25 C | 15.9 / 9.6 | 830 | 1663 / 1657 | 2494 / 2491 | 8.3 |
| ss, 1.71 V, 105 C | 24.2 / 15.7 | 1251 | 2203 / 2193 | 3454 / 3446 | 11.3 |
| ff, 1.89 V, -10 C | 11.8 / 6.7 | 584 | 1307 / 1307 | 1891 / 1893 | 5.0 |

With `half` set:

| Corner | Lost codes | Range | Step max / min | Code 0 rise / fall | Code 63 rise / fall | Rise - fall max |
|---|---|---|---|---|---|---|
| tt, 1.80 V, 25 C | 0 | 3157 | 67 / 29.7 | 1664 / 1657 | 4821 / 4828 | 15.0 |
| ss, 1.71 V, 105 C | 0 | 4840 | 103 / 45.1 | 2205 / 2200 | 7045 / 7045 | 8.0 |
| ff, 1.89 V, -10 C | 0 | 2134 | 44 / 21.2 | 1307 / 1306 | 3441 / 3456 | 17.0 |

| Corner | Supply, code 0 / 63 (ps per 10 mV) | Temperature, code 0 / 63 (ps per 10 C) | CPU (s) |
|---|---|---|---|
| tt, 1.80 V, 25 C | -15.0 / -22.4 | 6.6 / 12.5 | 350 |
| ss, 1.71 V, 105 C | -21.5 / -33.7 | 4.4 / 8.6 | 307 |
| ff, 1.89 V, -10 C | -9.9 / -13.8 | 7.2 / 12.2 | 383 |

In normal mode the rising delay minus the falling one runs from 0.9 to 8.3 ps at tt, from 4.9 to 11.3 ps at ss and from -5.0 to 0.4 ps at ff. With `half` it runs from -15.0 to 7.0 ps at tt, from -8.0 to 5.4 ps at ss and from -17.0 to 0.5 ps at ff, where the falling delay grows faster with the code. Outb rises 10 to 11 ps before out falls at tt and ff, and 19 to 21 ps at ss.

The half-mode steps are not even. At ss the code0 unit adds 47 ps and the units of the other bits about 55 ps each at low codes. The steps also grow with the code as the nodes slow down, so they run from 45 to 103 ps. The normal-mode steps at ss run from 15.7 to 24.2 ps.

The planted fault tests/faults/dline_bank_swap.patch was applied to a copy of the project and run at ss with the same command. The testbench printed a largest step of 45.2 ps and a smallest of -22.8 ps, so delay_step_slow and delay_monotonic both fail there, while the half-mode rows still pass.

## A 1 GHz strobe with half set

The 2 Gb/s rescan sets `half` while the strobe runs at 1 GHz, so a half code carries 500 ps pulses, not the 1 ns ones of the 1 Gb/s mode. At a high code every loaded node carries one or two 11 fF banks, and its time constant grows until a 500 ps pulse no longer reaches the next stage's trip point. The pulse then shrinks from stage to stage and vanishes. The line passes a 500 MHz strobe at every code, and loses the 1 GHz one at the top codes at every corner but ff.

The survival bench (`python3 -m batwire.survival`, bench `survival`) runs the strobe path as the characterisation builds it, from mux2 through the channel, rx_tia, rx_limiter with the byte load and rx_dline, with the cka and ckb loads that the characterisation measures on rx_div, the drawn rx_frontend and rx_demux (55 and 51 fF at tt). After the warm-up at code 0 and its marker the code steps up one at a time, each held 5 ns. The edges that enter 3 ns or more after a change are counted, and each must leave within 0.4 of a period of the delay tracked from the code before. A change that switches 8 or more units, as from 15 to 16, swallows the edges in flight, so the code before it holds 8 ns longer. The characterisation runs the same deck at each corner and gives the model each code's share of lost edges.

| Condition (schematic, `make survival` on commit fbb33e3) | First code that loses edges | Edges lost of 256 counted | CPU (s) |
|---|---|---|---|
| tt, 1.80 V, 25 C | 48 | 64 (every code from 48) | 156 |
| tt, 1.71 V, 25 C | 42 | 88 (every code from 42) | 159 |
| ss, 1.71 V, 105 C | 28 | 144 (every code from 28) | 168 |
| ff, 1.89 V, -10 C | none | 0 | 165 |
| ff, 1.71 V, -10 C | none | 0 | 164 |

The six runs went side by side, one thread each. Every code below the first lost one passes every counted edge, and every code above it loses them all. The rows delay_half_fast_passes and delay_half_fast_passes_low_supply hold this count to 0 over all 64 codes, and stand in signoff/pending. The 2 Gb/s training lives with the loss instead: a bit that receives too few words in the rescan counts that code as an error and ends its coarse scan there (logic note). The stored 2 Gb/s half codes of the logic bench lie at 14 to 28, well below 42.

## Open items

- The testbench takes 307 to 383 CPU seconds a corner against 120 s. On this shared machine the same run took from 231 to 419 s over the last three runs of each corner. Most of it is the 128 slots of two strobe periods each, whose time points are set by trtol=1 at the project's reltol.
- The normal range at ff is 584 ps, above 500 ps but short of the 800 ps aim. The step at ss is 24.2 ps, and the ss/ff spread of about 2.1 leaves no room for 800 ps below 30 ps.
- With `half` the rise-fall difference is 15 ps at tt and 17 ps at ff, inside 20 ps but above the 12 ps aim.
- The line is longer than in the second pass. Code 0 takes 1663 ps at tt, 2203 ps at ss and 1307 ps at ff (1452, 1914 and 1152 ps before), because the half-bank gates add their junctions to every node. Code 63 with `half` takes 7.0 ns at ss, and the supply sensitivity at ss reaches 34 ps per 10 mV at code 63 in normal mode. The data-to-strobe timing at ss must allow for all three.
- The first strobe pulse after a pause comes out shorter than a running one, by 87 ps at ss with `half` at code 63 in the single-pulse run described below. The wake sequence must not count on the first strobe period.
- Not run with this line: the crossed corners, mismatch, the dline_strobe testbench and the lane. The survival bench was run at the three corners and at 1.71 V of each, not at the other crossings.

## Attempts and failures

**Half units behind the normal gate spread apart with the corner.** In the second pass, five half units hung behind each normal unit's gate. We ran that line in plain ngspice at ss with `half` set, code 63 and a running 500 MHz strobe. Its delay was 10.5 ns, past the 9.5 ns slot of the old testbench, which explains the 25 lost codes, while ff gave only 1914 ps of range. The series resistance of the two gates hid most of the half charge from the fast nodes at ff and hid little of it at ss. We moved the half units onto the node through a gate of their own, so both corners see the whole bank.

**Clean stages before the output buffer did nothing.** We expected the slope of node 32, which changes with the code, to turn the output buffer's trip-point offset into a rise-fall difference, and put two unloaded stages in front of the buffer. A six-code deck in plain ngspice, run at ss and ff with and without them in both modes, gave the same rise-fall difference within 2 ps. They only added 46 ps at ff and 80 ps at ss to every delay, so we took them out. The trip-point offsets of the stages cancel in pairs along the line, so the slope at the end is not what sets the difference.

**An isolated pulse shrinks on a loaded line.** Our first testbench for the new line sent one pulse per slot, which cost 4.1 CPU minutes at ss. With `half` set the pulse lost 87 ps at code 63 at ss, while the second period of a running strobe lost under 10 ps. The leading edge starts from a line that has settled to the rails, while the trailing edge follows 1 ns later, when a node is still about 20 mV short of its rail. A running strobe gives both edges the same history, so the testbench now times the second of two periods.

**A short gap after a code change moved code 32.** In a ten-code deck in plain ngspice with the strobe 0.3 ns after the code change, code 32 with `half` came out 44 ps early at ss, because 32 half banks had just been connected. A 1.5 ns lead removed the error.

**A stronger pull-up unbalanced half mode.** To cut the step at ss we first widened only the stage PMOS to 2.6 um. The step fell to 27.4 ps, but the rise-fall difference with `half` reached 55 ps at ss. We went back to the 2.15 ratio and scaled both devices by 1.1 instead, which gave 25.8 ps and 8.6 ps.

**Code0 alone leaves an odd node unpaired.** At ff the half-mode rise-fall difference was 7.3 ps at code 1, all of it from the single code0 unit on node 31. We tried splitting code0's half bank, one MIM on node 31 and two on node 32, in a six-code deck in plain ngspice. Code 1 fell to 2.2 ps, but code 63 stayed at 14 ps at ff, so we kept the single bank.

**The temperature figure carried solver noise.** At the project's reltol of 1e-3 the code 63 temperature figure at ss came out at 8.97 and 10.49 ps per 10 C in two runs whose netlists are the same at codes 0 and 63. With a reltol of 1e-4 in the four short runs the two agreed within 0.1 ps.

**The half range at ff fell short.** With 1.1 x 1.1 um half MIMs the half range at ff was 1983 ps. Larger 1.2 x 1.2 um MIMs gave 2132 ps and left the normal mode unchanged.

**The lost-code window closed too late.** The window in which the output had to answer first ended just before the next slot's strobe, 1.5 ns after the next code change. A copy of the testbench with 7 ns half-mode slots, run at ff, reported no lost codes while its half-mode steps ran from -399 to 213 ps, because the code changed under edges still in the line. The window now closes when code0 toggles, which it does at every slot boundary. The same copy now reports 25 lost codes (39 to 63) and prints no half-mode range, so delay_range_half_fast and delay_half_passes both fail there.

**A 1 GHz strobe with half set does not pass the top codes.** The 2 Gb/s training stopped with fail code 2 in its rescan, which runs `half` at 1 GHz and visits every second code from 0 to 62. The survival bench shows every edge lost from code 48 at tt, 42 at tt and 1.71 V, and 28 at ss. The cause is the time constant of the loaded nodes. The 1 Gb/s range needs 2 ns at ff from 32 stages, and with the ss/ff delay ratio of about 2.2 that puts about 140 ps on each node at ss, so its time constant approaches the 500 ps pulse. We tried three changes in plain ngspice decks with a static code, a 150 ohm source with 40 ps edges and 120 and 60 fF loads, counting the output pulses of 20 at ss, 105 C and 1.71 V and timing the first pulse at 500 MHz at ff. A code counts as passed when 19 or 20 of the 20 pulses come out, since the first pulse from a settled line can be lost. In these decks the unchanged line passed up to 32 and lost every pulse from 40 (the survival bench, with the whole strobe path and its loads, loses from 28), and its first-pulse half range at ff was 2.51 ns.

- Half-bank gates twice as wide (1.1/2.2 um): lost from 40 as before, and the ff half range grew to 3.16 ns, because the banks follow their nodes more closely.
- Loaded stages 1.5 times as wide: 18 of 20 pulses passed at code 63, but the ff half range fell to 1.49 ns. The normal units lose delay in the same way, so the normal range at ff would fall from 584 ps to about 390 ps (scaled, not run).
- Two MIMs a half bank instead of three: passed to 40, lost 14 of 20 at 48 and all at 63, with an ff half range of 2.09 ns. Scaled by the unchanged line's 2.13 ns on the dline bench against 2.51 ns here, that is about 1.78 ns, below 2 ns (not run on the dline bench).

So no sizing of this line carries both the 2 ns half range at ff and a 1 GHz strobe at every code at ss. We mended the logic instead: the rescan counts a code whose words stop as an error, ends that bit's coarse scan there, and restarts the FIFOs before the next measurement.

**The testbench CPU time.** We tried four ways of meeting 2 CPU minutes at ss, none of which kept the figures. The first three were compared on decks of 12 and 18 slots in plain ngspice.

- KLU in place of the default solver gave the same time.
- A maximum step of 1 ns in place of 100 ps gave the same time, because the edges set the step.
- trtol of 3 or 7, reltol of 2e-3 and chgtol of 1e-13 were 20 to 45 % faster, but moved some delays by 10 to 210 ps and the rise-fall difference by up to 67 ps. The gear method was slower.
- One pulse per slot cost 4.1 minutes and measured the isolated-pulse error above.
