# Strobe limiter

rx_limiter takes the DQS TIA output to full swing for the delay lines of a whole byte. In the slice it drives eight rx_dline inputs and about 400 um of wire, where every bench before the byte-load pass loaded it with one input, so its gain inverters taper up to that load. Its `hold` input keeps the output low while DQS is parked, and it releases the strobe cleanly into the preamble at wake.

## Circuit

The slicer is unchanged from the third pass. A 10 x 10 um MIM couples the TIA output to node `a`, an inverter (2/0.15 and 4/0.15) slices it, and an xhigh poly resistor from its output `b` back to `a` sets the bias. An inverter, a NAND with `holdb` and an output inverter follow, and the last one drives the byte. The port order is `in en hold out vdd vss`.

| Port | Direction | Notes |
|---|---|---|
| in | input | DQS TIA output, idle near 0.8 to 0.95 V |
| en | input | high to run. Low opens the header and parks `b` low, so `out` sits high when `hold` is low |
| hold | input | high forces `out` low and arms the parking offset. Tie low where the strobe never parks |
| out | output | strobe in phase with `in`, drives the bit's own rx_dline and byte_load |
| vdd, vss | supply | |

| Stage | N / P width (um) | Drives |
|---|---|---|
| slicer | 2.0 / 4.0 | `b`: the first gain inverter and the feedback resistor |
| first gain inverter | 2.0 / 4.3 | `c`: the second stage |
| second stage, NAND of `c` and `holdb` | 1.15 on `c` over 4.0 on `holdb` / 2.2 on `c` and 0.42 on `holdb` | `d`: the output inverter |
| output inverter | 2.5 / 5.5 | `out`: about 57 fF, of which 40 fF sits behind 170 ohm of wire |

Every length is 0.15 um. The `hold` inverter, the armed latch and the switch of the parking offset are 0.42 to 0.84 um wide, and the offset's resistor is xhigh poly, 0.35 x 30 um (about 220 kohm).

## Byte load

spice/byte_load.sp stands for the other seven delay lines and the wire. The wire is a pi of 20 fF, 170 ohm and 20 fF (about 400 um of 0.3 um metal). The seven input buffers of rx_dline (0.42/1.0, then 1.0/2.15) sit at the far end, and their second inverter carries 35 fF, which is seven first delay stages at 3.95 fF of gate charge a swing plus 1 fF of wire each.

The 3.95 fF was taken from a short transient at tt that drove one delay-stage inverter and integrated its input current. The same run gave 1.8 fF for one rx_dline input and 52.6 fF for byte_load as a whole. The earlier byte_load carried 70 fF on that node, twice the gate load of the stages.

## How the duty cycle is set

The feedback resistor carries no DC current through the coupling MIM, so the mean of `b` equals the DC level of `a`. Since `a` stays near the slicer's trip point, the slicer output holds a high time of about its trip point over the supply. This is a duty-cycle servo at `b` that needs no amplifier, and it is why the slicer corrects much of the asymmetry of the TIA waveform. The servo aims at the trip point rather than at half the supply, so a trip point off half the supply becomes a duty-cycle error. The edges at `b` are slow, so the trip point of the first gain inverter also matters. We measured both sensitivities on the DQS waveform with a scratch copy of limiter_strobe (not committed), whose limiter widths were parameters and whose rx_dline loads were reduced to their input buffers:

- Widening the slicer PMOS from 4 to 6 um raised its trip point by 23 mV at tt and moved the output error by -10.5 ps at 1 GHz.
- Widening the first gain inverter PMOS from 2 to 3 um (N at 1 um) moved it by +19 ps at tt.

That is about 0.5 ps of duty-cycle error per mV of the slicer's trip point. A mismatch run has not been made. Note that the slicer has no pair, but the trip-point mismatch of the slicer and of the first gain inverter still reaches the output at this rate.

## Hold and parking

While DQS is parked low the TIA output sits still at its high level, and the feedback through the poly resistor pulls `a` to the slicer's own trip point. There the slicer has its full gain, and mismatch and noise decide whether `c` is high or low. A chatter at `out` after `hold` falls would reach cka and release the dividers on a false edge. The design keeps the output low without relying on that state:

- `hold` high forces `d` high through the NAND, so `out` is low whatever the slicer does, also while `en` rises at wake.
- `hold` high also sets a NOR latch (`armed`). While it is set, a switch draws about 4 uA from `a` into the poly resistor. The feedback then holds `a` some tens of mV under the trip point, and `b` sits about 0.2 V above `a`, well above the first gain inverter's trip point, so `c` is firmly low.
- When `hold` falls, the NAND passes `c` and `out` stays low. The first DQS edge of the preamble rises, which drives `a` further down and `out` the same way, so it makes no edge either.
- The first falling DQS edge lifts `a` over the trip point and raises `out`. That edge clears the latch, and the offset is gone from the first strobe pulse on. Left on, it would shift the duty cycle by tens of ps.

The latch reads `out` rather than `d`, where its gate load moved the duty cycle. With `hold` tied low the first rising edge at `out` clears the latch, which may come up set at power-up, and from then on the limiter is the one of the byte-load pass apart from the loads of the NAND and the latch.

At the slicer's parked operating point (scratch deck, not committed, 30 copies of the limiter with the kit's mismatch switched on, one operating point at each of tt, ss, ff, ss at -10 C and ff at 105 C), `c` lay between 2 and 131 mV and `b` sat 166 to 259 mV above `a`. The highest `c` was at ff and 105 C. Thirty samples prove no yield, and a noise run was not made. Without the offset (an operating point with `hold` low and the same input, no mismatch) `c` sits at 1.02 V at tt and 1.06 V at ss and ff, in the middle of its swing, which is the hazard itself.

The offset also lowers the idle supply. With the strobe parked and `en` high the limiter draws 72, 60 and 150 uA at tt, ss and ff with `hold` high, against 119, 92 and 215 uA with `hold` low, because the first gain inverter no longer sits at its trip point. The slicer itself still conducts.

The preamble's first pulses come out short. While parked, the coupling MIM holds the TIA's high level, and once the strobe runs the mean of `in` is half a swing lower, so `a` starts low and the servo takes several periods to centre it. This is the same recovery the review saw from a parked-low DQS, and the parking offset adds its own few tens of mV to it.

### Parking and release

strobe_park runs the strobe path as the lane has it. mux2 on a 50 ohm clock drives tx_driver, the channel with the parked blocks of both ends and rx_tia, and rx_limiter drives its own rx_dline at code 32 (120 fF on cka, 60 fF on ckb) and byte_load. DQS is parked low and `hold` is high from the start, and `en` of the TIA and the limiter rises at 4 ns, as at wake. At 2 Gb/s `hold` falls at 32.25 ns, 4 ns before the first DQS edge, and at 1 Gb/s with `half` set it falls 8 ns before it. 32 strobe periods follow, and DQS runs on.

The bench finds every half-supply crossing of DQS at the mux2 output, of the limiter output and of cka. It prints three figures for each rate:

- `park_edges` counts limiter crossings from 0.2 ns, through the rise of `en` and the release of `hold`, to the earliest answer to the first falling DQS edge, and cka crossings up to 1 ns after that.
- `clean_period` is the first preamble period from which every period is clean. A period is clean when the limiter rises once within a quarter period of its delay after the falling DQS edge and falls once after the next rising one, the matching cka pulse keeps the delay of the last period within a quarter period, and the cka high time is within 20 ps of half the period. cka pulses are matched to limiter pulses in order, since the delay line passes every edge it gets.
- `end_duty_ps` is the mean cka duty-cycle error over the last 8 periods of the preamble.

| Corner | park_edges | clean_period | end_duty_ps | park_edges_half | clean_period_half | end_duty_half_ps | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | 0 | 7 | -6.81 | 0 | 3 | -4.61 | 256 |
| ss | 0 | 11 | -11.10 | 0 | 5 | 0.80 | 268 |
| ff | 0 | 4 | -1.54 | 0 | 2 | -3.77 | 395 |

These are `signoff sim signoff/batwire.toml strobe_park --corner NAME` on the schematic at the three corners, run while other simulations shared the machine and before the run was lengthened from 111 to 116 ns for the crossed corner below. The rows hold `park_edges` at 0, `clean_period` at 16 and `end_duty_ps` within 20 ps at both rates.

At tt and 2 Gb/s the first cka pulse is 219 ps short, the fifth 39 ps short, and the error stays under 20 ps from period 7 on. At 1 Gb/s the first is 137 ps short and period 3 is the first clean one. The 2 Gb/s row has its least margin at ss, where the first clean period is 11 of the 16 allowed.

## Results

All figures are from the schematic with junction areas and estimated wire loads, run with plain ngspice at each corner (tt: 1.80 V, 25 C; ss: 1.71 V, 105 C, route scale 1.1; ff: 1.89 V, -10 C, route scale 0.9). In limiter_strobe and dline_strobe the strobe comes from mux2 on a 40 ps clock through 50 ohm, through tx_driver, the channel with the parked blocks of both ends, and rx_tia, as in the lane. The limiter drives its own rx_dline and byte_load. The duty-cycle error is the mean high time over eight periods less half the mean period, taken 45 ns (limiter_strobe) or 50 ns (dline_strobe) after the start. A positive error means the node is high for longer than half the period.

### Hold in normal running

With `hold` tied low the limiter must run as it did without it. We ran limiter_strobe and dline_strobe on this branch twice at each corner, once with the limiter of the previous commit (no `hold`) and once with `hold`, both on the present rx_tia. The other tables of this section were made on an earlier rx_tia and were not run again.

limiter_strobe, limiter output:

| Corner | 1 GHz error, without / with hold (ps) | 500 MHz error, without / with hold (ps) | 10 to 90 % rise and fall, without hold (ps) | The same with hold (ps) | Supply at 1 GHz, without / with hold (uA) |
|---|---|---|---|---|---|
| tt | 9.2 / 9.6 | 8.9 / 9.3 | 136 / 96 | 139 / 99 | 208 / 212 |
| ss | 13.9 / 14.2 | 19.0 / 19.2 | 160 / 129 | 164 / 132 | 195 / 199 |
| ff | 10.4 / 11.0 | 5.7 / 6.2 | 116 / 79 | 119 / 81 | 241 / 245 |

With `hold` the limiter output error is 0.2 to 0.6 ps larger, its rise is 3 to 4 ps slower, and it draws about 3.8 uA more at 1 GHz (1.9 uA at 500 MHz), about 7 fJ a strobe period against 0.38 pJ.

On limiter_duty at tt (square 1 GHz strobes through 150 ohm), the delay with `hold` is 311.7, 279.9 and 250.5 ps at 100, 200 and 300 mV against 308.4, 276.5 and 247.1 ps without it, the duty-cycle error is 16.9, 14.4 and 19.0 ps against 16.0, 13.9 and 18.6 ps, and the supply with `en` low is 1.49 nA against 1.45 nA. limiter_duty was not run at ss or ff.

dline_strobe, rx_dline at code 32 with its SA clock loads (the limiter output here agrees with limiter_strobe within 0.5 ps):

| Corner | Rate | Limiter out, without / with hold (ps) | cka, without / with hold (ps) | ckb, without / with hold (ps) |
|---|---|---|---|---|
| tt | 1 GHz | 9.2 / 9.7 | -7.5 / -6.7 | 18.1 / 17.3 |
| tt | 500 MHz, half | 9.1 / 9.5 | -5.1 / -4.5 | 16.1 / 15.5 |
| ss | 1 GHz | 13.9 / 14.2 | -11.4 / -10.0 | 28.7 / 27.3 |
| ss | 500 MHz, half | 19.0 / 19.3 | 0.1 / 0.8 | 19.0 / 18.3 |
| ff | 1 GHz | 10.2 / 10.7 | 4.9 / 6.1 | 7.2 / 6.0 |
| ff | 500 MHz, half | 5.5 / 6.0 | 5.2 / 5.5 | 6.9 / 6.6 |

With `hold` the limiter output stays within 0.5 ps of the limiter without it. ckb at ss and 1 GHz misses the 20 ps budget with either limiter, which is the delay line's own share.

### Limiter output

limiter_strobe, rx_dline at code 0. The 1 GHz strobe runs with `half` clear and the 500 MHz strobe with `half` set.

| Corner | Error at 1 GHz (ps) | Error at 500 MHz (ps) | 10 to 90 % rise / fall (ps) | Supply at 1 GHz / 500 MHz (uA) | Supply with the strobe idle (uA) | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 5.9 | 2.7 | 136 / 96 | 209 / 126 | 119 | 150 |
| ss | 6.0 | 4.2 | 160 / 129 | 191 / 106 | 93 | 140 |
| ff | -0.4 | -5.7 | 116 / 79 | 253 / 173 | 217 | 162 |

At the far end of the byte wire the error is within 0.4 ps of the limiter output and the edges are 1 to 3 ps slower. The error is settled by 20 ns at tt and ff. At ss it is 0.8 ps smaller at 20 ns than at 45 ns. The idle supply is the operating point with the strobe line at rest, where the first gain inverter sits near its own trip point and conducts.

At 1 GHz the limiter draws about 0.38 pJ a strobe period at tt, which the eight bits of a byte share.

### SA clock pins

dline_strobe, rx_dline at code 32 with 120 fF on out (cka) and 60 fF on outb (ckb). The limiter output figures of this testbench agree with limiter_strobe within 0.2 ps.

| Corner | 1 GHz, limiter / cka / ckb (ps) | 500 MHz with half, limiter / cka / ckb (ps) | CPU (s) |
|---|---|---|---|
| tt | 5.8 / -13.8 / 19.6 | 2.8 / -22.3 / 28.9 | 140 |
| ss | 6.0 / -21.1 / 43.5 | 4.3 / -37.5 / 62.4 | 132 |
| ff | -0.4 / -8.6 / 14.1 | -6.0 / -16.4 / 22.0 | 186 |

The limiter's own share stays within 6.0 ps at every corner and rate. The 20 ps budget at the SA clock pins is missed at cka at ss at both rates and at tt at 500 MHz, and at ckb at ss at both rates and at tt and ff at 500 MHz. The rest comes from rx_dline, whose own share (cka less the limiter output) is -19.6 and -25.1 ps at tt, -27.2 and -41.7 ps at ss, and -8.2 and -10.4 ps at ff, and ckb adds its own asymmetry on top. rx_dline is being reworked for a rise-fall difference near 12 ps, and these testbenches must be run again on it.

We did not offset the limiter against rx_dline. The delay line's error changes with code and with `half`, so one offset cannot cancel it, and it would stand in the way once rx_dline is mended.

### Square strobes

limiter_duty feeds five 1 GHz square strobes with 50 ps edges through 150 ohm (common mode 0.6 to 0.9 V, 100 to 300 mV peak to peak), each into a limiter loaded by its own rx_dline and byte_load, and measures after 30 ns.

| Corner | Error, 100 / 200 / 300 mV (ps) | Delay, 100 / 200 / 300 mV (ps) | Supply (uA) | Supply, en low (nA) | CPU (s) |
|---|---|---|---|---|---|
| tt | 16.0 / 13.9 / 18.5 | 308 / 277 / 247 | 207 to 215 | 1.6 | 406 |
| ss | 20.5 / 15.3 / 15.9 | 394 / 355 / 320 | 195 to 202 | 9.6 | 359 |
| ff | 20.4 / 16.7 / 21.2 | 213 / 195 / 179 | 243 to 269 | 3.1 | 370 |

The common mode has no effect, as the coupling MIM intends: the 0.6 V and 0.9 V cases give the same figures to the last digit. On a symmetric input the limiter is high 14 to 21 ps too long, which misses the 8 ps aim. On the DQS waveform the same limiter is within 6 ps. The servo at `b` acts on the whole waveform there, whose shape follows the edges of the input, so the error depends on the input as well as on the trip points. The limiter output on the DQS waveform is the figure that reaches the SA clock pins, so we balanced the stage there. The balance rests on the shape of the TIA waveform and was checked at the three corners only.

## Crossed corners

Two crossed corners were run once on the scratch copy of limiter_strobe, with the final sizes. At ff, 1.89 V and 105 C the limiter output error is +8.3 ps at 1 GHz and +4.7 ps at 500 MHz. At ss, 1.71 V and -10 C it is +10.2 ps at 1 GHz and +34.5 ps at 500 MHz. There `b` no longer reaches both rails (its own error is -158 ps), and `c` and `d` follow with partial swings, so each gain inverter adds its own trip-point error. Doubling the feedback resistor made it +48.2 ps, and halving it +26.8 ps, so the high-pass corner moves the error but does not explain it. More gain ahead of the output inverter is the likely fix, and it has not been tried.

### Parking at the crossed corners

strobe_park was run once at each crossing with `signoff sim ... --at temp=...`, and no row holds these.

| Corner | park_edges | clean_period | end_duty_ps | park_edges_half | clean_period_half | end_duty_half_ps |
|---|---|---|---|---|---|---|
| ff, 1.89 V, 105 C | 0 | 3 | 10.68 | 0 | 1 | 8.44 |
| ss, 1.71 V, -10 C | 0 | 32 (none) | -59.06 | 0 | 32 (none) | -61.79 |

At ss and -10 C no edge comes while parked at either rate, but the first three DQS periods at 2 Gb/s make no limiter pulse and cka settles at -59 ps (-62 ps at 1 Gb/s), so no period of the preamble is clean. The limiter does not cause that error. On dline_strobe at ss and -10 C (plain ngspice, the kit's ss section) the limiter output is at +5.5 ps with `hold` and +4.5 ps without it, and cka at -41.2 and -42.1 ps, which is the delay line's rise-fall difference already listed in signoff/pending. The first run at this crossing also stopped on the half-rate path, because the strobe path with `half` set took more than the 6.5 ns that the run left after the last measured DQS edge. The run now lasts 116 ns.

## Not run

- Mismatch of the limiter alone in normal running. The satrim bench prints the duty-cycle error of the whole strobe path for each of its samples.
- Crossed corners on the committed testbenches, codes other than 0 and 32, the 1 GHz strobe with `half` set and the 500 MHz strobe with `half` clear.
- Idle entry. No run parks a running strobe and raises `hold`, so the time the slicer takes to reach its parked point from a running strobe has not been measured. strobe_park starts from the operating point with `en` low.
- Noise on the parked slicer, mismatch on the whole strobe path during the preamble, and release times other than 4 ns at 2 Gb/s and 8 ns at 1 Gb/s.

## Attempts and failures

**One small output inverter could not drive the byte.** The third-pass stage (three 1/2 inverters) was loaded with byte_load and one rx_dline input buffer in the scratch copy of limiter_strobe. At ss the limiter output error was -28.6 ps at 1 GHz and -16.5 ps at 500 MHz, and the 10 to 90 % edges took 417 ps (rise) and 317 ps (fall). Finding 14 had estimated over 700 ps with 70 fF. On a 200 mV square strobe at tt the error was -29.7 ps with a 360 ps rise, and with twice the load the rise never reached 90 %. The cause is the load, seven times what the benches had shown. We tapered the gain inverters to 1/2, 1/2.2 and 2.5/5.5, which brought the edges to 136 ps at tt and 160 ps at ss.

**The taper alone left ff at -11.4 ps.** With the first gain inverter still at 1/2, limiter_strobe gave +4.8 and -0.9 ps at tt, +4.6 and +0.4 ps at ss, and -6.2 and -11.4 ps at ff (1 GHz and 500 MHz). The per-node errors showed that the first gain inverter added about -10 ps at ff against -2 ps at tt, because it slices the slow edges of `b` at its own trip point. Changing the slicer width or the PMOS of a small first inverter moved all corners together and left a spread near 16 ps. Doubling the first inverter to 2/4.4 cut the spread to 12.1 ps, and 2/4.3 centres it (11.7 ps from +6.0 to -5.7 ps).

**A replica-biased slicer was worse.** We tried biasing `a` from a half-size copy of the slicer with its input tied to its output, so that the slicer would decide at the mean of its input whatever its duty. The limiter output error rose to +42 ps at tt, +26 ps at ss and +15 ps at ff at 1 GHz. Without the servo at `b`, the slicer passes the asymmetry of the TIA waveform about its mean. We kept the feedback from `b`.

**A failed transient printed a zero error.** In the scratch copy at ss the operating point did not converge (gmin and source stepping failed), the transient stopped at its first point, and the measurement loop printed 0 ps for every node. The three testbenches now check the length of the waveform after the run and exit with an error when it is short. The committed testbenches converge at every corner. The scratch copy used a start from zero (UIC) at ss, and it then matched limiter_strobe within 0.1 ps.

**The NAND for `hold` moved the duty cycle by 14 ps.** The first version put two 2.0 um NMOS in series under `d` and cleared the latch from `d`. On a scratch copy of limiter_strobe with the 1 GHz strobe alone, the limiter output error at tt was +23.4 ps, against +9.2 ps for the limiter without `hold` on the same testbench. The latch moved to `out` gave +22.8 ps and the parking offset made no difference (+24.5 ps without it), so the cause is the gate load of the NAND's `c` input, since the edges of `c` set much of the duty cycle. A `c` input of 1.0 um over a 4.0 um `hold` device gave +4.4 ps, and 1.2 um gave +12.7 ps. We took 1.1 um first, which left the limiter output 0.9 to 2.6 ps nearer 50 % than before, but that moved cka and ckb the other way by up to 2.6 ps on dline_strobe and took ckb at ss and 500 MHz from 19.0 to 21.6 ps. We kept 1.15 um, within 0.5 ps of the limiter without `hold` at every corner and rate (table under "Hold in normal running").

**The parking bench missed every limiter pulse.** Its first version looked for the limiter's answer within half a period of each DQS edge, but at tt the limiter output follows DQS at the mux2 output by 0.50 ns, so every pulse fell outside and the run stopped with no clean limiter pulse. The delay of each direction is now taken from the run's last crossings, where the strobe has settled, and each window sits at that delay with a quarter period either side. The same first run showed that nutmeg's `vector(n)` holds 0 to n - 1 rather than zeros, which had left pulse indices and flags equal to their own index. Every vector in the bench is now cleared before use, and a test runs its measurement on synthetic waveforms with known figures.

