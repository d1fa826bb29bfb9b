# Mismatch bench for the offset after trim

The command bench `satrim` (`python3 -m batwire.satrim`) judges the residual offset of both sense amplifiers after the logic's own calibration, on the transistors of rx_frontend. signoff runs it once for each mismatch sample at the typical corner, with `$SIGNOFF_SEED` set and the kit's mismatch models in `$SIGNOFF_HEADER`. The bench drives one libngspice session through the whole search, so the kit is loaded once for all its steps and the sample's mismatch holds across every `alter` and every transient. The strobe deck loads it a second time in the same session. The same script reads the schematic or, once rx_frontend is drawn, its extracted netlist, because it only uses the ports of rx_frontend and the nets `xfe.ref` and `xfe.tia`, the two sense-amplifier inputs.

## Front end in calibration

The first deck holds rx_frontend alone. Every input comes from a source through a real impedance.

| Input | Source |
|---|---|
| `cka`, `ckb` | 1 GHz pulses with 40 ps edges through 50 ohm, the first `cka` edge at 0.2 ns and `ckb` half a period after `cka` |
| `cal`, `en`, `ta0` to `tb4` | DC sources through 1 kohm, changed by `alter` |
| `pad` | a PWL source through 1050 ohm (the DQ driver's series resistor), with the parked tx_driver on the pad |
| `qa`, `qb` | 5 fF each, the demultiplexer's latch input |

With `cal` high the pad sits at 0 V, as DQ is held low during calibration. `batwire.calibration.search` then runs the search exactly as bw_train does. It starts both trims at code 16, tests the bits MSB first, keeps a bit when strictly more than half of 16 decisions are ones (a tie clears it), and measures the final codes once more. An SA fails when it ends at code 31 still deciding 1, or at code 0 still deciding 0. Each step is one transient with the new trims, of at most 18 clock periods, which ends 0.05 ns after the last q of `ckb` is read. q is read 0.75 ns after its own clock edge, and the first two decisions are dropped because the latches start from a DC operating point. Every transient starts from its own operating point, so a pair of trims already run (the final check, when both SAs kept their last bit) is not run again.

A step does not simulate decisions that cannot change its outcome. From the eighth decision of SA b on, the transient halts 0.05 ns after each read of `qb` (ngspice `stop when time > ...`), and it ends there once neither majority can turn, that is when `wants_higher` gives the same answer for the ones read and for the ones read plus every decision still to come. Otherwise it resumes. A clear step therefore reads 8 decisions (all zeros) or 9 (ones), and an SA that toggles is read over all 16. The bench returns the ones read, which lie on the same side of the majority as the full count, so every keep or clear of the search is the one that 16 decisions give. The log's `calibration step` lines print the ones and the decisions read for each SA.

The logic bench uses the same function. In its case `offset_beyond_trim`, every trim that the RTL finds is compared with `calibration.search` on the model's own thresholds and offsets (`threshold_source`), and the search must flag the planted SA alone. The model adds input noise, so an SA whose search passed a threshold within 2 noise sigmas of zero may end one code away (4 of the 32 SAs in that case). That case alone was run with the new check (`python3 -m batwire.logicbench build/logic --only offset_beyond_trim`), and it passed in 4.4 CPU seconds. The model's own residual after calibration was up to 16.6 mV there. The whole logic bench was not rerun.

With `cal` high rx_frontend releases its data TIA (supply head, feedback switch and park device off), and a shunt equaliser ties `tia` to `ref`. The bench reads both inputs at every clock pin's crossing of half supply that a step counts, and the log's `calibration inputs` lines print for each step and each SA the mean of v(tia) and of v(ref) at its edges and the largest v(ref) - v(tia). A step whose SA has no counted edge fails the bench.

## Flip input after trim

With the codes found and `cal` low, the bench bisects the pad level that flips each SA. One transient holds up to four tries, in order SA a after a low decision, SA a after a high one, then SA b the same way. A try is one decision with the pad 0.3 V beyond the tried level on the side of its sign, then one decision at the tried level a clock period later. The pad moves 50 ps after a clock edge of the SA under try, so it settles for about 950 ps before the decision. Each transient starts from its operating point with the pad already at the first try's strong level, so the first `cka` edge (0.2 ns) is that try's decision before, and the transient ends 0.05 ns after the last q is read.

Before the first transient the bench takes the operating point at seven pad levels from 0 V to vdd, 0.3 V apart. The line through the two levels whose SA inputs lie either side of zero gives the pad's gain and the pad level of zero input, and every bracket starts as the pad levels that give 26 mV either side of zero. That window closes to 0.41 mV in seven steps, or to 0.44 mV where the gain at the decision lies 7 % above the operating points' line (sample 3 below). When a bracket closes to within an eighth of the window of an end taken from the operating points without a flip, that end goes back to 0 V or vdd. Without a zero crossing at the operating point the search bisects the whole pad range. A bracket is closed when it is 0.5 mV or narrower at the SA inputs, or 20 uV or narrower on the pad (below). The search stops when every bracket is closed, and fails after 18 steps. A transient ends after the last try whose bracket is still open, so a closed try is left out when only closed tries follow it. Closed tries ahead of an open one are run and narrowed as before.

The flip input of a try is v(xfe.ref) - v(xfe.tia) at the clock pin's crossing of vdd/2, averaged over the last try that decided 1 and the last that decided 0. An SA's residual is the mean of its flips after a low and a high decision, and its hysteresis is their difference. The bench does not measure the decision time, because the fe_decision bench of signoff/rx_frontend.toml judges it on the drawn front end.

## Strobe duty cycle

A second deck in the same session carries DQS as the lane sends it. mux2 on the 1 GHz quadrature clock (first edge at 0.25 ns) drives tx_driver, the channel with the parked blocks of both ends, rx_tia, rx_limiter with byte_load, and rx_dline at code 32 in normal mode. rx_dline drives a second rx_frontend with this sample's trims, and a 4.5 fF capacitor on `cka` stands for rx_div and rx_demux. That is the characterised `cka` load less the `ckb` load at tt (55.4 and 50.9 fF).

The second rx_frontend is there only as the load of the clock pins, so its identical parallel devices are merged as in the characterisation (`merge_devices`), from 458 device lines to 201. Each merged device also gets `mult`, because the kit divides a device's mismatch by the square root of `mult` and not of `m`, so it spreads as its fingers together do. The netlist copy is written as strobe_cells.spice beside the deck. The deck draws the strobe path's mismatch before this load. In sample 1 the devices we printed with and without the merge (nine, in tx_driver, rx_tia, rx_limiter, byte_load and rx_dline) kept their `delvto` to every printed digit. The load's own draws do change.

The strobe starts from a DC point with the line low, and the limiter's input MIM then recharges to the strobe's own mean. Each pin's duty-cycle error (high time less half its period) follows that charge, and from about 9 ns it falls by a ratio near 0.7 a cycle (0.63 to 0.75 over six samples). The bench halts the transient at 16.5 ns and fits the cycles that start from 9 ns to 15 ns with value + amplitude * ratio^cycle, the ratio from successive differences and the rest by least squares. The fitted value is the figure when both pins fit within 0.02 ps rms with a ratio under 0.85. Otherwise the transient resumes to 21.5 ns, and the figure is the mean high time less half the mean period over the rising edges from 17 ns to 21 ns, as the bench took it before. The log's `strobe path` line says which of the two was used.

## Figures

| Figure | Meaning |
|---|---|
| `trim_a`, `trim_b`, `cal_fail` | codes found, and 1 when either SA fails calibration |
| `cal_tia_mv`, `cal_ref_mv`, `cal_difference_mv` | v(tia) and v(ref) averaged over every decision counted in calibration, and the v(ref) - v(tia) of largest magnitude at any of them |
| `residual_a_mv`, `residual_b_mv` | flip input of each SA at its code, both signs of the decision before averaged |
| `residual_mv` | the larger magnitude of the two, judged by `sa_offset_trimmed` |
| `hysteresis_a_mv`, `hysteresis_b_mv` | flip after a high decision less flip after a low one |
| `duty_error_a_ps`, `duty_error_b_ps`, `duty_error_ps` | settled duty-cycle error at `cka` and `ckb`, and the one of larger magnitude |
| `cpu_seconds` | the bench's own CPU, ngspice included |

A failed ngspice command, an error line in its output, a missing vector, a clock pin with too few edges, a calibration step that ends before its majorities are settled, fewer than five strobe cycles in the fit window, an SA that never flips over the pad range, or a try whose decision before it has the wrong sign ends the bench with exit 1.

`python3 -m batwire.satrimrun` runs `signoff sim signoff/batwire.toml satrim --corner tt_25C_1v80 --samples 100` and writes runs/satrim/table.md and runs/satrim/README.md, failures included.

## Results

`python3 -m batwire.satrimrun --samples 3 --config build/scratch/satrim.toml -j 2` ran on commit f837dc6. All figures are from the schematic with the kit's mismatch models at tt (1.80 V, 25 C). The configuration was a scratch copy, for the reason given under the failures below. The 100-sample run has not been made.

| Sample | Trims a, b | Residual a, b (mV) | Hysteresis a, b (mV) | Decision (ps) | Duty error cka, ckb (ps) | CPU (s) |
|---|---|---|---|---|---|---|
| 1 | 16, 16 | -2.35, -5.69 | 0.01, 0.53 | 216 | 9.3, 8.4 | 85 |
| 2 | 16, 15 | -9.19, -14.85 | 1.06, 0.65 | 218 | -9.1, 23.8 | 86 |
| 3 | 15, 16 | -11.81, -11.58 | 1.34, 0.53 | 218 | -21.9, 35.5 | 77 |

Sample 2 misses `sa_offset_trimmed` (14.85 mV against 12 mV). No attempt to meet it was made in this bench, because the residual is set by the logic and by rx_sa, as below.

- Every residual is negative. The search keeps the highest code at which the SA still decides 1 with its inputs tied, so the threshold ends between one trim step below zero and zero. At tt the step is 8.3 to 22.7 mV (sa_trim testbench), so an SA whose step at its final code exceeds 12 mV can miss. Shifting every threshold up by half a step (for example half a unit always on `dip`) would centre the residual and halve it, and so would a step of 6 to 8 mV, the budget in the architecture.
- The duty-cycle error at the SA clock pins spreads widely with mismatch. Sample 3 reaches -21.9 ps at `cka` and 35.5 ps at `ckb`, against the architecture's 20 ps. No locked row holds this figure.
- Calibration sees both SA inputs tied to `ref` through matched switches, while the flip search sees `tia_sense` driven by the TIA. Any difference between the two adds to the residual, and this bench does not separate it.

A sample cost 77 to 86 CPU seconds in that run on the shared machine (1.7 to 2.0 s to load, 41 to 45 s for the 19 front-end transients, 33 to 42 s for the strobe path). That run used the bench before the changes under the next heading.

## Results with the shunt equaliser

These runs used the front end of commit d00db66 (no switch between the TIA output and the amplifiers) and the bench of commit 71666bf, on the schematic of every block (`--schematic`, because the block is being redrawn), with the kit's mismatch models. The tt run was `signoff sim signoff/batwire.toml satrim --corner tt_25C_1v80 --schematic --samples 3 -j 1`, and the crossed run the same with `--corner ss_105C_1v71 --at temp=-10 --samples 2`.

| Corner | Sample | Trims a, b | v(tia), v(ref) in calibration (mV) | Largest v(ref) - v(tia) in calibration (mV) | Residual a, b (mV) | residual_mv | Hysteresis a, b (mV) | Duty error cka, ckb (ps) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt_25C_1v80 | 1 | 16, 15 | 919.31, 918.77 | -0.682 | 13.996, 0.543 | 14.246 | 0.279, -0.609 | 6.00, 8.98 | 42.5 |
| tt_25C_1v80 | 2 | 16, 15 | 918.87, 918.29 | -0.831 | 7.197, 8.577 | 8.827 | 0.268, -0.907 | -0.14, 15.09 | 36.9 |
| tt_25C_1v80 | 3 | 15, 16 | 913.99, 913.46 | -0.626 | 0.347, 2.630 | 2.880 | -0.323, 2.369 | -8.14, 27.52 | 39.6 |
| ss_105C_1v71, -10 C | 1 | 15, 15 | 925.12, 924.92 | 0.523 | 1.347, 4.530 | 4.780 | -0.099, -0.841 | -35.49, 49.03 | 37.0 |
| ss_105C_1v71, -10 C | 2 | 16, 15 | 925.33, 925.03 | -0.639 | 6.697, 10.316 | 10.566 | -0.082, -0.581 | -32.78, 45.22 | 43.2 |

- Sample 1 at tt misses the specification's 12 mV with 14.2 mV. Every residual is now positive. At code 16 a trim step is about 16.6 mV at tt and the half-step unit lifts the threshold by about 7.3 mV, and the front end moves the threshold by about +2.8 mV from calibration to use (doc/notes/frontend.md). The trim's step and its half-step unit are rx_sa's, which is being redesigned.
- In calibration both inputs sit within 0.9 mV of each other at every counted edge, at 914 to 919 mV at tt and 925 mV at ss and -10 C.
- Every flip search took 9 steps with its input bracket under 0.3 mV, so no bracket was closed on the pad alone. The kicked brackets of the first drawing came through its calibration switches.
- The strobe's duty-cycle error at ss and -10 C is -35 and +49 ps at `cka` and `ckb`, against 20 ps in the architecture. No locked row holds it, and the strobe path was not changed here.
- A sample took 37 to 43 CPU s (1.2 to 1.8 s to load the front end, 6 to 10 s to calibrate, 11 to 14 s for the flips, 16 to 22 s for the strobe path). The same tt run with `-j 2` beside the lane took 51 to 59 s. The bench of commit 86fbfd7 on the first drawing's schematic took 36 and 45 s (2 samples). The extracted block's cost is not known until the block is redrawn.

## Results with the PMOS trim

`signoff sim -j 4 --out build/v/satrim signoff/batwire.toml satrim --corner tt_25C_1v80` on commit d802f29 ran the 20 samples of sa_offset_trimmed on the extracted rx_frontend with rx_sa's PMOS trim. Every sample calibrated, and the row is met.

| Figure | Least | Largest | Mean | Sigma |
|---|---|---|---|---|
| residual_mv | 2.08 | 10.47 | 5.99 | 2.28 |
| residual_a_mv | -3.31 | 10.22 | 2.86 | 3.39 |
| residual_b_mv | -3.79 | 8.69 | 3.87 | 3.76 |
| trim_a, trim_b | 13, 13 | 19, 19 | 16.75, 16.40 | 1.51, 1.50 |
| hysteresis_a_mv, hysteresis_b_mv | -0.44, 0.36 | 1.98, 2.01 | 0.78, 0.94 | 0.64, 0.47 |
| duty_error_a_ps, duty_error_b_ps | -28.9, -11.6 | 25.0, 45.7 | -5.4, 21.4 | 14.2, 14.2 |
| cal_difference_mv | -1.01 | -0.34 | | 0.24 |
| cpu_seconds | 117.3 | 145.0 | 132.7 | 7.3 |

The residuals no longer lose a whole step at a major transition (the sense amplifier notes), and they lie about 3 mV above zero on average. In the front end calibration sees each threshold about 11 mV lower than use does at tt, of which the half-step unit gives about 5 mV and the equaliser's hold of `tia` the rest. The CPU figures come from a machine with 7 runs on 8 cores.

`make satrim` then ran 100 samples on the same commit (runs/satrim/, 121 to 207 CPU s a sample with 8 to 12 runs on 8 cores). 97 gave figures, none missed 12 mV, and the worst residual was 11.04 mV (mean 6.42, sigma 2.71), with trims of 13 to 19 on both amplifiers. Samples 1 to 20 repeat the 20 above to the digit.

- Case: samples 34, 45 and 60 failed with "0 whole cycles in the fit window, fewer than five" after their flip search had finished. Cause: not found yet. The strobe deck runs the schematic strobe path with its own mismatch draws, and in these samples no whole cycle of the SA clock pins fell inside the fit window. Fix: none yet, listed in signoff/pending.

## CPU on the extracted front end

With rx_frontend simulated from its extracted netlist (after `make layout`), a sample of the first bench took over 200 CPU seconds. A first cut (commit fe4b1d4) ended each front-end transient 0.05 ns after its last read, skipped trims already run, windowed the flip search from the pad gain, dropped the decision-time transient and stopped the strobe at 22.5 ns. That left 187 to 299 s a sample in CI (commit bb51427) against 45 s.

### Where the time went

We profiled sample 1 of the bench at commit 25f830c from its own log and from single transients of the same decks in a script in build/ (not committed).

| Part | CPU (s) | What it runs |
|---|---|---|
| load of the front-end deck | 8.4 | 671 kit devices of the extracted netlist, 3533 circuit equations |
| calibration | 78.0 | 5 transients of 19.3 ns, about 1290 time points and 4900 Newton iterations each |
| flip search | 66.3 | 9 transients of 10.3 ns |
| strobe path | 52.9 | load of a second deck with about 1340 kit devices (about 27 s), then 22.5 ns |

- Device evaluation is 77 % of a front-end transient. The solver's factor and solve take under 15 %.
- Loading grows with the square of the kit devices in a deck, because every device carries its own copy of the kit's binned models. One front end loads in 9.3 s and a deck with two loads in 35 s, so the strobe deck costs three times the front-end deck.
- A calibration step simulates 16 decisions. In the three samples every step decided 0 or 16 times in 16, so its majority was settled after 8 or 9.
- In samples 2 and 3 the flip search ran 18 and 17 steps, because one SA's inputs read apart across a closed pad bracket (kickback, last section) and the search waited for the input bracket alone.
- The strobe's duty-cycle error is still settling at 18 ns. From 9 ns it falls by a ratio of about 0.7 a cycle, and the mean over 18 to 22 ns lies 0.2 to 0.4 ps from a 30 ns run's value.
- ngspice saves every node by default. Saving the probes alone made a calibration transient about 10 % cheaper.

### What changed

- Each transient saves only the probes it reads.
- Both decks start their clocks sooner (`cka` at 0.2 ns, `ckq` at 0.25 ns), because nothing moves before the first edge. Every time in the bench moved with them.
- A calibration step ends once both majorities are settled, as described above. The search and its decisions are those of `batwire.calibration`, unchanged.
- A flip bracket is also closed when its pad bracket is under 20 uV, and closed tries at the end of a run are left out.
- The strobe run halts at 16.5 ns and takes each pin's settled value from the fit of its decay, with the late window as the fallback.

The fit's limit comes from long strobe runs of samples 2, 3 and 5 (32 to 34 ns, script in build/). Fits within 0.014 ps rms lay within 0.12 ps of the mean over 27 to 31 ns, closer than the old window (0.21 to 0.40 ps). Sample 5 fitted within 0.029 and 0.038 ps, and its values missed by 0.52 and 0.85 ps, further than the old window's 0.34 and 0.41 ps. Its decay ratio drifts from 0.77 to 0.70 over the fit window. A first limit of 0.05 ps let that sample through, so the limit is now 0.02 ps, and such samples fall back to the window.

The calibration search is still the one shared with the logic bench, the extracted front end and the strobe path are the same decks, and `MAX_STEP` stays at 20 ps.

### Before and after

`signoff sim signoff/batwire.toml satrim --corner tt_25C_1v80 --samples 6` ran with the bench at commit 25f830c (`-j 1`, from a copy of the project at that commit, into its build/sbs_old) and with this bench (build/sbs_final, `-j 2`), on the same seeds. Every figure is from the extracted rx_frontend and the schematics of the other blocks, with the kit's mismatch models at tt.

| Sample | Run | Trims a, b | Residual a, b (mV) | residual_mv | Hysteresis a, b (mV) | Duty error cka, ckb (ps) | Flip steps |
|---|---|---|---|---|---|---|---|
| 1 | before | 16, 16 | 6.840, -4.348 | 7.090 | -8.270, -9.116 | 6.60, 10.67 | 9 |
| 1 | after | 16, 16 | 6.840, -4.348 | 7.090 | -8.270, -9.116 | 6.97, 10.27 | 9 |
| 2 | before | 17, 14 | 1.826, 3.599 | 4.258 | -10.601, -6.312 | -10.69, 26.99 | 18 |
| 2 | after | 17, 14 | 1.666, 3.907 | 4.157 | -10.283, -6.735 | -10.41, 26.75 | 16 |
| 3 | before | 18, 14 | 3.714, 3.620 | 3.964 | -11.705, -4.860 | -23.08, 38.16 | 17 |
| 3 | after | 18, 14 | 3.311, 3.689 | 3.939 | -10.698, -4.769 | -22.77, 37.95 | 11 |
| 4 | before | 13, 13 | 6.179, 2.583 | 6.429 | -5.025, -3.841 | -10.52, 27.90 | 9 |
| 4 | after | 13, 13 | 6.179, 2.583 | 6.429 | -5.025, -3.841 | -10.42, 27.85 | 9 |
| 5 | before | 17, 16 | 9.543, 8.455 | 9.793 | -9.497, -7.269 | 9.36, 7.31 | 18 |
| 5 | after | 17, 16 | 9.541, 8.165 | 9.791 | -9.498, -7.849 | 9.64, 7.18 | 16 |
| 6 | before | 12, 15 | 6.324, 8.004 | 9.542 | -9.321, -7.530 | -17.75, 36.11 | 18 |
| 6 | after | 12, 15 | 6.324, 7.964 | 9.344 | -9.322, -7.288 | -17.74, 36.13 | 16 |

Our tolerance was the same trim codes, residuals within 0.5 mV and duty-cycle errors within 2 ps, and all six samples meet it.

- Samples 1 and 4 have no kicked bracket, and their codes, residuals and hysteresis are identical.
- In samples 2, 3, 5 and 6 the search now stops 2 to 6 steps sooner. The old search went on bisecting every bracket while it waited, and a kicked SA reads its flip at a slightly different input at each pad level, so the residuals moved by up to 0.40 mV and the hysteresis by up to 1.0 mV. `residual_mv`, which adds half the spread, moved by 0.20 mV at most.
- Where the fit held (samples 1 to 3), the duty-cycle errors moved by 0.21 to 0.40 ps, towards the settled value. Where it fell back to the window (samples 4 to 6), they moved by 0.28 ps or less, which is the spread of the window itself when the run's time grid changes.

### CPU

CPU seconds on this shared machine move by up to a factor of 2 with its load, so we compared them in several runs.

| Comparison | Before | After |
|---|---|---|
| samples 1 to 3, `-j 2`, load average about 3 (build/satrim_before, build/satrim_after4) | 205.5, 280.9, 277.0 s | 112.9, 134.6, 129.1 s |
| samples 1 to 6, old and new benches side by side with `-j 1`, load average about 7 (build/sbs_old, build/sbs_new) | 295.8, 364.3, 354.9, 281.0, 364.6, 305.9 s | 237.5, 287.4, 237.3, 224.0, 306.5, 280.7 s |
| samples 1 to 6 with this bench, `-j 2`, load average about 7 (build/sbs_final) | | 199.1, 240.6, 220.0, 218.0, 304.1, 288.7 s |
| one transient of sample 1, old and new alternately in one session, median of 3 (load about 7) | calibration 17.3 s, flip 9.2 s | calibration 11.1 s, flip 8.8 s |
| time points of samples 1 to 6, front end and strobe | 14498, 22517, 20501, 14498, 22475, 22421 | 10974, 14313, 11682, 11426, 17068, 16127 |

build/sbs_new ran with the first fit limit, so its samples 4 and 5 took the shorter strobe run. The time points fell by 21 to 43 %. The calibration transients fell by a third and more, while a flip transient costs about what it did, and the flip search gains only where a kicked bracket now stops sooner. The deck loads did not change. After the changes, at the lighter load, a sample spends 5 to 8 s loading the front end, 23 to 35 s on calibration, 38 to 58 s on the flip search, 18 to 25 s loading the strobe deck and 15 to 24 s on the strobe transient.

### Not met

The architecture's 45 s a sample is not met. The best sample took 112.9 s at the lighter load, and the two deck loads alone take 26 to 31 s there. These attempts are recorded:

- The changes above, 112.9 to 134.6 s a sample at the lighter load and 199 to 307 s at a load average of 7 (kept).
- signoff's own start-up file sets `ngbehavior=hsa`, which never reaches the library, so this bench has always run without it. With it the front-end deck loaded in 2.5 s rather than 9.3 s, but sample 1 calibrated to trims 13 and 14 rather than 16 and 16. That is a different mismatch sample, so it was not kept. Which of the two modes draws the kit's mismatch as the command-line benches do has not been checked.
- `option bypass=1`, a pad held low through 1050 ohm in the strobe deck, and a DQS driver held tri-stated until the first strobe edge changed nothing that counts. The tri-stated start left the same decay with the opposite sign (+61 ps on the first cycle where the line-low start gives -111 ps).

Reaching 45 s needs a cheaper netlist to load and to evaluate (fewer kit devices in the extracted front end, or the front end's clock pins as a smaller load in the strobe deck), or fewer flip steps at a coarser resolution. Each of these changes what the bench measures, so none was made here.

`python3 -m batwire.satrimrun --samples 6 -j 2 --out build/satrimrun6` also ran to its table and README with the bench before the fit limit was tightened, so `make satrim` still works.

## CPU on the redrawn front end

On the drawing of commit 9fd448a (458 device lines in the extracted rx_frontend) a sample of the bench took 88 to 136 CPU s on the shared machine, against the budget of 1 min a sample. We cut it in three places, each outside the calibration, whose transients are run exactly as before, so that a marginal SA gets the same counts.

- The flip search no longer spends its first transient trying every SA at vdd/2 to fit the pad's gain. The operating points at seven pad levels give the gain and the zero input in 0.7 s, and the window of 26 mV each side closes in seven steps where it took 1 + 8.
- Each flip transient starts at the first try's strong level, so four tries take 8.5 ns rather than 9.5 ns.
- The strobe deck's clock-pin rx_frontend is merged (Strobe duty cycle, above). The strobe path's devices and draws, the fit and its fallback are unchanged.

### Figures before and after

`signoff sim signoff/batwire.toml satrim --corner tt_25C_1v80 --samples 5 -j 2` ran at commit 9fd448a (build/base) and at commit dabba88 (build/cut3). signoff numbers the samples from 1 and gives sample N the seed N, so both runs drew the same mismatch. Every figure is from the extracted rx_frontend and the schematics of the other blocks, with the kit's mismatch models at tt. The old bench's two runs side by side with the new one and the new bench's run of commit dabba88 beside it (below) printed the same figures to the last digit.

| Sample | Run | Trims a, b | Residual a, b (mV) | residual_mv | Hysteresis a, b (mV) | Duty error cka, ckb (ps) | Flip steps |
|---|---|---|---|---|---|---|---|
| 1 | before | 20, 23 | -4.182, -1.532 | 4.432 | 1.425, 0.256 | 5.16, 8.88 | 9 |
| 1 | after | 20, 23 | -4.171, -1.579 | 4.421 | 1.111, -0.043 | 4.78, 9.26 | 7 |
| 2 | before | 17, 17 | 2.215, -3.827 | 4.077 | 2.053, 2.048 | -1.24, 14.89 | 9 |
| 2 | after | 17, 17 | 2.334, -3.887 | 4.137 | 1.958, 2.000 | -1.07, 14.80 | 7 |
| 3 | before | 21, 18 | 4.482, 3.691 | 4.732 | 0.248, 2.053 | -8.38, 26.88 | 9 |
| 3 | after | 21, 18 | 4.369, 3.632 | 4.619 | 0.300, 1.992 | -8.35, 26.78 | 7 |
| 4 | before | 23, 21 | 2.906, -9.175 | 9.425 | 0.256, 1.147 | -2.89, 20.26 | 9 |
| 4 | after | 23, 21 | 2.911, -9.159 | 9.409 | -0.097, 1.179 | -2.98, 20.38 | 7 |
| 5 | before | 23, 17 | -18.815, -1.758 | 19.065 | -0.053, 2.339 | -0.01, 17.89 | 9 |
| 5 | after | 23, 17 | -19.030, -1.739 | 19.280 | -0.118, 2.404 | 0.07, 17.85 | 7 |

- The trim codes, every `calibration step` and `calibration inputs` line and the `cal_` figures are identical, sample 1's SA a reading 7 ones of 15 at trims 21 and 23 included.
- The residuals moved by 0.215 mV at most and `residual_mv` by 0.215 mV. A flip is the middle of its last bracket, 0.30 mV wide before and 0.41 to 0.42 mV wide now, so it can move by up to 0.36 mV. The spread added to the residual stays at the 0.5 mV resolution.
- The hysteresis is the difference of two such flips and moved by up to 0.36 mV.
- The duty-cycle errors moved by 0.38 ps at most (sample 1). That is the clock-pin load's own mismatch, which the merge draws anew. Run to 30 ns, sample 1's strobe deck without mismatch gave the same settled values merged and unmerged within 0.01 ps, while with mismatch the settled values of samples 1 and 2 moved by 0.24 to 0.54 ps. With `mult` added or left out, the merged load gave the same values within 0.01 ps.
- The flip steps were also run one at a time on sample 1 at trims 20 and 23, straight after the deck was loaded (script in build/, not committed). There the window came from a DC sweep, which at that point read as the operating points do (gain 0.2020 against 0.2012). A window of 40 mV moved the residuals by 0.010 and 0.018 mV, one of 28 mV by 0.021 and 0.080 mV, and the start at the first strong level then moved them by a further 0.010 and 0 mV.

### CPU

CPU seconds on this machine moved by up to a factor of 1.3 for the same work while other jobs ran (the same six calibration transients of sample 1 took 29.7 to 38.7 s in seven runs), so the old and new benches ran side by side, each with `-j 1`, twice: the copy of commit 9fd448a into its own build/sbs_base and build/sbs2_base, and this bench into build/sbs_new (window of 28 mV, commit d68f501) and build/sbs2_new (commit dabba88). The load average was 3 to 4.5 on 8 cores.

| Part, mean of 10 samples | Before (s) | After (s) | Work |
|---|---|---|---|
| load of the front-end deck | 5.0 | 5.6 | unchanged |
| calibration | 24.3 | 26.9 | unchanged, 5 or 6 transients |
| flip search | 35.8 | 27.2 | 9 transients of 9.5 ns before, 7 of 8.5 ns and 7 operating points after |
| load of the strobe deck | 22.1 | 11.1 | 1131 kit devices before, 874 after |
| strobe transient | 23.7 | 15.5 | the same 1050 or 1368 time points |
| whole sample | 111.0 (87.8 to 136.2) | 86.4 (60.7 to 104.7) | |

The front-end transients of a sample fell from 14 or 15 to 12 or 13, and their time points from 9906 to 11335 to 8017 to 9426. The flip search and the strobe path cost a quarter and two fifths less, and the load and calibration, which carry no change, came out 10 % dearer in the new runs.

### Against the budget

The budget of 60 s a sample is not shown on this machine. The best sample took 60.7 s and the mean of ten was 86.4 s, 0.78 of the 111.0 s that the old bench took beside it. The bench meets the budget only where a sample of the old bench took under about 77 s. Calibration, which we left as it was for the reasons below, now costs about as much as the flip search or the strobe path.

These were weighed and not done:

- A coarser time step outside the decision windows. ngspice sets the largest step when a run starts (`TRANinit`), and we found no command that changes it inside a run. A coarser step for the whole run moves marginal decisions (the 10 ps and 20 ps case under Failures met).
- Fewer calibration decisions. A step already ends at the read that settles both majorities of `calibration.DECISIONS`, 8 reads for zeros and 9 for ones, after the 2 dropped ones.
- Sharing more of the flip search between the amplifiers. Its transients already hold the tries of both. Trying SA b in the half periods of SA a's tries would leave the pad 450 ps to settle rather than 950 ps, and would change which decision of the other SA comes just before a tried edge.
- A shorter strobe run from a known state. The limiter's input MIM is the only slow state. In sample 1's strobe deck the mean of `xlim.a` climbs from 734 to 829 mV over 15 ns, while the line and the TIA output settle within 2 ns. Its settled charge depends on the TIA output's mean with the strobe running, which the DC point cannot know, and ngspice takes an initial condition only when a deck is loaded, so a known start needs a second load of the strobe deck. Accepting the decay fit at a looser misfit moves the figure by up to 0.85 ps (Failures met).
- KLU is already the solver of both decks.
- Merging the parallel devices of the calibrated rx_frontend. The kit draws one `delvto` for each device instance, so merged fingers take one draw in place of several and every later device takes another draw. That is another mismatch sample, not the same one faster. Extra subcircuits that only draw a random number in place of the removed fingers did not bring the later devices' draws back.

## Failures met

- Case: `signoff sim signoff/batwire.toml satrim` stopped with "the schematic of rx_frontend has no .subckt rx_tia_core". Cause: signoff takes a subcircuit from another file only when it is a listed cell, and rx_tia_core sits in spice/rx_tia.sp without being one. The lane and model benches meet the same stop. Fix: not in the bench. We ran on a scratch configuration in build/ that lists rx_tia_core as a cell in its own file, with the other cells copied unchanged.
- Case: a sample took up to twice the CPU of its wall time. Cause: libngspice ran two OpenMP threads, because `num_threads` in signoff's start-up file does not reach the library. Fix: the session sets `num_threads=1` before it loads a deck.
- Case: a `bsim4v5.out` appeared in the project root. Cause: ngspice writes its model check into the working folder, and signoff starts commands in the project root. Fix: the bench moves into `$SIGNOFF_DIR` first.
- Case: sample 1 ended at trim 15 for SA a (residual -15.4 mV) with a 10 ps step limit and at trim 16 (-2.4 mV) with 20 ps. Cause: at code 16 that SA's threshold lay within its own hysteresis of zero, and it decided 1 once in 16 at 10 ps. Fix: none, since the outcome is marginal in the circuit itself. The bench keeps the lane's 20 ps limit, because 40 ps moved the duty-cycle error by 4 ps.
- Case: the shortened calibration transient ended before the last decision of SA b was read, and the stand-in test failed with "an instant lies outside the simulated time". Cause: its end was counted from the last `cka` edge, while `ckb` comes half a period later. Fix: the end is counted from the last `ckb` edge.
- Case: the strobe transient took twice as long with rx_div and rx_demux as devices. Fix: they stand as a capacitor on `cka`, which moved the duty-cycle errors of samples 1 and 2 by under 0.5 ps.
- Case: a calibration step that should end after 9 decisions of each SA ran one more, and read 10 decisions of SA a. Cause: the halt was set at the nominal read time, while `ckb` crosses vdd/2 about 4 ps after its source's edge, so the ninth read of `qb` fell just after the halt. Fix: the run halts 0.05 ns after each read, as the end of a full run does.
- Case: with a first fit limit of 0.05 ps rms, sample 5's strobe duty-cycle errors came out 0.85 and 0.52 ps from a 34 ns run's values, further than the old window. Cause: its decay is not one geometric series over 9 to 15 ns (the ratio drifts from 0.77 to 0.70), and the misfit stayed under the limit. Fix: the limit is 0.02 ps, where every fit checked against a long run lay within 0.12 ps.
- Case: a halted and resumed transient differed from an uninterrupted one by up to 1e-5 V on an RC test circuit. Cause: ngspice restarts its step control at a halt. Fix: none needed at that size, but the calibration run halts only from the eighth decision of SA b on, where a majority can first settle, so that early decisions are never run after a halt.
- Case: with the flip window placed from a DC sweep of the pad (`dc vpad 0 1.8 0.05`), samples 3 and 5 at tt fitted gains of -0.07 and -0.19, got no window, and took 10 flip steps. Cause: the sweep starts from the state that the last calibration transient left, and in sample 1 it read 6.94, 2.30, -5.67 and 10.97 mV at a pad of 0.5 V after different analyses, where the operating point reads 6.98 mV each time. Fix: the window comes from seven operating points, each solved from its own start.
- Case: `signoff sim ... satrim --samples 1` stopped with "--samples 0, or 2 or more". Cause: signoff draws mismatch for two or more samples only. Fix: runs use `--samples 2` or more.

## Brackets that close on the pad but not at the SA inputs

On the drawn front end, six of 20 samples ended their flip search with the pad bracket closed to microvolts while the two tries on either side read inputs 1.3 to 3.1 mV apart (run of commit faccbdf). The inputs at an edge move with the other SA's decision half a period earlier, through the calibration switches, so the two sides of the flip are not the same input. The search treats a bracket as closed once its pad bracket is under 20 uV and ends when every bracket is closed either way. It adds half of the widest input bracket of each SA to its residual (`flip_spread_a_mv`, `flip_spread_b_mv`), so residual_mv is an upper bound. A bracket still open on the pad after 18 steps fails the run as before.
