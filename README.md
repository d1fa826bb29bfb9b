# batwire

batwire is the write-direction data slice of a DRAM interface whose DRAM stack sits beside the controller on a silicon interposer. It carries 16 DQ bits and two forwarded strobes (DQS, one per byte) at 2 Gb/s DDR, or at 1 Gb/s in its half-speed mode, in SKY130 at 1.8 V ±5 % over −10 to 105 °C. Every DQ bit and strobe is driven capacitive-resistively. An inverter chain feeds the route through a MIM capacitor (`cap_mim_m3_1`) in parallel with an `nfet_01v8_lvt` series resistor. The resistor carries the DC level, so runs of any length pass, and the capacitor boosts the edges. At the far end a self-biased inverter with NMOS feedback holds the line near its trip point as a transimpedance stage, which gives a low swing from one supply. Two double-tail sense amplifiers with 5-bit trim sample each bit on the edges of its own strobe, delayed by a 6-bit line, and synthesisable SystemVerilog logic trains the slice and keeps one code set per rate.

![Block diagram of one lane](doc/block_diagram.png)

The full description of the IP, with its ports, registers, clocks, training sequence and results at every corner, is in the datasheet, doc/datasheet.md.

## Results as built

The transistor figures below come from runs of commit d802f29 through `signoff sim` (the lane, sa, fe_decision and satrim benches, one process a corner or sample), and the rest from the CI run of commit adcd597 (`.ci/run` in a fresh clone, 2805 s of wall time on 8 cores), whose delay line, logic and strobe path are those of this commit but whose sense amplifier is not. Each row names its run. Extracted figures simulate Magic's extraction of the drawn rx_frontend (capacitance only) with every other block as a schematic with junction areas and estimated wire loads. Model figures come from the link model characterised from the blocks at that corner, and from the RTL trained on it in Icarus. A lane corner compares 136 bits of PRBS7 in a noiseless transient, so it proves no low error rate, and the model's rates are estimates with the noise and jitter that the datasheet states.

| Figure | tt_25C_1v80 | ss_105C_1v71 | ff_m10C_1v89 | Limit | Source |
|---|---|---|---|---|---|
| PRBS7 bit errors with both neighbours switching | 0 in 136 | 0 in 136 | 0 in 136 | 0 at every corner | extracted, d802f29 |
| Eye height at the SA input at the trained strobe (mV) | 159.6 | 155.1 | 182.0 | at least 80 at ss | extracted, d802f29 |
| Model eye height against the lane's (%) | 2.9 | 0.5 | 2.0 | at most 20 | model and extracted, d802f29 |
| Energy, one bit with its strobe path (pJ/bit) | 6.94 | 5.55 | 9.72 | at most 10 at tt | extracted, d802f29 |
| Residual SA offset after trim, 20 mismatch samples (mV) | 2.08 to 10.47 (mean 5.99, sigma 2.28) | | | at most 12 | extracted, d802f29 |
| Residual SA offset after trim, 100 mismatch samples (mV) | worst 11.04 (mean 6.42, sigma 2.71) over 97 samples; 3 samples gave no figure (signoff/pending) | | | at most 12 | extracted, `make satrim` on d802f29 (runs/satrim/) |
| SA decision time for 1 mV in the drawn front end, worse SA (ps) | 281.4 | 373.3 | 217.6 | at most 400 | extracted, d802f29 |
| SA decision time for 1 mV and trim reach, rx_sa alone (ps, mV) | 292.4, -160.0 to +155.8 | 387.1, -163.9 to +154.2 (384.1, -116.6 to +121.5 at -10 °C) | 225.7, -176.0 to +170.1 | at most 400, beyond ±90 | extracted, d802f29 |
| Delay-line largest step (ps) | 16.5 | 24.6 | 11.5 | at most 30 at ss | schematic, adcd597 |
| Delay-line range, normal / with `half` (ps) | 829 / 3156 | 1250 / 4842 | 584 / 2133 | at least 500 / 2000 at ff | schematic, adcd597 |
| First code with `half` that loses a 1 GHz strobe | 48 (42 at 1.71 V) | 28 | none | no edge lost at any code (project rows, missed) | schematic, `make survival` on fbb33e3 |
| Training of both rates from reset (µs) | 22.7 | 17.6 | 21.7 | at most 40 | model and RTL, CI run of f39372a |
| Isolated bit after 256 identical bits, errors | 0 | 0 | 0 | 0 at ss | model, adcd597 |
| Eye width at 2 Gb/s, worst bit (UI) | 0.151 | 0 | 0.508 | at least 0.7 (stretch, missed) | model, CI run of 201e014 |
| Errors in 10^6 bits at 1 Gb/s on stored codes | 0 | 0 | 0 | 0 (stretch) | model, adcd597 |
| Wake from idle, worse rate (word clocks) | 22 | 21 | 21 | at most 32 | model, adcd597 |
| Rate switch, 2 to 1 / 1 to 2 Gb/s (word clocks) | 25.5 / 44.5 (missed) | 25.5 / 43.5 (missed) | 25.5 / 43.5 (missed) | at most 32 | model (the worse direction in the CI run of commit adcd597, both by hand on the ec75fa1 corner data) |
| cka edges while DQS is parked, first clean preamble period | 0, 7 | 0, 11 | 0, 4 | 0, at most 16 | schematic strobe path, strobe_park bench, adcd597 |
| Worst setup slack of the logic at the slow Liberty corner (ns) | bw_tx -0.196 routed, bw_rx -8.21 after global route, not routed (missed) | | | at least 0, and no route violation | OpenROAD flow, steps by hand |

The logic bench (RTL on the typical corner's model, and in five runs on the model of ff at 105 °C with a quiet strobe) passed all 31 runs of its eleven cases in the CI run of commit f39372a, idle, wake and both rate switches among them, reports the planted out-of-range offset, and the reset test leaves no output bit unknown. The four planted faults were each caught in that run. Not met yet, and listed in signoff/pending with their reasons and attempts: the eye-width stretch row, the rate switch from 1 to 2 Gb/s, the timing and routing of the logic in the OpenROAD flow, and several block budgets of our own (the trim step, the hysteresis in the front end and the wiring of three nets of rx_sa among them).

The drawn rx_frontend (layout/rx_frontend.tcl) is 79.83 × 70.17 µm (5,601.7 µm²), and each rx_sa in it 36.2 × 41.245 µm (1,493.1 µm²). Both have no DRC error in the kit's KLayout deck or in Magic's full rules, and match their schematics in LVS. The extracted wiring of rx_sa (the sum of each net's wiring capacitors, `signoff extract signoff/rx_frontend.toml rx_sa` and `python3 -m batwire.wiring`) is 12.71 and 12.60 fF on dip and din (budget 12 fF), 8.83 and 8.98 fF on latp and latn (10 fF), 8.70 and 8.27 fF on ck and ckb (15 fF), 5.47, 5.31 and 7.56 fF on the tails (8 fF) and 11.39 fF on the trim head headt (8 fF). In the top cell `tia` carries 73.1 fF and `ref` 47.6 fF. doc/notes/layout_sa.md and doc/notes/layout_top.md give the tables.

## Set-up and use

Two commands set up a fresh machine and use the project. Both need ngspice, Icarus Verilog, Yosys, Magic, the SKY130 PDK under `$PDK_ROOT` and `signoff` on the PATH, and Python 3 with the packages of requirements.txt (`python3 -m pip install -r requirements.txt`, which brings numpy, scipy, matplotlib, pytest and cocotb).

| Command | What it does |
|---|---|
| `make lane` | characterises the blocks at the typical corner, trains all 16 bits on the link model with the logic, runs the transistor lane on bit 0's codes (`signoff sim signoff/batwire.toml lane --corner tt_25C_1v80`), prints its figures and copies its eye to doc/eye_tt_extracted.png |
| `make test` | runs the pytest suite, draws the front end, then runs `signoff run` on every configuration in signoff/ and prints signoff/pending |

`signoff` is the sign-off tool that the project needs. Its last line is the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending with its reason, and CI (.ci/run) fails on `SIGNOFF FAIL` or `SIGNOFF ERROR`.

Longer runs are make targets whose results are committed under runs/:

- `make sweep` runs the Cc and Rs sweep at tt (runs/sweep/).
- `make crossed` runs each block's shortest bench at the four crossed corners (runs/crossed/).
- `make satrim` runs 100 mismatch samples on the extracted front end (runs/satrim/).
- `make survival` runs the survival bench at every corner and at 1.71 V of each, and writes each condition's share of lost strobe edges to batwire/data/survival.json, which the logic bench reads.
- `make hot-corner` characterises ff_m10C_1v89 at 105 °C through the model bench and writes batwire/data/ff_105C_1v89.json, on which the logic bench's quiet-strobe cases train.
- `make layout-plot` redraws doc/rx_frontend_layout.png.
- `make plots` redraws doc/channel_loss.png, the block diagram and the bathtubs of bit 0 (doc/bathtub_tt.png and the others). The bathtubs need the model bench's runs at the three corners in build/signoff first (`signoff sim signoff/batwire.toml model --corner NAME`), and `BATHTUB_SOURCE=...` puts the name of that run in their titles.

`python3 -m batwire.logicbench FOLDER --trace doc/training_trace.png` runs the logic bench by hand and redraws the training trace. `python3 -m batwire.bathtub CORNER_JSON --codes CODE HALF TRIM_A TRIM_B` prints the strobe and threshold bathtubs of one corner's data on any codes.

Design notes, with the failures met, are in doc/notes/ (the boundary between the model and the logic in doc/notes/boundary.md, the logic in doc/notes/logic.md), and the design review is in doc/design_review.rst.

## Repository

| Folder | Holds |
|---|---|
| spice/ | one block a file, the channel, and the byte load of the strobe limiter |
| benches/ | ngspice decks |
| rtl/ | the logic, one SystemVerilog module a file |
| tb/ | the cocotb and Icarus benches of the logic |
| layout/ | the Magic script of rx_frontend |
| batwire/ | the Python package: channel fit, characterisation, link model, harness, measurements, bench scripts, sweeps, plots |
| signoff/ | the configurations, the copied limits, pending |
| tests/ | pytest, with cases/, fixtures/ and faults/ |
| doc/ | datasheet, design review, design notes, plots |
| runs/ | committed results of the longer runs |
