# Crossed corners

The locked corners pair slow transistors with 105 C, 1.71 V and high resistors and capacitors, and fast transistors with -10 C, 1.89 V and low ones. The specification allows any temperature from -10 to 105 C and any supply from 1.71 to 1.89 V, and the kit's resistor and capacitor corners move apart from its transistor corners. We therefore run each block's shortest bench once at four crossings, outside CI. The channel's route scales follow the resistors and capacitors (1.1 with high, 0.9 with low).

| Crossing | Transistors | Temperature (C) | Supply (V) | Res and cap | Why |
|---|---|---|---|---|---|
| ss_m10C_1v71 | ss | -10 | 1.71 | high | slow and cold, least overdrive |
| ff_105C_1v71 | ff | 105 | 1.71 | low | fast and hot at low supply |
| ss_105C_1v71_rclow | ss | 105 | 1.71 | low | slow transistors with small passives |
| ff_m10C_1v89_rchigh | ff | -10 | 1.89 | high | fast transistors with large passives |

## How the table is made

`python3 -m batwire.crossed` copies each deck into build/crossed/, takes out its own `.temp` and `.param vdd`, and runs it with `signoff sim` on a configuration whose four corners are the crossings. signoff composes the models from separate fet, res and cap parameter files, so a crossing of passives against transistors is an ordinary corner there. A row's `at` key could have reached the first two crossings from the locked slow and fast corners, but not the other two, because it cannot change the passives. At most two runs go at a time, each on one thread, and the CPU time of each run is taken from the process itself. `make crossed` draws the front end and then runs the command.

The copies differ from the decks in a few lines only:

- pair_prbs, limiter_strobe and dline_strobe instantiate the channel with fixed scales, so the copies pass `route_rscale` and `route_cscale` instead.
- pair_prbs writes its waveform into its own run folder and echoes one figure, because signoff voids a run that prints none. Its figures come from the pair report of batwire.sweep.
- The SA bench holds inp at `cm`, which the copy sets to the rx_ref level that pair_prbs gives at the same crossing. The SA therefore sees the common mode that the front end would hand it there.
- demux_timing expects its `t_cross` measure to miss when a bit does not change, so the configuration lists it under `may_fail`.

pair_parked adds rx_tia's input impedance and the parked leakage, and dline_strobe adds the duty-cycle error at the SA clock pins with the byte load. Each figure is judged against the block budget of the architecture where one exists, at every crossing, so the step and range rows are also held where they are not the worst case. No block budget covers the pair's eye, so it is held to the 80 mV of the specification's eye row. Other figures are printed for comparison with the locked corners. A run that signoff calls failed, or whose log lacks a judged figure, fails. The table is runs/crossed/table.md, with the same rows in table.csv. `--bench` and `--changed` rerun part of it and keep the other rows with the commit that they ran on.

## Lane at the crossings

The lane runs at the two crossings that keep a locked corner's transistors and passives, because `signoff sim` can change only the temperature and the supply of a locked corner (`--at`). It is the project's own lane bench in signoff/batwire.toml, so the front end is the extraction of the drawn rx_frontend and every other block is a schematic, as in CI. As at a locked corner, the bench characterises the blocks at the crossing, trains the logic on the model there, and runs the transistor lane on bit 0's codes.

| Crossing | Locked corner | Command |
|---|---|---|
| ss_m10C_1v71 | ss_105C_1v71 | `signoff sim signoff/batwire.toml lane --corner ss_105C_1v71 --at temp=-10` |
| ff_105C_1v71 | ff_m10C_1v89 | `signoff sim signoff/batwire.toml lane --corner ff_m10C_1v89 --at temp=105 --at vdd=1.71` |

Each run has its own `--out` folder under build/crossed/, one thread, and 13.5 to 15.3 CPU minutes as at the locked corners (the lane notes, Cutting the transient). The table judges bit errors, bits compared, neighbour transitions, the eye at the worse amplifier against the 80 mV of the eye row, the model's error against the 20 % of the agreement row, and the duty-cycle error at cka against the limiter's 20 ps. `python3 -m batwire.crossed --bench lane` runs only the lane, and `--dry-run` prints each run's command without running it.

The lane has not been run at the crossings yet. It will be run once the new front end is drawn. So far only the command lines were checked: with `--dry-run`, with the tests in tests/test_crossed.py, and by starting each command until signoff had written its header and stopping it there. The header held `.temp -10.0`, `.param vdd=1.71`, high resistors and capacitors and a route scale of 1.1 at ss_m10C_1v71, and `.temp 105.0`, `.param vdd=1.71`, low ones and 0.9 at ff_105C_1v71, in run folders named ss_105C_1v71_temp_-10.0 and ff_m10C_1v89_temp_105.0_vdd_1.71.

## Results

All figures are from the schematic (block benches, kit models, estimated wire loads). The final table holds the merged rx_sa, rx_dline and rx_limiter, and the other blocks as committed in 2d87f85 (98aa95f for the channel). The budgets missed there are below.

| Block | Crossing | Figure | Final | Budget | First run (2d87f85) |
|---|---|---|---|---|---|
| rx_dline | ss_m10C_1v71 | rise - fall, largest | 33.2 ps | at most 20 ps | 71.8 ps |
| rx_dline | ss_m10C_1v71 | rise - fall with half, largest | 47 ps | at most 20 ps | not printed |
| rx_dline | ff_m10C_1v89_rchigh | rise - fall with half, largest | 25 ps | at most 20 ps | not printed |
| rx_limiter and rx_dline | ss_m10C_1v71 | cka at 1 GHz | -27.2 ps | at most 20 ps | not run |
| rx_limiter and rx_dline | ff_105C_1v71 | ckb at 1 GHz / 500 MHz | 28.7 / 33.5 ps | at most 20 ps | not run |
| rx_limiter and rx_dline | ss_105C_1v71_rclow | ckb at 1 GHz / 500 MHz | 42.5 / 44.4 ps | at most 20 ps | not run |
| rx_limiter | ss_m10C_1v71 | limiter out and byte wire at 500 MHz | 28.5 ps | at most 20 ps | 31.6 ps, one rx_dline input as load |
| pair | ss_m10C_1v71 | eye height over 254 PRBS7 bits | 18.9 mV | at least 80 mV (eye row) | same run |
| rx_tia | ss_105C_1v71_rclow | long-run midpoint | 971.6 mV | 800 to 950 mV | same run |
| mux8 | ss_m10C_1v71 | bits in error | 22 of 104 | 0 | same run |

The row commits are 31c2e69 (rx_dline), 002ebfc (the limiter benches with rx_limiter and rx_dline), 1b88f66 (rx_sa), 98aa95f (the channel) and 2d87f85 (the rest).

- rx_sa now meets its budgets at every crossing. At ss_m10C_1v71 it resolves 1 mV in 385.2 ps with a trim range of -173.8 to +98.8 mV, with inp at 0.853 V, the rx_ref level of that crossing.
- rx_dline with `half` loses no code at any crossing, and its half range is at least 2637 ps (ff_105C_1v71). What remains is the rise-fall difference at ss and -10 C in both modes and with `half` at the cold fast crossing.
- At the SA clock pins, cka and ckb do not mirror each other. At ff_105C_1v71 and ss_105C_1v71_rclow cka stays within 20 ps while ckb is 29 to 44 ps off, so the complement path of rx_dline's output section adds its own error. At ss_m10C_1v71 the limiter output is +18.5 ps and cka is -27.2 ps.

- At ss_m10C_1v71 the pair collapses. rx_tia draws 0.41 mA against 0.92 mA at ss and 105 C, the eye over 254 PRBS7 bits is 18.9 mV against 199.8 mV, and its centre sits 36.7 mV from ref. The isolated zero after 256 ones lands 20.6 mV on the wrong side of ref. pair_parked gives the enabled TIA an input impedance of 156 ohm at 1.25 GHz there, against 107 ohm at ss and 105 C and the 75 ohm that the operating point assumes, with its input resting at 0.767 V. We take the self-biased inverter running short of headroom with both thresholds high as the likely cause, which we have not looked into further. The lane could not keep an 80 mV eye at this crossing.
- The mux8 errors at ss_m10C_1v71 are bits sent in the low half of ck1g. The bench's clkbuf_4 holds ck1g high for 527 ps there, d0 lasts 459 ps at out, and the bench's check window needs the level to hold until 50 ps before the next bit. The bits of the two halves last 459 and 541 ps, and about two thirds of the difference comes from the clock buffer. mux2 alone passes at the same crossing with 0.85 of vdd as its worst margin.
- The channel's loss spans 2.51 dB (cold with a 1.1 scale) to 2.73 dB (hot with a 0.9 scale), against 3.38 dB at the locked slow corner.

## First run

The first table, on the blocks of 2d87f85 with sa_trim as the SA bench, also failed these budgets, which the merged blocks now meet:

- rx_sa at ss_m10C_1v71: 438.5 / 438.6 ps for 1 mV and a trim range of -68.9 to +75.7 mV. At ss_105C_1v71_rclow: 403.7 / 410.9 ps and -87.6 mV.
- rx_dline at ss_m10C_1v71: 21 half codes lost, so the half range stopped at 1765 ps. At ss_105C_1v71_rclow: a rise-fall difference of 31.4 ps.
- rx_limiter at ss_m10C_1v71 with one rx_dline input as load: 31.6 ps at 500 MHz.

In that run rx_dline reached 2532 ps with `half` at ff_m10C_1v89_rchigh, against 1914 ps at the locked fast corner, so the locked corner with low passives bounds the half range.

## Not run

- The lane is built into the table at ss_m10C_1v71 and ff_105C_1v71 but has not been run there, and the link model (apart from the lane's own training) and the mismatch bench are not run at the crossings. So no PRBS figure, eye at the trained strobe or offset after trim is given there.
- rx_tia's input impedance is printed but not judged, because its budget (near 75 ohm) gives no bound.
- limiter_duty, sa_frontend, sa_trim (after the decision bench replaced it) and demux_words were not run at the crossings.
- Crossings with typical transistors, and the slow corner at 1.89 V, were not run.

## Failures met

**signoff ran the decks at their own temperature.** The first run of mux_mux2 through signoff at a crossing stopped with "the deck ran at 25 C, not 105 C". The block decks set `.temp 25` and `.param vdd=1.8` for runs by hand. The copies now leave both out and signoff sets them.

**pair_prbs gave signoff nothing to read.** The deck only writes a wrdata file, into a build folder beside benches/, so signoff called every run failed, and two runs at once would have shared one file. The copy writes into its own run folder and echoes a figure.

**demux_timing voided its fast runs.** At both fast crossings a bit that does not change leaves `t_cross` without a value, which the deck allows for, and signoff voided the run. The configuration now lists that measure under `may_fail`.

**The first merged dline testbench failed in its sensitivity runs.** Its loop counter and results were vectors of the plot made before `tran`, and the new plot of each sensitivity run left them undefined ("RHS run + 1 invalid"), so signoff voided the run at every crossing. The testbench's own later version fixed it, and the final table holds that version.

**The scheduler's test lost an exit.** The first scheduler dropped each Popen object once its process started. The subprocess module then reaped a finished process itself when the next one started, and `os.wait4` found no child ("No child processes"). The test showed it with short processes, and no bench run met it. The scheduler now keeps every Popen object until it has read its exit.
