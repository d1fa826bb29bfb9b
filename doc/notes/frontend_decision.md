# Front-end decision time

The sense amplifiers in rx_frontend do not see a fixed common mode. ref reaches inp through an always-on match switch, and the TIA output reaches inn through the data switch, so both inputs sit where rx_ref, rx_tia_core and the SAs' own kickback put them. The fe_decision testbench measures the decision time of both SAs at 1 mV in that setting, on the block as drawn. It is the one row of signoff/rx_frontend.toml:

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

The table is from `signoff sim ... fe_decision --schematic` on the schematic of commit b0d6d4c, one corner at a time, with the ngspice CPU time of each run. The row at ss and -10 C was run with `--at temp=-10` and is not a row of the configuration.

| Corner | SA a rise / fall (ps) | SA b rise / fall (ps) | Threshold a / b (mV) | Hysteresis a / b (mV) | Overdrive reached (mV) | ref (mV) | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt_25C_1v80 | 220.4 / 232.5 | 220.4 / 232.5 | -5.86 / -5.86 | 0.12 / 0.12 | 0.998 to 0.999 | 931.1 | 253 |
| ss_105C_1v71 | 277.0 / 298.8 | 277.0 / 298.8 | -4.44 / -4.44 | 1.28 / 1.28 | 1.000 | 921.5 | 274 |
| ff_m10C_1v89 | 165.1 / 173.5 | 165.1 / 173.5 | -2.89 / -2.89 | 0.10 / 0.10 | 1.005 | 908.9 | 204 |
| ss, 1.71 V, -10 C | 327.7 / 341.3 | 326.8 / 342.2 | -0.22 / -0.17 | 0.93 / 0.94 | 0.998 to 1.000 | 938.6 | 248 |

- The row holds at every corner run, with 342 ps at ss and -10 C as the worst case.
- Each SA decides faster here than in the sa_decision testbench (255 / 268 ps at tt and 385 / 387 ps at ss and -10 C), because its inputs sit at 909 to 939 mV instead of 0.84 V.
- The falling decision is the slower one at every corner, by 8 to 22 ps.
- The two SAs agree to 0.05 mV in threshold and to 1 ps in time. Only the strobe phase tells them apart in the schematic.

## Layout build and plot

`make layout` runs layout/rx_frontend.tcl in batch Magic from the project's root and fails unless build/layout/rx_frontend.gds is written. Magic can exit with status 0 after an error in the script, so the GDS is removed first and its presence is the test. `make test` and `make signoff` build the layout before the sign-off.

`make layout-plot` draws the GDS to doc/rx_frontend_layout.png with batwire/layoutplot.py, run with `$PYTHON_EXE` because it needs KLayout's Python modules. The image is 1000 px wide, shows diffusion, tap, poly, li1, met1 to met4 and capm, and carries rulers with the cell's width and height in um. Labels are not drawn. A GDS that is missing, unreadable or has an empty top cell fails, so the placeholder cells give no picture. tests/test_layoutplot.py renders a 20 x 10 um cell and checks the image size, the place of two layers and the three failures.

## Lane on the schematic front end

The lane ran once at tt on the schematic front end without its estimated wire loads, against the last CI run with them.

| Run | Bit errors (compared) | Eye height (mV) | Energy (pJ/bit) | CPU (s) |
|---|---|---|---|---|
| last CI run, with wire loads | 0 (136) | 159.0 | 6.65 | 727 |
| this run, devices only | 0 (136) | 159.61 | 6.602 | 526.7 |

The run trained delay code 15 with `half` set and trim 18 on both SAs. The model's eye was 157.27 mV, 1.5 % from the lane, and the strobe's duty-cycle error at cka was 6.6 ps. It ran on a scratch copy of signoff/batwire.toml that gives rx_frontend its list of schematic files (see below).

## Open items

- At ss and -10 C the path from the TIA output to inn is slow. After a 40 mV source step, the TIA output (xfe.tia) settles within 0.75 ns, but inp - inn reaches only 30 % of its 9.5 mV step after 0.75 ns, 65 % after 1.75 ns and 83 % after 2.75 ns. At tt the same step settles within 0.75 ns. The run was a scratch copy of this testbench with a fixed step and no search. The data switch there has 0.78 V of gate drive on its NMOS and 0.93 V on its PMOS. We have not traced it further, and the schematic is unchanged.
- At ss and 105 C the hysteresis at code 16 is 1.28 mV in the front end, against 0.59 mV for rx_sa alone (sa_decision testbench) and a budget of 1 mV.
- At code 16 the threshold is -5.86 mV at tt, -4.44 mV at ss and -2.89 mV at ff, against -0.32 to -0.51 mV for rx_sa alone. Both SAs shift alike, so the shift comes from the front end around them. The trim range takes it.
- The extracted netlist has not been run, because rx_frontend is still an empty cell in the layout script.
- The bench takes 204 to 274 CPU seconds a corner. Most of it is the nine warm-up periods of each of about 60 transients.

## Failures met

**The lane stopped before simulating.** On the main branch `signoff sim signoff/batwire.toml lane` printed "the schematic of rx_frontend has no .subckt rx_tia_core, which rx_frontend uses". rx_frontend became a listed cell whose schematic is spice/rx_frontend.sp alone, while rx_tia_core is in spice/rx_tia.sp, which is not a listed cell's own file for rx_frontend. A `[[cell]]` entry for rx_frontend with `schematic = ["spice/rx_frontend.sp", "spice/rx_tia.sp"]` in a scratch copy of the configuration let the lane run. signoff/rx_frontend.toml lists the four files.

**The first bench could not place 1 mV at ss and -10 C.** It started each transient from the DC operating point and applied four levels on four successive edges. ref and the TIA output then rose by 40 mV through the run, and the slow data switch carried part of each level into the next, so the correction of the four levels did not converge and the falling decision got +4 mV instead of -1 mV. Each run now holds its first level for nine periods and judges one decision, whose level alone is corrected.

**Loop variables vanished between runs.** Scalars first made after a `tran` belong to its plot, and `destroy all` removed them, so the next secant step read an undefined vector and ngspice voided the run. Every loop variable is now made before the first analysis. A vector made with `vector(4)` holds 0 to 3, not zeros, which once added 3000 ps to the decision time, so the flags start from `0*vector(4)`.
