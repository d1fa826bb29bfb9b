# batwire

batwire is the write-direction data slice of a DRAM interface whose DRAM stack sits beside the controller on a silicon interposer. It carries 16 DQ bits and two forwarded strobes (DQS, one per byte) at 2 Gb/s DDR, in SKY130 at 1.8 V ±5 % over −10 to 105 °C. Every DQ bit and strobe is driven capacitive-resistively: an inverter chain feeds the route through a MIM capacitor (`cap_mim_m3_1`) in parallel with an `nfet_01v8_lvt` series resistor. The resistor carries the DC level, so runs of any length pass, and the capacitor boosts the edges. At the far end a self-biased inverter with NMOS feedback holds the line near its trip point as a transimpedance stage, which gives a low swing from one supply.

The slice trains itself. Synthesisable SystemVerilog logic calibrates the 32 sense-amplifier offsets, centres each bit's strobe in time and its threshold in voltage, frames the 16 bits into aligned words, and stores one code set per rate. A bit-by-bit link model, characterised from block simulations at each corner, stands for the analog path and drives the logic through cocotb on Icarus, and the transistor lane then runs on the codes that the logic found for bit 0. In this release the receiver front end (rx_frontend: the TIA, its reference, the calibration switches and both sense amplifiers with their trim) is drawn from the kit's device generators by one Magic script, and every bench that uses it simulates Magic's extraction. The other blocks are schematics. On the drawn front end the lane is error-free at tt, but at ss it frames no word and at ff it errs on 7 of 136 bits, because the drawn sense amplifiers carry ten times the wiring they were sized for.

## Block diagram

```
 controller die                        interposer                     DRAM base die

 8 bits ─► mux8 ─► tx_driver ─► pad ══ 1 mm ══ 4 mm ══ 1 mm ══ pad ─► rx_frontend ──────► rx_demux ─► 8 bits
           ▲ ck250 ck500 ck1g          15 % to each neighbour          tia, ref, cal,        ▲ cka ck2 ck4
                                                                       2 sa with trim        │
                                                                         ▲ cka ckb           │
 0, 1 ───► mux2 ─► tx_driver ─► pad ══ same route (DQS) ══════ pad ─► rx_tia ─► rx_limiter ─► rx_dline ─► rx_div
           ▲ ckq                                                                           code, half
```

The logic sits on both dies. On the controller die, bw_tx splits each 16-bit user word into two 8-bit words for mux8 and sends PRBS7, a framing pattern or zeros when the base die asks over the sideband. On the base die, bw_rx takes each bit's 8-bit word on its own divided strobe through a 4-word Gray FIFO into `rclk`, checks it with a self-synchronous PRBS7 check, and runs the training sequence: offset calibration, coarse timing, vertical centring, fine timing, a rescan with `half` set where no bounded window exists, framing and the store. The registers, the ports and the sequence are in doc/notes/logic.md, and the boundary between the logic and the analog path in doc/notes/boundary.md.

## Results

Every figure below comes from the CI run of commit bb51427 on 2026-12-20 (`.ci/run` in a fresh clone: `signoff run` on signoff/batwire.toml and signoff/rx_frontend.toml). Figures marked extracted come from benches that simulate Magic's extraction of the drawn rx_frontend (capacitance only) with every other block as a schematic, with junction areas and estimated wire loads. Figures marked model come from the link model with the blocks characterised at that corner (its characterisation also uses the extracted front end, except for the SA threshold table, which comes from the rx_sa schematic), and the logic figures from the RTL on that model in Icarus. A short run proves no low error rate: each lane corner compares 136 bits of PRBS7, and ngspice's devices make no noise in transient. signoff's own table says "on the schematic" for every row of signoff/batwire.toml because most cells there are schematics.

| Figure | tt_25C_1v80 | ss_105C_1v71 | ff_m10C_1v89 | Limit | Source |
|---|---|---|---|---|---|
| PRBS7 bit errors, 136 bits compared, both neighbours switching | 0 | no word framed, 0 compared (missed) | 7 (missed) | 0 | extracted |
| Codes trained by the logic for bit 0 at 2 Gb/s (delay, half, trim a, trim b) | 15, 1, 17, 17 | 29, 0, 17, 16 | 18, 1, 17, 17 | | model and RTL |
| Eye height at the SA input at the trained strobe (mV) | 163.8 | 152.9 | 180.1 | at least 80 at ss | extracted |
| Model eye height at the same strobe (mV) | 161.1 | 156.2 | 187.2 | | model |
| Model eye height against the lane's (%) | 1.6 | 2.2 | 4.0 | at most 20 | model and extracted |
| Strobe duty-cycle error at cka (ps) | 5.5 | -10.1 | 8.2 | under 20 (block budget) | extracted |
| Energy, one bit with its strobe path (pJ/bit) | 7.29 | 5.73 | 10.02 | at most 10 at tt | extracted |
| Residual SA offset after calibration, 20 mismatch samples at tt (mV) | 1.95 to 10.85 | | | at most 12 | extracted |
| Training of both rates from reset (us) | 20.0 | 15.5 | 19.6 | at most 40 | model and RTL |
| Isolated bit after 256 identical bits, errors | 0 | 0 | 0 | 0 at ss | model |
| Eye width at 2 Gb/s, worst bit (UI) | 0.177 | 0 | 0.515 | at least 0.7 (stretch), missed | model |
| Errors in 10^6 bits at 1 Gb/s on stored codes | 0 | 0 | 0 | 0 (stretch) | model |
| Delay-line largest / smallest step (ps) | 16.5 / 10.8 | 24.6 / 14.7 | 11.5 / 6.9 | at most 30 at ss, at least 0 | schematic |
| Delay-line range, code 0 to 63, normal / with `half` (ps) | 829 / 3156 | 1250 / 4842 | 584 / 2133 | at least 500 at ff / 2000 at ff (our own row) | schematic |
| SA decision time for 1 mV at 0.84 V common mode, rx_sa alone (ps) | 255 | 328 (369 at -10 C) | 192 | at most 400 (block budget) | schematic |
| SA trim reach at codes 0 and 31, rx_sa alone (mV) | -221 / +132 | -202 / +123 (-159 / +98 at -10 C) | -259 / +152 | at least ±90 (block budget) | schematic |
| mux8 bits in error, 208 checked | 0 | 0 (0 at -10 C) | 0 | 0 | schematic |
| Channel insertion loss at 1 GHz, 50-ohm ports (dB) | 2.50 | | | 2.45 to 2.55 at tt | channel model |

The model's figures assume the input noise of the receiver's .noise at each corner and 10 mV rms of supply noise through the strobe path's supply sensitivity, with 5 ps rms for the rest of the strobe jitter. The isolated-bit row is taken without noise or jitter. The eye width takes 7 sigma of noise and jitter on each side, and because the delay line alone takes 1.3 to 3.5 ns, untracked by the data path, that jitter is the larger part.

The logic bench (`logic`, RTL on the typical corner's model) passes all 19 runs of its nine cases, and its calibration case now compares the codes that the RTL finds with the same search in Python (batwire/calibration.py) run on the model's calibration-mode thresholds. The reset test gives 0 unknown output bits. The four planted faults (a delay-line bank slip, a swapped series resistor in tx_driver, a calibration range check at the wrong end, and sense amplifier a's trim bits 3 and 4 wired to each other's pins in the layout) are each caught.

The energy at tt splits into 0.23 pJ/bit for the DQ driver, 3.34 for the DQ front end with its sense amplifiers and demultiplexer, 0.44 for the DQS driver and 3.29 for the DQS front end, limiter, delay line and divider, each measured from its own supply over the compared bits. The TIAs draw 1.67 mA each at tt, which the crossed corners required (below), so the energy misses our own budget of 6 pJ/bit, and at ff it reaches 10.02 pJ/bit (the limit of 10 holds at tt).

The coupling pair is Cc = 169 fF (a 9 x 9 um `cap_mim_m3_1`) with Rs of about 1.09 kohm (an `nfet_01v8_lvt` of w = 3 um and l = 0.5 um in triode). The Cc and Rs sweep (`make sweep`, runs/sweep/table.md), rerun with the present front end, chose the same pair as the one with the most bandwidth (3.96 GHz on the worse edge) among those whose eye at tt lies between 150 and 250 mV.

Each block's shortest bench was also run once at four crossed corners (`make crossed`, runs/crossed/table.md, schematic): ss at -10 C and 1.71 V, ff at 105 C and 1.71 V, and the passives at the opposite extreme to the transistors. The first table showed the front end collapsing at ss and -10 C (an eye of 18.9 mV, an isolated zero on the wrong side of ref), mux8 losing 22 of 104 bits there, and rx_sa missing its decision time and trim reach. rx_tia and rx_ref, mux2 and rx_sa were mended and pass at every crossing. The strobe's duty-cycle error at the SA clock pins still misses 20 ps at three crossings (up to -47.7 ps on cka at ss and -10 C), from rx_dline's rise-fall difference there, and stands in signoff/pending. The crossed corners were not run on the drawn front end.

## Drawn front end

rx_frontend is drawn by layout/rx_frontend.tcl, one Magic script that places the kit's generated devices and wires them with explicit rectangles and vias (`make layout` writes build/layout/rx_frontend.gds). It passes DRC in the kit's KLayout deck and in Magic's full rules and matches its schematic in LVS. The two sense amplifiers sit mirrored about a central channel that brings tia_sense and ref_sense to both, and the TIA, the calibration switches and rx_ref sit below them.

| Figure | Value |
|---|---|
| Cell | 144.8 x 149.1 um (21,600 um2) |
| Extracted wiring capacitance, whole cell | 2,330 fF |
| pad, tia, tia_sense, ref_sense | 45, 57, 34 and 39 fF |
| dip, din, latp, latn of each SA | 33, 33, 29 and 31 fF |

![rx_frontend layout](doc/rx_frontend_layout.png)

The drawn sense amplifiers carry about ten times the internal wiring that rx_sa was sized for, mostly the contacts and straps of the 33 trim units on each side. On the extraction they do not hold a 1 mV decision within 400 ps (signoff/rx_frontend.toml's row, fe_decision bench in the same CI run): at ff the worse amplifier takes 444.6 ps, and at tt and ss the bench finds no held 1 mV decision, with 7.7 and 46.8 mV of hysteresis. The same amplifiers also explain the lane at ss, where their hysteresis of about 44 mV is why the lane frames no word there. Stronger calibration switches (low-threshold NMOS) lifted the eye at ss from 129 to 153 mV and the model's agreement from 24.5 to 2.2 %, and rx_dline now drives ckb as strongly as cka. A resizing of rx_sa that mends the decision in its own bench left the lane's outputs stuck high, and was not kept. doc/notes/extracted_lane.md has every run.

The mismatch bench (`satrim`, 20 fixed-seed samples at tt on the extracted front end) holds the front end in calibration, runs the logic's calibration search on transistor transients, and then finds the input that flips each sense amplifier. Each SA carries one more trim unit that is on only outside calibration, so that the search, which stops at the highest code that still decides a one, leaves a residual centred on zero. The residuals are -6.8 to +10.6 mV for SA a and -8.4 to +8.8 mV for SA b, with codes 12 to 20. The same runs give the strobe's duty-cycle error at the SA clock pins of up to -39 ps on cka and +54 ps on ckb, against the 20 ps block budget.

Not built yet, and listed in signoff/pending: idle and wake, the rate switch, the logic's flow and the datasheet. The lane misses at ss and ff on the extracted front end, the front end's decision-time row, the eye width stretch row and several block budgets and bench CPU budgets stand there too, each with its figure.

![SA input eye at tt](doc/eye_tt.png)

The eye at ss is in doc/eye_ss.png, and the training trace of one logic bench case in doc/training_trace.png. The eyes are drawn by the lane bench from its compared run, with each trace centred on its own strobe edge.

## Set-up and use

Two commands set up a fresh machine and use the project. Both need ngspice, Icarus Verilog, Yosys, the SKY130 PDK under `$PDK_ROOT` and `signoff` on the PATH, and Python 3 with the packages of requirements.txt (`python3 -m pip install -r requirements.txt`, which brings numpy, scipy, matplotlib, pytest and cocotb).

| Command | What it does |
|---|---|
| `make lane` | characterises the blocks at the typical corner, trains all 16 bits on the link model with the logic, runs the transistor lane on bit 0's codes (`signoff sim signoff/batwire.toml lane --corner tt_25C_1v80`) and prints its figures |
| `make test` | runs the pytest suite, then `signoff run` on every configuration in signoff/, then prints signoff/pending |

`signoff` is the project's sign-off tool, and the project needs it. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending with its reason. CI (.ci/run) installs the Python packages and runs `make test`, and fails on `SIGNOFF FAIL` or `SIGNOFF ERROR`.

Longer runs are make targets whose results are committed under runs/: `make sweep` (the Cc and Rs sweep at tt, runs/sweep/), `make crossed` (each block's shortest bench at the four crossed corners, runs/crossed/) and `make satrim` (100 mismatch samples, runs/satrim/, not yet run on the drawn front end). `make layout-plot` redraws doc/rx_frontend_layout.png. `python3 -m batwire.logicbench FOLDER --trace doc/training_trace.png` runs the logic bench by hand and redraws the training trace, `make plots` redraws doc/channel_loss.png, and `make lane` redraws doc/eye_tt.png. Design notes, with the failures met on the way, are in doc/notes/ (the boundary between the model and the logic is in doc/notes/boundary.md), and the design review is in doc/design_review.rst.

## Repository

| Folder | Holds |
|---|---|
| spice/ | one block a file, the channel, and the byte load of the strobe limiter |
| benches/ | ngspice decks |
| rtl/ | the logic, one SystemVerilog module a file |
| tb/ | the cocotb and Icarus benches of the logic |
| batwire/ | the Python package: channel fit, characterisation, link model, harness, measurements, the bench scripts, the sweeps, plots |
| signoff/ | the configuration, the copied limits, pending |
| tests/ | pytest, with cases/, fixtures/ and faults/ |
| doc/ | design review, design notes, plots |
| runs/ | committed results of the longer runs |
