# Crossed corners

The locked corners pair slow transistors with 105 C, 1.71 V and high resistors and capacitors, and fast transistors with -10 C, 1.89 V and low ones. The specification allows any temperature from -10 to 105 C and any supply from 1.71 to 1.89 V, and the kit's resistor and capacitor corners move apart from its transistor corners. We therefore run each block's shortest bench once at four crossings, outside CI. The channel's route scales follow the resistors and capacitors (1.1 with high, 0.9 with low).

| Crossing | Transistors | Temperature (C) | Supply (V) | Res and cap | Why |
|---|---|---|---|---|---|
| ss_m10C_1v71 | ss | -10 | 1.71 | high | slow and cold, least overdrive |
| ff_105C_1v71 | ff | 105 | 1.71 | low | fast and hot at low supply |
| ss_105C_1v71_rclow | ss | 105 | 1.71 | low | slow transistors with small passives |
| ff_m10C_1v89_rchigh | ff | -10 | 1.89 | high | fast transistors with large passives |

## How the table is made

`python3 -m batwire.crossed` copies each deck into build/crossed/, takes out its own `.temp` and `.param vdd`, and runs it with `signoff sim` on a configuration whose four corners are the crossings. signoff composes the models from separate fet, res and cap parameter files, so a crossing of passives against transistors is an ordinary corner there. A row's `at` key could have reached the first two crossings from the locked slow and fast corners, but not the other two, because it cannot change the passives. At most two runs go at a time, each on one thread, and the CPU time of each run is taken from the process itself.

The copies differ from the decks in a few lines only:

- pair_prbs and limiter_strobe instantiate the channel with fixed scales of 1, so the copies pass `route_rscale` and `route_cscale` instead.
- pair_prbs writes its waveform into its own run folder and echoes one figure, because signoff voids a run that prints none. Its figures come from the pair report of batwire.sweep.
- sa_trim holds inp at `cm`, which the copy sets to the rx_ref level that pair_prbs gives at the same crossing. The SA therefore sees the common mode that the front end would hand it there.
- demux_timing expects its `t_cross` measure to miss when a bit does not change, so the configuration lists it under `may_fail`.

pair_parked adds rx_tia's input impedance and the parked leakage, at under 2 CPU seconds a run. Each figure is judged against the block budget of the architecture where one exists, at every crossing, so the step and range rows are also held where they are not the worst case. Other figures are printed for comparison with the locked corners. A run that signoff calls failed, or whose log lacks a figure, fails. The table is runs/crossed/table.md, with the same rows in table.csv. `--bench` and `--changed` rerun part of it and keep the other rows with the commit that they ran on.

## Results

All figures are from the schematic (block benches, kit models, estimated wire loads). The first run used the blocks as committed in 2d87f85. Figures at the locked corners come from the block notes.

| Block | Crossing | Figure | Crossed | Budget | Locked slow / fast |
|---|---|---|---|---|---|
| rx_sa | ss_m10C_1v71 | 1 mV decision, rise / fall | 438.5 / 438.6 ps | at most 400 ps | 400 / 408 ps at ss |
| rx_sa | ss_m10C_1v71 | trim range | -68.9 to +75.7 mV | at least +-90 mV | -89 to +94 mV at ss |
| rx_sa | ss_105C_1v71_rclow | 1 mV decision, rise / fall | 403.7 / 410.9 ps | at most 400 ps | 400 / 408 ps at ss |
| rx_sa | ss_105C_1v71_rclow | trim range, low end | -87.6 mV | at most -90 mV | -89 mV at ss |
| rx_dline | ss_m10C_1v71 | rise - fall, largest | 71.8 ps | at most 20 ps | 53.5 ps at ss |
| rx_dline | ss_m10C_1v71 | half codes losing the strobe | 21 | 0 | 25 at ss |
| rx_dline | ss_105C_1v71_rclow | rise - fall, largest | 31.4 ps | at most 20 ps | 53.5 ps at ss |
| rx_limiter | ss_m10C_1v71 | duty-cycle error at 500 MHz | 31.6 ps | at most 20 ps | -9.8 ps at ss (dline_strobe) |
| rx_tia | ss_105C_1v71_rclow | long-run midpoint | 971.6 mV | 800 to 950 mV | 959.5 mV at ss |
| pair | ss_m10C_1v71 | eye height over 254 PRBS7 bits | 18.9 mV | at least 80 mV (eye row) | 199.8 mV at ss |
| mux8 | ss_m10C_1v71 | bits in error | 22 of 104 | 0 | 0 at ss |

- At ss_m10C_1v71 the pair collapses. rx_tia draws 0.41 mA against 0.92 mA at ss and 105 C, the eye over 254 PRBS7 bits is 18.9 mV against 199.8 mV, and its centre sits 36.7 mV from ref. The isolated zero after 256 ones lands 20.6 mV on the wrong side of ref. The block budgets of the pair still hold (ref stays 48.4 mV from the midpoint, inside the trim range), so the table holds the pair's eye to the 80 mV of the specification's eye row, which is set at the slow corner for the trained lane. An 18.9 mV eye leaves the lane no margin at this crossing. The pair_parked testbench at the same crossing gives the enabled TIA an input impedance of 156 ohm at 1.25 GHz, against 107 ohm at ss and 105 C and the 75 ohm that the operating point assumes, with its input resting at 0.767 V. We take the self-biased inverter running short of headroom with both thresholds high as the likely cause, which we have not looked into further.
- The SA's inp sat at 0.853 V at ss_m10C_1v71, the rx_ref level of that crossing. At the 0.93 V used in the design review the same block took 514 ps, so the crossing's own common mode helps, and it still misses.
- The mux8 errors at ss_m10C_1v71 are bits sent in the low half of ck1g. The bench's clkbuf_4 holds ck1g high for 527 ps there, d0 lasts 459 ps at out, and the bench's check window needs the level to hold until 50 ps before the next bit. The bits of the two halves last 459 and 541 ps, and about two thirds of the difference comes from the clock buffer. mux2 alone passes at the same crossing with 0.85 of vdd as its worst margin.
- At ss_m10C_1v71 the half range stops at 1765 ps, at the code before the first lost one, so that row fails for the lost codes rather than for its length.
- Both fast crossings pass every budget. With high passives, rx_dline reaches 2532 ps with `half` at ff, against 1914 ps at the locked fast corner, so the locked corner stays the one that bounds the half range.
- The channel's loss spans 2.51 dB (cold with a 1.1 scale) to 2.73 dB (hot with a 0.9 scale), against 3.38 dB at the locked slow corner.

## Not run

- The lane, the link model and the mismatch bench were not run at the crossings, so no PRBS figure, eye at the trained strobe or offset after trim is given there.
- The duty-cycle error at the SA clock pins with the byte load (dline_strobe) was not run. The limiter figure is at its own output with one rx_dline input as its load.
- rx_tia's input impedance is printed from pair_parked but not judged, because its budget (near 75 ohm) gives no bound.
- limiter_duty, sa_frontend and demux_words were not run, because each block already has a shorter or more direct bench above.
- Crossings with typical transistors, and the slow corner at 1.89 V, were not run.

## Failures met

**signoff ran the decks at their own temperature.** The first run of mux_mux2 through signoff at a crossing stopped with "the deck ran at 25 C, not 105 C". The block decks set `.temp 25` and `.param vdd=1.8` for runs by hand. The copies now leave both out and signoff sets them.

**pair_prbs gave signoff nothing to read.** The deck only writes a wrdata file, into a build folder beside benches/, so signoff called every run failed, and two runs at once would have shared one file. The copy writes into its own run folder and echoes a figure.

**demux_timing voided its fast runs.** At both fast crossings a bit that does not change leaves `t_cross` without a value, which the deck allows for, and signoff voided the run. The configuration now lists that measure under `may_fail`.
