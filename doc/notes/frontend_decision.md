# Front-end decision time

The sense amplifiers in rx_frontend do not see a fixed common mode. ref is wired to inp and the TIA output to inn, so both inputs sit where rx_ref, rx_tia_core and the SAs' own kickback put them. The fe_decision testbench measures the decision time of both SAs at 1 mV in that setting. It is the one row of signoff/rx_frontend.toml:

| Row | Figure | Limit | Corners |
|---|---|---|---|
| sa_decision_time | fe_decision.decision_ps | at most 400 ps | tt_25C_1v80, ss_105C_1v71, ff_m10C_1v89 |

The row judges the extracted netlist of the drawn cell (build/layout/rx_frontend.gds, written by `make layout`). The schematic holds devices only and is run with `--schematic`.

## Testbench

benches/fe_decision.sp drives rx_frontend as the lane connects it:

- `en` is high and `cal` low, each through 200 ohm, and both trims are at code 16.
- cka is a 1 GHz pulse with 40 ps edges through 100 ohm, and ckb is its complement, as rx_dline drives them. SA b therefore decides 500 ps after SA a and sees its kickback.
- The pad is driven from a voltage source through 1 kohm into 1.5 pF of line, which stands in for the driver's long-run current. A higher source voltage lowers the TIA output and raises inp - inn.
- qa and qb each drive an rx_demux input inverter and 3 fF of route.

The inputs are read 5 ps before each strobe edge, ahead of the kickback, at v(xfe.ref) and v(xfe.tia). Both SAs share these two nets, so every figure is in inp - inn as the SA sees it at its own edge.

### Threshold

Each SA's threshold is found from three ramps of the source, one transient each, and both SAs are read at every edge of every ramp:

| Ramp | Span (inp - inn) | Rate (mV a strobe) | Step limit (ps) | Length (ns) |
|---|---|---|---|---|
| coarse | the source from -0.3 to 0.9 V | about 20 | 20 | 16 |
| middle | -24 to +8 mV around the coarse change | 2 | 10 | 20 |
| fine | -2 to +1.5 mV, then back to -2 mV | 0.2 | 5 | 39 |

Each ramp starts after a 4 ns hold, and its first three edges are not searched. The threshold lies between the inputs of the two edges where a decision changes, so the fine ramp places it within 0.1 mV in each direction. The rising change gives the threshold after a low decision and the falling change the threshold after a high one. Their mean is the threshold and their difference the hysteresis.

The fine ramp is placed from the middle ramp's settled inputs at the end of its hold and from its gain before the change, not from the source level at the change, because the inputs lag the source on a ramp. It is centred on the earlier of the two SAs' changes. It returns to its start, 2 mV below the centre. Through the calibration switches of the first drawing a high decision lifted the shared inputs by about 4 mV, so the ramp then returned 5.5 mV below the centre (56 ns). With the amplifiers wired straight to tia and ref the thresholds at tt came out within 0.02 mV of the longer ramp's (below).

### Decision time

One transient holds SA a's threshold - 10 mV for six periods and then gives SA a threshold + 1 mV, + 10 mV and - 1 mV on its next three edges. From 1.5 ns after SA a's last judged edge it gives SA b the same four levels on its own edges. Each level changes 0.75 ns before its edge, with 40 ps edges. The four judged levels (+ 1 mV after - 10 mV and - 1 mV after + 10 mV, for each SA) are corrected by the secant method on the inputs read at their edges, in up to four transients, and the secant slope is kept within half and twice the middle ramp's gain.

The decision time runs from ck crossing half supply at the SA pin to q crossing half supply. The bench prints the worst of the four decision times as `decision_ps`, and prints 1000 ps more when q does not hold its level until the next edge, when the inputs miss 1 mV by more than 0.1 mV, or when the fine ramp did not find both changes of that SA. It also prints each SA's rising and falling time, threshold and hysteresis, the range of overdrive reached, and the mean of ref over the judged periods (`common_mode_mv`).

## Results

### Extracted block

The table is from `signoff sim signoff/rx_frontend.toml fe_decision --corner NAME` on the extracted rx_frontend, two corners at a time. CPU is the user time of each `signoff sim` run. ss ran on commit ee723b8, whose secant corrections met 20 uV in under three transients, so commit 0f76736 (up to four) gives the same run. tt and ff ran on commit 0f76736.

| Corner | SA a rise / fall (ps) | SA b rise / fall (ps) | Threshold a / b (mV) | Hysteresis a / b (mV) | Overdrive reached (mV) | ref (mV) | decision_ps | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt_25C_1v80 | 435.0 / 412.6 | 460.3 / 406.5 | 3.05 / 3.83 | 1.38 / 3.21 | 0.892 to 1.000 | 929.3 | 1412.6 | 349 |
| ss_105C_1v71 | 522.1 / 508.7 | 522.6 / 512.0 | 2.91 / 4.02 | 3.67 / 2.64 | 0.987 to 1.001 | 920.4 | 522.6 | 284 |
| ff_m10C_1v89 | 334.6 / 323.7 | not found / 303.5 | 3.25 / not found | 1.37 / not found | 0.999 to 1.013 | 907.2 | 2000 | 265 |

- The row fails at every corner. At ss the bench is valid and the worse SA takes 522.6 ps against 400 ps. At tt every decision takes over 400 ps even before the flag (460.3 ps for SA b rising).
- At tt one judged level stayed 0.108 mV short of 1 mV after four transients, so 1000 ps is added. With three transients it was 0.154 mV short (commit ee723b8, 302 CPU s), with the same times within 1.5 ps.
- At ff the fine ramp found SA a's two changes but not SA b's, whose threshold lies above the ramp's top. SA a meets the row there with 334.6 ps.
- The two SAs now differ by up to 1.1 mV in threshold and 1.8 mV in hysteresis, and the hysteresis (up to 3.7 mV) is above the 1 mV budget at tt and ss. A high decision lifts the shared inputs by about 4 mV, which the other SA then reads.
- One corner takes 265 to 349 CPU s, against over 20 CPU minutes for the bisection bench. tt is above the 300 s aim because of its fourth secant transient.

### Check on the schematic

The new bench was compared at tt with the bisection bench of commit acd309c, both on the present schematic (`--schematic`).

| Bench | SA a rise / fall (ps) | SA b rise / fall (ps) | Threshold a / b (mV) | Hysteresis a / b (mV) | CPU (s) |
|---|---|---|---|---|---|
| bisection, acd309c | 220.3 / 206.1 | 220.3 / 206.1 | 1.105 / 1.105 | 0.40 / 0.40 | 229 |
| ramps, 0f76736 | 221.0 / 205.5 | 220.8 / 205.7 | 1.055 / 1.072 | 0.28 / 0.27 | 47 |

The decision times agree within 1 ps and the thresholds within 0.06 mV. The hysteresis is lower with the ramps, because the decision before the change is 0.2 mV from it instead of 0.1 V of source (about 27 mV of input) away.

### Schematic of the front end with the shunt equaliser

`signoff sim signoff/rx_frontend.toml fe_decision --corner NAME --schematic` ran with the bench of commit 59ed515 and the front end of commit d00db66, one corner at a time, with no wire loads (the schematic holds devices only). The last row ran with `--at temp=-10`, which is not a row of the configuration. CPU is the user time of each `signoff sim` run.

| Corner | SA a rise / fall (ps) | SA b rise / fall (ps) | Threshold a / b (mV) | Hysteresis a / b (mV) | Overdrive reached (mV) | ref (mV) | decision_ps | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt_25C_1v80 | 216.7 / 228.7 | 216.5 / 228.9 | 11.77 / 11.78 | 0.24 / 0.06 | 1.000 to 1.000 | 928.3 | 228.9 | 30.7 |
| ss_105C_1v71 | 280.0 / 300.7 | 278.9 / 301.9 | 9.57 / 9.63 | 0.10 / 0.11 | 0.999 to 1.000 | 920.9 | 301.9 | 30.6 |
| ff_m10C_1v89 | 164.6 / 173.5 | 165.6 / 172.6 | 13.63 / 13.52 | 0.24 / 0.25 | 1.003 to 1.008 | 908.0 | 173.5 | 24.8 |
| ss_105C_1v71, -10 C | 345.0 / 360.1 | 349.3 / 356.1 | 9.79 / 9.67 | 0.10 / 0.16 | 0.999 to 1.000 | 936.4 | 360.1 | 26.8 |

- The row holds on the schematic at every corner, and at ss and -10 C with 40 ps to spare. Neither the extraction nor the wire loads are in these figures.
- The threshold at code 16 is 9.6 to 13.6 mV. That is the half-step unit of rx_sa, which is on while `cal` is low, and the front end's own shift between calibration and use (doc/notes/frontend.md).
- With the ramp of commit 71666bf, the same run at tt took 47.1 CPU s and gave 228.8 ps, thresholds of 11.77 / 11.78 mV and hysteresis of 0.23 / 0.06 mV. The bench of commit 86fbfd7 on the schematic of the first drawing took 44.5 CPU s at tt.
- The CPU on the extracted block is not known until the block is redrawn. The first drawing's extraction took 265 to 349 s in these runs and 492 to 570 s in CI, six to twelve times its schematic.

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

- The first drawing put a data switch between the TIA output and inn, and a match switch between ref and inp. With both ends near 0.97 V body effect left the data switch at 2.6 kohm at tt and 23 kohm at ss and -10 C (0.84 and 9.4 kohm with nfet_01v8_lvt), so after a 40 mV source step at ss and -10 C inp - inn reached only 30 % of its step after 0.75 ns. Both switches are gone, and the amplifiers now take tia and ref directly (doc/notes/frontend.md).
- At code 16 the hysteresis is 1.18 mV at ss and 105 C and 1.05 mV at ss and -10 C, against a budget of 1 mV. rx_sa alone showed 0.59 mV and 0.49 mV there before the half step (sa_decision testbench).
- Before the half step (b0d6d4c) the threshold at code 16 was -5.86 mV at tt, -4.44 mV at ss and -2.89 mV at ff, against -0.32 to -0.51 mV for rx_sa alone. Both SAs shifted alike, so the shift comes from the front end around them. The trim range takes it.
- The row fails on the extracted block at tt and ss by decision time, as the extracted rx_sa alone does (doc/notes/sa.md, 428 / 407 ps at tt and 582 / 531 ps at ss). No circuit was changed here.
- At ff the fine ramp must reach higher. A scratch copy of commit 0f76736 whose fine ramp rises 3 mV above the centre instead of 1.5 mV (15 ns longer) was run on the extracted block at ff only. It found both SAs' changes and gave 334.6 / 323.7 ps for SA a and 335.6 / 324.4 ps for SA b, thresholds of 3.25 / 5.07 mV, hysteresis of 1.37 / 1.38 mV and overdrive of 1.000 to 1.001 mV, so decision_ps was 335.6 ps and the row holds at ff (298 CPU s). The committed bench keeps the shorter ramp, because tt and ss were not rerun with the longer one.
- At tt the secant correction of one judged level does not settle within 0.1 mV in four transients. The inputs at one SA's edge depend on the other SA's decision 0.5 ns earlier, which a small change of level can flip, so the correction is not smooth there.
- The bench has not been run at ss and -10 C. The four levels in one transient come back to the scheme that failed there before (see Failures met), now after six periods of warm-up.

## Failures met

**The lane stopped before simulating.** At commit 067223f `signoff sim signoff/batwire.toml lane` printed "the schematic of rx_frontend has no .subckt rx_tia_core, which rx_frontend uses". rx_frontend had become a listed cell whose schematic was spice/rx_frontend.sp alone, while rx_tia_core sat in spice/rx_tia.sp. Our lane runs used a scratch copy of the configuration with a `[[cell]]` entry that gave rx_frontend both files. rx_tia_core now has its own file and is a listed cell.

**The first bench could not place 1 mV at ss and -10 C.** It started each transient from the DC operating point and applied four levels on four successive edges. ref and the TIA output then rose by 40 mV through the run, and the slow data switch carried part of each level into the next, so the correction of the four levels did not converge and the falling decision got +4 mV instead of -1 mV. The bisection bench that followed held its first level for nine periods and judged one decision a run. The present bench again applies four levels to each SA in one transient, after six periods at the first level, and has not been run at ss and -10 C.

**Loop variables vanished between runs.** Scalars first made after a `tran` belong to its plot, and `destroy all` removed them, so the next secant step read an undefined vector and ngspice voided the run. Every loop variable is now made before the first analysis. A vector made with `vector(4)` holds 0 to 3, not zeros, which once added 3000 ps to the decision time, so the flags start from `0*vector(4)` and the times from 1000 ps.

**The ramps saw a change at the first edges at ss.** On the extracted block at ss both SAs decide high for up to 3 ns after the transient starts, at any input, so the search took the first low-to-high pair as the threshold and the fine ramp missed both changes. Each ramp now holds its start for 4 ns and the first three edges are not searched.

**The fine ramp missed the changes on the extracted block.** The middle ramp's gain was taken across the change, where the inputs jump by about 4 mV with the decision, so it came out 0.47 instead of 0.32 at ss. The fine window shrank and ended 3 mV below the threshold. The gain now comes from the five edges before the change, the fine ramp is centred on the earlier SA's change, and it returns 5.5 mV below the centre.
