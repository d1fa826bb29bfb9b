# Front-end decision time

The sense amplifiers in rx_frontend do not see a fixed common mode. ref reaches inp through an always-on match switch, and the TIA output reaches inn through the data switch, so both inputs sit where rx_ref, rx_tia_core and the SAs' own kickback put them. The fe_decision testbench measures the decision time of both SAs at 1 mV in that setting. It is the one row of signoff/rx_frontend.toml:

| Row | Figure | Limit | Corners |
|---|---|---|---|
| sa_decision_time | fe_decision.decision_ps | at most 400 ps | tt_25C_1v80, ss_105C_1v71, ff_m10C_1v89 |

The row judges the extracted netlist once build/layout/rx_frontend.gds holds the drawn cell. Until then the figures below come from the schematic, which holds devices only.

## Testbench

benches/fe_decision.sp drives rx_frontend as the lane connects it:

- `en` is high and `cal` low, each through 200 ohm, and both trims are at code 16.
- cka is a 1 GHz pulse with 40 ps edges through 100 ohm, and ckb is its complement, as rx_dline drives them. SA b therefore decides 500 ps after SA a and sees its kickback.
- The pad is driven from a voltage source through 1 kohm into 1.5 pF of line, which stands in for the driver's long-run current. A higher source voltage lowers the TIA output and raises inp - inn.
- qa and qb each drive an rx_demux input inverter and 3 fF of route.

Every transient holds its first source level for nine strobe periods before the judged decision, because clocking lifts ref and the TIA output from their DC operating point (by 40 mV at ss and -10 C, with a time constant near 1 ns). The inputs are read 5 ps before the strobe edge, ahead of the kickback, at v(xfe.ref_sense) and v(xfe.tia_sense).

Each SA's threshold is found by bisecting the source to 0.15 mV (about 0.04 mV at the SA inputs) for the judged decision, once after decisions 0.1 V of source below and once above. The two thresholds in inp - inn are averaged, and their difference is the hysteresis. The decision time runs from ck crossing half supply at the SA pin to q crossing half supply. A rising decision at threshold + 1 mV follows decisions at threshold - 10 mV, and a falling one at - 1 mV follows + 10 mV. The test level is corrected by the secant method on the inputs read at the judged edge, up to five times. The bench prints the worst of the four decision times as `decision_ps`, and prints 1000 ps more when q does not hold its level until the next edge or when the inputs miss 1 mV by more than 0.1 mV. It also prints each SA's rising and falling time, threshold and hysteresis, the range of overdrive reached, and the mean of ref over the judged period (`common_mode_mv`).

## Results

The table is from `signoff sim ... fe_decision --schematic` on the schematic of commit 69bb165, with the half step of rx_sa on in use, one corner at a time, with the ngspice CPU time of each run. The row at ss and -10 C was run with `--at temp=-10` and is not a row of the configuration.

| Corner | SA a rise / fall (ps) | SA b rise / fall (ps) | Threshold a / b (mV) | Hysteresis a / b (mV) | Overdrive reached (mV) | ref (mV) | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt_25C_1v80 | 220.4 / 232.6 | 220.4 / 232.7 | 2.78 / 2.78 | 0.07 / 0.07 | 1.000 | 931.1 | 179 |
| ss_105C_1v71 | 278.3 / 298.0 | 278.4 / 298.0 | 3.11 / 3.11 | 1.18 / 1.18 | 0.990 to 1.000 | 921.4 | 184 |
| ff_m10C_1v89 | 164.9 / 173.4 | 164.9 / 173.4 | 6.52 / 6.52 | 0.05 / 0.05 | 1.006 | 908.9 | 247 |
| ss, 1.71 V, -10 C | 326.5 / 340.9 | 326.7 / 340.7 | 5.54 / 5.53 | 1.04 / 1.05 | 0.993 to 0.997 | 938.4 | 284 |

- The row holds at every corner run, with 341 ps at ss and -10 C as the worst case.
- Each SA decides faster here than in the sa_decision testbench of doc/notes/sa.md (255 / 268 ps at tt and 385 / 387 ps at ss and -10 C), because its inputs sit at 909 to 938 mV instead of 0.84 V.
- The falling decision is the slower one at every corner, by 8 to 20 ps.
- The two SAs agree to 0.02 mV in threshold and to 1 ps in time. Only the strobe phase tells them apart in the schematic.
- The time step holds the figures. With a 2 ps step limit instead of 5 ps, tt gave 233.0 ps and a threshold of 2.72 mV (520 CPU s). A 20 ps limit gave 221.6 ps and 3.54 mV, so the bench keeps 5 ps.
- The same bench on commit b0d6d4c, before the half step, gave 232.5, 298.8 and 173.5 ps at the three corners and 342.2 ps at ss and -10 C.

## Layout build and plot

`make layout` runs layout/rx_frontend.tcl in batch Magic from the project's root and fails unless build/layout/rx_frontend.gds is written. Magic can exit with status 0 after an error in the script, so the GDS is removed first and its presence is the test. `make test` and `make signoff` build the layout before the sign-off.

`make layout-plot` draws the GDS to doc/rx_frontend_layout.png with batwire/layoutplot.py, run with `$PYTHON_EXE` because it needs KLayout's Python modules. The image is 1000 px wide, shows diffusion, tap, poly, li1, met1 to met4 and capm, and carries rulers with the cell's width and height in um. Labels are not drawn. A GDS that is missing, unreadable or has an empty top cell fails, so the placeholder cells gave no picture. doc/rx_frontend_layout.png is the plot of the layout of commit d317e90 (169.48 x 153.74 um), written by `make layout-plot`. tests/test_layoutplot.py renders a 20 x 10 um cell and checks the image size, the place of two layers and the three failures.

## Lane on the schematic front end

The lane ran at tt on the schematic front end without its estimated wire loads, against the last CI run with them. The first run (commit 1bffc36) also lacked the strobe TIA's wire loads, which the rx_tia wrapper had lost, and the second (commit 3b351bf) has them back. Both ran on a scratch copy of signoff/batwire.toml that gives rx_frontend its list of schematic files (see Failures met).

| Run | Bit errors (compared) | Eye height (mV) | Energy (pJ/bit) | CPU (s) |
|---|---|---|---|---|
| last CI run, with wire loads | 0 (136) | 159.0 | 6.65 | 727 |
| 1bffc36, no wire loads in the front end or the strobe TIA | 0 (136) | 159.61 | 6.602 | 526.7 |
| 3b351bf, no wire loads in the front end | 0 (136) | 159.73 | 6.601 | 625.6 |

Both runs trained delay code 15 with `half` set and trim 18 on both SAs. The model's eye was 157.26 mV, 1.5 % from the lane, and the strobe's duty-cycle error at cka was 6.6 ps. The CPU time of the second run includes 323.7 s of characterisation against 276.6 s in the first, on a busier machine.

## Open items

- At ss and -10 C the path from the TIA output to inn is slow. After a 40 mV source step, the TIA output (xfe.tia) settles within 0.75 ns, but inp - inn reaches only 30 % of its 9.5 mV step after 0.75 ns, 65 % after 1.75 ns and 83 % after 2.75 ns. At tt the same step settles within 0.75 ns. The run was a scratch copy of this testbench with a fixed step and no search, on the schematic of commit 1bffc36. The cause is the data switch. With both ends near 0.97 V its NMOS and PMOS sit about 0.97 V and 0.83 V from their bodies, and body effect leaves the pair weakly on. A scratch operating-point deck on commit 69bb165 (source at 0.3 V, cka low) gives its small-signal resistance as 2.6 kohm at tt, 2.6 kohm at ss and 105 C and 23 kohm at ss and -10 C, against the 150 ohm that its comment in spice/rx_frontend.sp expects. The match switch on the ref side gives 1.8, 3.0 and 27 kohm. With nfet_01v8_lvt of the same size in the three NMOS switches, the data switch gives 0.84 kohm at tt and 9.4 kohm at ss and -10 C, so a low threshold alone does not reach the estimate. The schematic is unchanged, and the lane at tt above is error-free with it.
- At code 16 the hysteresis is 1.18 mV at ss and 105 C and 1.05 mV at ss and -10 C, against a budget of 1 mV. rx_sa alone showed 0.59 mV and 0.49 mV there before the half step (sa_decision testbench).
- Before the half step (b0d6d4c) the threshold at code 16 was -5.86 mV at tt, -4.44 mV at ss and -2.89 mV at ff, against -0.32 to -0.51 mV for rx_sa alone. Both SAs shifted alike, so the shift comes from the front end around them. The trim range takes it.
- The bench has not been run on the extracted rx_frontend. The top cell is drawn from commit 83edc01 on, and `signoff extract signoff/rx_frontend.toml rx_frontend` matches it and writes its netlist, but a run takes over 20 CPU minutes a corner and was not made. As a preview we ran the bench at tt on the schematic of rx_frontend with Magic's extractions of the drawn rx_sa, rx_tia_core and rx_ref (`signoff extract` on a scratch configuration, commit fe1ebcd). q made no transition in its window for any of the four 1 mV decisions, so ngspice voided the run (1440 CPU s on a busy machine). At ff the same happened (1352 CPU s), with a threshold of 4.66 mV and 2.0 mV of hysteresis, so a 1 mV step from the averaged threshold does not reach the threshold seen after an opposite decision. This matches the extracted rx_sa alone, which does not hold a 1 mV decision at tt or ss (doc/notes/layout_sa.md). The row will therefore fail on the extracted block until rx_sa meets its wiring targets or is resized.
- The bench takes 179 to 284 CPU seconds a corner. Most of it is the nine warm-up periods of each of about 60 transients. With six periods a scratch copy on commit 3b351bf gave the same figures within 0.5 ps and 0.05 mV at ss and -10 C in 194 s, and we kept nine for margin on the settling.

## Failures met

**The lane stopped before simulating.** At commit 067223f `signoff sim signoff/batwire.toml lane` printed "the schematic of rx_frontend has no .subckt rx_tia_core, which rx_frontend uses". rx_frontend had become a listed cell whose schematic was spice/rx_frontend.sp alone, while rx_tia_core sat in spice/rx_tia.sp. Our lane runs used a scratch copy of the configuration with a `[[cell]]` entry that gave rx_frontend both files. rx_tia_core now has its own file and is a listed cell.

**The first bench could not place 1 mV at ss and -10 C.** It started each transient from the DC operating point and applied four levels on four successive edges. ref and the TIA output then rose by 40 mV through the run, and the slow data switch carried part of each level into the next, so the correction of the four levels did not converge and the falling decision got +4 mV instead of -1 mV. Each run now holds its first level for nine periods and judges one decision, whose level alone is corrected.

**Loop variables vanished between runs.** Scalars first made after a `tran` belong to its plot, and `destroy all` removed them, so the next secant step read an undefined vector and ngspice voided the run. Every loop variable is now made before the first analysis. A vector made with `vector(4)` holds 0 to 3, not zeros, which once added 3000 ps to the decision time, so the flags start from `0*vector(4)` and the times from 1000 ps.
