# Channel

The channel is an RC ladder of three parallel routes, the victim (tx to rx) and its two neighbours (ntx1 to nrx1, ntx2 to nrx2). Each route has 1 mm of on-die top metal at each end, 150 fF of bump and ESD at each end of the interposer, and 4 mm of interposer between. We use two pi sections per mm, which gives 12 sections a route, and each section of the victim couples to the same section of each neighbour with 15 % of its ground capacitance.

| Quantity | Value |
|---|---|
| On-die route (met5, 4 um wide) | 7.0 ohm/mm, 0.2 pF/mm, tc 3.5e-3 /K |
| Interposer line (2 um wide, copper) | 3.17 ohm/mm (fitted), 0.2 pF/mm, tc 3.93e-3 /K |
| Bump and ESD | 150 fF at each end of the interposer |
| Route resistance at 25 C | 26.7 ohm |

The interposer resistance is fitted by `python3 -m batwire.channel`, which builds the 6x6 ABCD matrix of the three coupled routes, terminates the victim in 50 ohm at both ends, grounds the neighbours' four ends and solves for 2.5 dB at 1 GHz with Brent's method. The fit gives 3.1725 ohm/mm, and 3.17 ohm/mm is typed into the deck. The corners scale R and C with `rscale` and `cscale`, and R also follows the metals' temperature coefficients.

| Corner | rscale, cscale | Temperature | Loss at 1 GHz, ABCD | Loss at 1 GHz, ngspice bench |
|---|---|---|---|---|
| tt | 1.0 | 25 C | 2.499 dB | 2.500 dB |
| ss | 1.1 | 105 C | 3.382 dB | 3.383 dB |
| ff | 0.9 | -10 C | 1.996 dB | 1.996 dB |

The bench figures come from benches/channel.sp, through signoff at tt_25C_1v80 and by hand with the temperature and route scales edited at ss and ff. The bench finds 1 GHz by interpolation on a 20-point-per-decade sweep, which accounts for the 0.001 dB.

The ngspice .ac result agrees with the ABCD product to better than 1e-7 dB from 10 MHz to 5 GHz. The coupling alone moves the loss by up to 1.3 dB over that range, so the comparison also checks the coupling capacitors.

## Problems met

- Our first bench measured `find v(rx)` and printed 3.06 dB at typical. The AC measure takes only the real part of the phasor (0.352 V against a magnitude of 0.375 V at 1 GHz). We measure `vm(rx)` instead.
- With `vm(rx)` alone the run stopped with "no data saved for A.C. Small signal analysis". ngspice can't parse `vm` when it builds the save list, so it saved nothing. The bench now has `.save v(rx)`.
- A resistor whose value holds `temper` is turned by ngspice into a behavioural current source (`b.xchannel.brv1` and so on). It gives the right resistance at every temperature, but it no longer shows as a resistor in `show r`, and it has no thermal noise. A .noise run through the channel will therefore leave out about 27 ohm of route noise.
- The bench sets `.temp 25` for runs by hand. signoff refuses such a deck at the ss and ff corners ("the deck ran at 25 C, not 105 C"), which does not matter for the insertion loss row because that row is judged at typical only.
