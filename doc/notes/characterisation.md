# Model characterisation

batwire/characterise.py simulates the blocks that the link model stands for at one corner and writes the corner data (corner.json in the bench's folder). The command benches `model` and `lane` run it first, through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`. The front end is the extracted rx_frontend, and every other block is schematic with junction areas and its estimated wire loads. The typical corner's file is kept as batwire/data/tt_25C_1v80.json for the logic bench. The file there comes from `signoff sim signoff/batwire.toml model --corner tt_25C_1v80` on commit 768dafc, so its thresholds are still those of the rx_sa schematic (see the thresholds below).

Before any deck runs, the netlist is copied beside the decks with identical MOS devices in parallel written once with `m` (netlist_merged.spice). A device joins another only when its nets, model and every parameter agree, drain and source being taken either way round together with their own areas, so the circuit is the same. The extraction splits each multi-finger and multiplied device of rx_frontend into its fingers, and the merge brings its 671 device lines back to 232 and one front end's circuit equations from 6830 to 2440. A single front end in a 2.46 ns threshold transient at tt took 4.7 s before the merge and 1.6 s after, in two runs one after the other, with qa, qb, tia_sense and both preamp outputs within 0.3 uV of each other throughout. The steps deck's responses agreed within 7 uV with and without the merge.

## Decks

Every source sits at a bench input, and the victim and its strobe are launched as in the lane. The victim's words enter mux8, and DQS comes from mux2 with d0 low and d1 high, both clocked as in the lane (ck250, ck500, ck1g and ckq through 50 ohm, ckq a UI/2 after ck1g). The neighbours drive their tx_driver inputs through 100 ohm with 40 ps edges from 4.65 ns, where mux8 sends the victim's first bit. The channel takes the corner's `route_rscale` and `route_cscale`, and every pad carries its parked blocks (a powered-down rx_tia at the controller end, a tri-stated tx_driver at the base die).

| Deck | Circuit | Stimulus | Gives |
|---|---|---|---|
| steps | victim mux8 and tx_driver, both neighbour tx_drivers, the DQ channel, rx_frontend at the victim (trims 16, `cal` low, SA clocks held low), rx_tia with 140 fF on each neighbour | one transient: 6 ns low after mux8 has filled, victim rise and fall, then each neighbour's rise and fall with the victim low, 6 ns apart, then 48 bits of PRBS7 | levels, steps, crosstalk, `ref`, superposition check |
| launch | mux8 sending 0101 and mux2, each into its tx_driver and channel | the lane's clocks for 2 Gb/s, then for 1 Gb/s | DQS edges against the DQ data centres in both modes |
| loads | rx_div, rx_frontend (trims 16, `cal` low, pad on its parked driver) and rx_demux on cka and ckb as the lane connects them | cka and ckb at 1 GHz in antiphase, each through 50 ohm, rx_div released at 2 ns | charge per edge on cka and on ckb |
| strobe | DQS mux2, tx_driver, channel, rx_tia, rx_limiter with byte_load on its output, rx_dline with the measured loads on out and outb | ckq at 1 GHz with the codes 0, 8 ... 56, 63 stepped, then at 500 MHz with `half` set and the codes 0, 32, 63, reached by ramps of 4 codes a ns | delays in both modes |
| survival | the strobe deck's path and loads | ckq at 1 GHz with `half` set, every code in rising order, 5 ns each and 8 ns more before a change of 8 or more units | share of cka edges lost at each code (delay line note) |
| sensitivity | the strobe deck | the same warm-up and code 0, then a ramp of 4 codes a ns up to code 63, in two runs: the receiver's strobe supply and the byte load's supply 25 mV up, and 10 K warmer | delay against supply and temperature |
| thresholds | one extracted rx_frontend with `en` low, its pad to ground through 1.05 kohm, both amplifiers on one trim code from sources, 5 fF on qa and qb | cka and ckb at 1 GHz, ckb 0.5 ns after cka, each through 50 ohm; inp held at this corner's `ref` through 300 ohm and inn moved through 150 ohm; one transient in libngspice that halts before every clock edge while the search sets the next input, code and `cal` | threshold of SA a and SA b against trim in use and in calibration, decision time, hysteresis |
| noise | the steps circuit with the victim's mux8 replaced by a source at DC, default solver | `.noise` from 1 MHz to 10 GHz with the victim driver low, then high | input noise at the SA |

The SA clocks in the steps deck are held low so that no kickback lands in the responses. The sampling instants belong to the model.

## How each figure is taken

The differential v is v(ref) − v(tia) inside rx_frontend, the two sense-amplifier inputs, positive for a one on the pad.

- A step starts where its driver input crosses vdd/2, the mux8 output for the victim. Steps and crosstalk are sampled every 5 ps for 5 ns from there, as the change from the mean of v over the 0.5 ns before the edge. The level before the victim's rise is `level_low` and the level before its fall is `level_high`, each after at least 6 ns of a steady input. mux8 sends a pulse of 4 UI from its start-up state before the first word arrives, so the victim's grid is set by its first rising edge within a UI/2 of 4.65 ns plus 6 ns. At tt the steps and crosstalk of the 12 ns deck were within 10 uV of their final values 2.1 ns after the edge (`char_step_settle_mv`, the drift over the last ns, is 3e-5 mV).
- The superposition check sums the rising and falling steps of every transition of the PRBS segment on `level_low`, holding each step at its last sample, and compares the sum with the simulated v at the bit centres. The bit centre is one cursor after the bit's edge, where the cursor is the peak of an isolated one built from the two steps. `char_prbs_fit_mv` is the worst difference over the 48 bits. The eye at those centres is printed for the simulation and for the sum.
- Strobe delays run from the DQS edge at the mux2 output to cka crossing vdd/2. The slot of each code lasts 7 ns (12 ns with `half`), and the last edge pair that enters after the code has settled and leaves before it changes gives the code's delay. The codes between the simulated ones are interpolated. Against the earlier codes 4 apart (16 apart with `half`), codes 8 apart moved no code's delay by more than 1.7 ps at tt, and codes 0, 32 and 63 with `half` no code by more than 4.6 ps, where a code is about 13 ps (50 ps with `half`).
- The model places DQS edges at the data centres of the DQ driver input. The launch deck measures the mean time of the rising and of the falling mux2 output edges after those centres, with the centres taken from the mux8 output edges over 8 ns of each mode. That offset of the DQS edge which causes a cka edge is added to its delay, so the tables keep the model's time origin. It is below 3 ps at tt and ss.
- The loads on cka and ckb are capacitors that take the same charge per edge as rx_frontend, rx_div and rx_demux in the loads deck, over both edge directions after the divider runs. The blocks themselves on cka and ckb made the strobe deck about three times slower in a run without signoff's start-up file, so the charge-equivalent capacitor is used. Its error against the blocks was not measured, beyond the lane comparison below.
- DQS and cka edges are paired by counting from a marker, one DQS pulse left out 6 ns into each mode's warm-up. d1 of mux2 is pulled low across one rising edge of ckq while its latch is opaque, so mux2 leaves the pulse out without a glitch. The cka edges that answer it must leave the same gap. The warm-up is 20 ns in normal mode and 12 ns after the change to `half`. In the sensitivity runs each cka edge is paired instead with the DQS edge that gives the delay nearest the strobe deck's.
- The strobe path inverts (see below), so cka rises after a falling DQS edge. The key `delay_rise_normal` is the time from a rising DQS edge to the rising cka edge of the same pulse, that is the delay from the falling DQS edge plus half the strobe period (500 ps in normal mode, 1 ns in half mode).
- The thresholds are those of the drawn amplifiers at their own input nets, `ref_sense` (inp) and `tia_sense` (inn), the SA input nets of the lane bench. rx_frontend is held with `en` low, so the TIA and rx_ref are parked and only their weak park devices pull on those nets. `ref` and the TIA output are driven as well, each from the same source as the amplifier input behind its switch, because the parked TIA's output charging through the switch left the input 20 mV short 0.25 ns after a 200 mV step. In the front end without switches the two nets are the same, and the deck drives each once. The sources' resistances are about the TIA's and rx_ref's own output impedance near 1 GHz at tt (an `.ac` of the steps deck gave 160 to 180 ohm at the TIA output and 320 ohm at `ref`). An operating point first moves each source by what its net lacks against the corner's `ref`, because the park devices draw a nearly constant current.
- SA a decides on cka and SA b on ckb 0.5 ns later, and both share the inputs. The input moves to an amplifier's next value 0.25 ns before its edge, or 0.4 ns before it when the edge before was the other amplifier's prime. The input differential is read at the amplifier's nets 40 ps before its edge, and its decision from q at the halt before its next edge.
- Each try follows a prime, a decision 100 mV the other way, about the distance of the previous bit's level in the lane. The threshold after a low decision and the one after a high decision are searched by turns, each first by a galloping search from a guess and then by bisection, until the inputs that decided low and high lie within 1 mV. The threshold is the mean of the inputs read at those two tries. The mean of the two signs is the table's value, and their largest difference over the codes is `char_hysteresis_mv`.
- The first code searched starts at 0 V with a 64 mV step. Every later code starts from the straight line through the last two codes measured, with an 8 mV step, and its second sign from the first sign's estimate plus the previous code's difference between the signs, with a 4 mV step. The first decision of each amplifier after a change of code or `cal` is not used.
- The search keeps the input between -150 and +250 mV. Below about -0.22 V at tt (inn above 1.15 V) the drawn amplifier decides high whatever the code, because both preamp outputs fall before its latch has started (see the failures below). A prime that does not give its sign is made again at the window's edge, and if the amplifier keeps its decision there, both its thresholds at that code lie beyond the edge. Such codes are printed as `below` or `above`, counted in `char_threshold_outside_codes`, and given table values along the slope of the two nearest codes measured, kept at least 1 mV a code beyond the window's edge. At tt the lane's input spans -117 to +207 mV (a long run's level plus the peak of one step), inside the window, so in the model such a code decides one way at every input, as the amplifier does.
- Codes 0, 4 ... 28 and 31 are measured and the codes between are interpolated. Codes 2, 14, 18 and 30 are measured as well, and `char_threshold_interpolation_mv` is the largest difference between the interpolated and the measured threshold there, over both amplifiers and the check codes that lie inside the window with both of their neighbours.
- With `cal` high the same search runs at codes 0, 4 ... 28, 31 and 18. With `cal` high the equaliser joins the inputs, so the source moves about ten times as far as the amplifier's input, and only codes near the crossing of zero stay inside the window. Code 18 lies at that crossing with the PMOS trim. rx_sa's `cal` pin turns its half-unit trim step off, and in the front end `cal` also moves its switches (or, in the front end without switches, turns on the equaliser). The shift is the mean of both signs with `cal` high less that in use, interpolated between the codes and held beyond the first and last code inside the window in both modes, and the calibration-mode table is the in-use table plus the shift.
- The decision time is taken at trim 16 after the search, from the clock crossing vdd/2 to q crossing vdd/2, with the input 1, 2 and 3 mV beyond the bound of the bracket (above the threshold after a low prime for a rising decision, below the one after a high prime for a falling one). The least of those inputs at which the amplifier decided that way gives the time, and `char_decision_overdrive_mv` is the largest such input over both amplifiers and directions. The worst time of the four is kept. The drawn amplifier's threshold moves by about 1 mV with the decisions before the last, so a fixed 1 mV did not always decide. `sa_min_input` is the 1 mV resolution budget.
- The search runs in a forked child process, so that its CPU is counted with the other simulations' and libngspice's state and working folder stay out of the bench. The child applies the `set` lines of signoff's start-up file, which the shared library does not read, before it loads the deck.
- `noise_rms` is the output noise density at the SA input integrated by the trapezoid rule from 1 MHz to 10 GHz, the larger of the driver low and high. ngspice's own integral agrees within 0.2 %.
- The sensitivities are the changes of the mean of the rising and falling delays from the strobe deck's, divided by the step. A nominal run of the earlier sensitivity deck at tt, made once outside the bench, gave that strobe deck's delays at codes 0 and 63 within 0.02 ps, so the bench runs no nominal of its own. This was not repeated for the present decks, which are built by the same code as each other. The supply step is on the receiver's strobe supply (rx_tia, rx_limiter, rx_dline, rx_div) and on the byte load, while mux2 and the DQS driver stay at the corner's supply.

## Results

### Drawn sense amplifiers

Extracted rx_frontend of main at 86fbfd7 (`make layout`), with this branch's characterisation, from `signoff sim signoff/batwire.toml model --corner tt_25C_1v80`, `--corner ss_105C_1v71` and `--corner ff_m10C_1v89` on commit 56899c8. The run at tt outside the bench in the CPU table below gave the same tables to the last digit. The schematic column is the rx_sa schematic's earlier table at tt, from `signoff sim signoff/batwire.toml model --corner tt_25C_1v80` on 86fbfd7, measured at codes 0, 8, 16, 24 and 31 after 500 mV decisions. Values in the in-use rows are the mean of both signs of the decision before, in mV, and "below" marks a code whose threshold lies under the -150 mV edge of the window.

| Code | Schematic tt | SA a tt | SA b tt | SA a ss | SA b ss | SA a ff | SA b ff |
|---|---|---|---|---|---|---|---|
| 0 | -340.1 | below | below | below | below | below | below |
| 4 | | below | below | below | below | below | below |
| 8 | -125.2 | below | below | below | below | below | below |
| 12 | | -48.4 | -48.0 | below | below | -62.8 | -59.0 |
| 14 (check) | | -21.9 | -21.3 | below | below | -29.0 | -25.8 |
| 16 | 6.8 | 3.1 | 2.8 | below | below | 4.1 | 5.0 |
| 20 | | 47.3 | 46.8 | below | below | 60.2 | 60.2 |
| 24 | 103.6 | 86.3 | 87.0 | 51.3 | 49.3 | 109.1 | 109.2 |
| 28 | | 122.4 | 122.2 | 83.7 | 81.5 | 150.4 | 151.1 |
| 30 (check) | | 139.1 | 139.3 | 96.4 | 96.9 | 169.8 | 169.8 |
| 31 | 175.5 | 147.3 | 147.4 | 103.3 | 103.8 | 179.2 | 179.1 |
| `cal` high less in use, code 16 | -7.4 | -6.7 | -6.1 | -1.7 | -1.5 | -8.0 | -7.4 |
| `cal` high less in use, code 31 | -2.7 | -10.5 | -10.9 | 0.0 | -2.2 | -20.4 | -21.1 |

| Figure | tt | ss | ff |
|---|---|---|---|
| `char_threshold_interpolation_mv` | 1.26 | 0.51 | 1.14 |
| `char_hysteresis_mv` | 12.4 | 82.3 | 2.5 |
| `char_threshold_outside_codes` (of 24) | 8 | 16 | 8 |
| `char_decision_ps`, at `char_decision_overdrive_mv`, code `char_decision_code` | 522.7 at 2 mV, 16 | 639.5 at 3 mV, 24 | 385.9 at 1 mV, 16 |
| `char_sa_decisions` (clock edges of the search) | 956 | 875 | 985 |

The two drawn amplifiers agree within 4 mV at every code inside the window. At tt they step about 12 mV a code between codes 12 and 20, where the schematic stepped 16.5 and 12.1 mV a code on either side of code 16. At ss their thresholds after a 100 mV decision each way lie 82 mV apart at code 24, and codes up to 20 have at least one of them below the window, so the table's mean holds little of the amplifier there. At ss the shift with `cal` high is measured at codes 24, 28 and 31 only and held below code 24, so its row at code 16 repeats code 24's. Check code 2 lay below the window at every corner, so the interpolation was checked at codes 14 and 30, and at ss at code 30 alone. The largest error at tt was at code 14, where the curve bends most among the codes inside the window. Codes 8 apart would have missed code 20 by 2.4 mV at tt (47.3 mV measured against 44.7 between codes 16 and 24), so the codes stay 4 apart.

### Lane against the model

| Lane run on this branch | tt | ss | ff |
|---|---|---|---|
| Trained code, `half`, trims a and b | 15, 1, 18, 18 | 27, 0, 25, 25 | 18, 1, 17, 17 |
| Model eye / transistor eye (mV) | 161.82 / 164.29 | 154.01 / 139.29 | 186.75 / 180.11 |
| `model_eye_error_pct` (on main before: 1.7, 5.1, 3.8) | 1.5 | 10.6 | 3.7 |
| Bit errors, bits compared | 0, 136 | 136, 0 (no word framed) | 3, 136 |
| Strobe from the transistor eye's centre (ps) | 1.7 | -59.5 | -5.4 |
| `cpu_seconds` | 585.8 | 535.1 | 672.2 |

`signoff sim signoff/batwire.toml lane --corner tt_25C_1v80` on commit 6008ee8, and `--corner ss_105C_1v71` and `--corner ff_m10C_1v89` on commit 56899c8. At ss the lane framed no word on main before as well, and at ff it erred on 7 of 136 bits there (the pending prbs_every_corner row). The model's eye error there doubled, with the strobe trained 59.5 ps before the transistor eye's centre, and it stays within the 20 % of the row but above our 10 % aim.

### CPU

The same characterisation of tt run twice side by side outside the bench, from the code of 86fbfd7 and of this branch, with each part's CPU (this process and its children) taken around its call. Runs through signoff while other benches ran moved each part by up to 50 % (the strobe deck 66 to 93 s, the steps 26 to 55 s), so only runs made together are compared.

| Part | 86fbfd7 (s) | This branch (s) | What changed |
|---|---|---|---|
| steps | 115.1 | 32.7 | parallel devices merged; events 6 ns apart and responses 5 ns long |
| loads | 13.6 | 4.8 | parallel devices merged |
| launch | 8.8 | 7.6 | none |
| strobe | 77.2 | 59.8 | codes 8 apart, and 0, 32 and 63 with `half` |
| sensitivity | 36.3 | 32.4 | none |
| thresholds | 109.3 | 101.6 | schematic rx_sa (15 amplifiers, 5 codes) against both drawn amplifiers (12 codes, 9 with `cal` high) |
| noise | 3.2 | 1.4 | parallel devices merged |
| wake | 4.6 | 2.0 | parallel devices merged |
| all | 368.1 | 242.4 | |

Through signoff on this branch the characterisation took 260.8 CPU s at tt in the model bench (281.4 s for the bench) and 231.5 s in the lane (585.8 s for the lane), 229.2 s at ss (model bench 253.7 s) and 240.1 s at ff (model bench 265.7 s). On main at 86fbfd7 it took 477.1 s at tt (model bench 511.1 s). Every figure of corner.json other than the thresholds, the decision time and the delays between measured codes came out the same to the last printed digit or within 7 uV, and the delays at the codes no longer measured moved by up to 1.7 ps (4.6 ps with `half`).


Schematic, on the blocks of main at e9cc126. The tt column is from `signoff sim signoff/batwire.toml lane --corner tt_25C_1v80`, whose corner file is batwire/data/tt_25C_1v80.json. The ss column is from the same code, header and netlist run outside the bench with signoff's start-up file, through `batwire.characterise.main`. No ff run was made on these blocks.

| Figure | tt, 1.80 V, 25 C | ss, 1.71 V, 105 C |
|---|---|---|
| `level_low` / `level_high` (mV) | -74.7 / 98.9 | -79.6 / 100.8 |
| cka / ckb load (fF) | 55.4 / 50.9 | 55.3 / 50.8 |
| DQS launch after the data centres, rising / falling (ps) | -0.6 / 0.6 | 2.6 / -2.5 |
| Same-direction delay, code 0 / 63 (ps) | 2650 / 3474 | 3353 / 4591 |
| Rising less falling delay, worst code (ps) | 5.4 | 13.8 |
| Largest step, normal mode (ps) | 14.5 | 21.3 |
| Same-direction delay with `half`, code 0 / 63 (ps) | 3133 / 6271 | 3825 / 8629 |
| Threshold at trim 0 / 16 / 31 (mV) | -348.0 / -0.5 / 168.5 | -303.7 / -1.1 / 153.8 |
| Decision time at 1 mV (ps) | 270 | 363 |
| `noise_rms` (uV) | 533 | 621 |
| Supply sensitivity, code 0 / 63 (ps per 10 mV) | -18.6 / -28.9 | -27.0 / -43.7 |
| Temperature sensitivity, code 0 / 63 (ps per 10 K) | 5.0 / 9.1 | 0.5 / 4.7 |
| `char_cpu_seconds` | 291 | 251 |

The CPU time is that of the characterisation's ngspice runs, with the machine shared by several benches. Both runs exceed the 180 s that the characterisation may take at ss. The steps (54 to 60 s), the strobe deck (87 to 116 s) and the threshold search (47 to 57 s) take most of it. The earlier decks took 159 s at ss. The steps now run mux8's clocks for 130 ns, the strobe slots are 7 ns and 12 ns long so that the slowest delays fit, and the threshold search spans ±500 mV for the new rx_sa.

The lane bench compares the model with the transistor lane at the codes that the logic trains on the model. The lane's cka edges are read from its waveforms on the grid of the DQ driver-input edges, and the model's from its delay tables at the trained code.

| Lane run | tt, earlier characterisation, main at 6e32733 | tt, present characterisation, main at a302b67 | tt, present characterisation, main at e9cc126 | ss, present characterisation, main at e9cc126 |
|---|---|---|---|---|
| Trained code, `half` | 21, 0 | 25, 0 | 15, 1 | 31, 0 |
| Model eye / transistor eye (mV) | 139.7 / 104.7 | 158.2 / 162.5 | 157.0 / 159.0 | 155.0 / 163.9 |
| `model_eye_error_pct` | 33.5 | 2.7 | 1.3 | 5.4 |
| Strobe from the transistor eye's centre (ps) | -109.5 | -18.5 | -22.9 | -20.4 |
| cka rising on the DQ grid, model / lane (ps) | +48.2 / -18.4 | +42.9 / +33.1 | +26.5 / +22.5 | +166.7 / +161.5 |
| cka falling on the DQ grid, model / lane (ps) | +28.2 / -33.6 | +34.8 / +28.8 | +24.3 / +29.1 | +155.3 / +149.8 |

With `half` set at 2 Gb/s the model's edges sit one UI off (see the polarity section), which the phase on the grid does not show. The ff lane was not run on this code. The ss lane run printed `char_cpu_seconds` = 216, against 251 for the ss column above.

Findings for the blocks, none of them a change made here:

- At ss a decision 500 mV high moves the next rx_sa threshold by up to 28 mV against a decision 500 mV low, where the earlier rx_sa showed 3.9 mV.
- The supply sensitivity of the strobe path is 3 to 7 times the 6 ps per 10 mV that the architecture estimates for an inverter chain. The step moves rx_tia, rx_limiter and rx_div as well as rx_dline.
- At tt the logic trains the 2 Gb/s lane with `half` set on the present rx_dline.

### Calibration-mode thresholds

Schematic, from `signoff sim signoff/batwire.toml model --corner tt_25C_1v80` at commit 2976145 (main at 68c55d8 with the calibration-mode SAs). `char_cpu_seconds` was 274.1, of which the threshold deck took about 86 s. Totals vary between runs by more than the addition (300 to 390 s in the last CI run, without these SAs), so the 37 s of two runs through a scratch configuration (87 s against 50 s for that threshold deck alone) is the better figure. These tables came from the rx_sa schematic, and the drawn amplifiers' tables above replace them.

| Trim code | In use (mV) | `cal` high (mV) | Shift (mV) |
|---|---|---|---|
| 0 | -350.4 | -369.8 | -19.4 |
| 8 | -129.9 | -138.6 | -8.7 |
| 16 | 4.2 | -0.6 | -4.8 |
| 24 | 102.1 | 99.3 | -2.8 |
| 31 | 174.5 | 172.8 | -1.7 |

The half unit moves the threshold by about 0.3 of the mean step near code 16 (16.8 mV a code from 8 to 16 and 12.2 mV from 16 to 24), not by half a step, and by less at the high codes. The residual after calibration is therefore not centred. The logic bench's calibration case on this corner file gave -9.8 to +5.8 mV (see doc/notes/model.md).

## Strobe path polarity

The strobe path from the DQS driver input to cka inverts. The marker's long low phase at the DQS input comes out of rx_dline as a long high phase at every corner run. The inversion is that of rx_tia. rx_dline keeps the polarity by design, so rx_limiter keeps it too. The boundary between the link model and the logic assumes that cka rises after a rising DQS edge. Because the corner data gives same-direction delays, the model's cka edges land at the right times at the rate at which each mode was characterised. With `half` set at 2 Gb/s (the rescan), the model's edges are off by one UI, which moves bits between SA a and SA b but not the sampling phase.

## Failures met

### Model strobe late against the lane

- Case: the lane bench at tt on the blocks of main at 6e32733 gave an eye of 104.7 mV at the trained strobe (code 21) against the model's 139.7 mV (`model_eye_error_pct` 33.5), with the strobe 109.5 ps before the transistor eye's centre. On the grid of the DQ driver-input edges the lane's cka rose at -18.4 ps and fell at -33.6 ps, where the model's delay tables put them at +48.2 ps and +28.2 ps.
- Cause: the strobe deck launched DQS from a source through 100 ohm and loaded cka and ckb with 120 fF and 60 fF. The lane launches DQS from mux2 and loads cka and ckb with rx_frontend, rx_div and rx_demux, which take the charge of 55.4 fF and 50.9 fF at tt. With the blocks of main at a302b67 and code 21, the earlier deck put cka at +22.6 ps and +10.2 ps on the grid, the present deck at -14.3 ps and -23.1 ps, and the lane at -27.3 ps and -31.3 ps. How the 37 ps split between the launch and the load was not measured through signoff's start-up file (see below). The data launch is not a cause: mux8 in place of the source moved the mean half-swing crossing of the steps by 5 ps at tt (279.9 ps and 285.0 ps).
- Fix: the steps deck sends the victim through mux8, the strobe deck launches DQS from mux2, the launch deck measures the DQS edges against the DQ data centres and adds that offset to the delays, and cka and ckb carry the charge-equivalent loads measured at the corner. No figure is taken from the lane. The comparison after the fix is in the results.

### Scratch runs without the start-up file

- Case: the decks run outside the bench with the corner's header and netlist gave steps 55 ps slower than the same decks run by the bench, and a BSIM fatal error at ff for an nfet of rx_frontend with `nf=2`.
- Cause: signoff runs ngspice with a start-up file that sets `ngbehavior=hsa`, which changes how multi-finger devices are binned and scaled. The runs outside the bench had none.
- Fix: a run outside the bench sets `SPICE_USERINIT_DIR` to a copy of that file. The figures of the earlier such runs were dropped, including a split of the strobe error between launch and load.

### Strobe delays a whole period off

- Case: the first strobe run paired the k-th cka edge with the k-th DQS edge. At tt the rising delay came out 2619 ps and the falling 1544 ps at code 0.
- Cause: the limiter drops or adds an edge while its coupling settles at start-up, and the path inverts, so the edges of one direction were a period off and the pairing was meaningless.
- Fix: edges are paired by counting from a missing DQS pulse, the polarity is read from the same marker, and the marker lies 6 ns into each warm-up, where the limiter has started at ss.

### Marker lost after a code jump

- Case: the sensitivity deck first stepped one line from code 0 to code 63 and placed a marker after the jump. At ss the code 63 delays drifted by up to 10 ps/ns and the temperature sensitivity at code 63 read 55 ps per 10 K.
- Cause: the jump swallows the pulses in flight, and the limiter was not settled 16 ns later.
- Fix: the code ramps by 4 codes a ns from 0 to 63 within each run, as it steps in the strobe deck. The half-mode codes of the strobe deck, 16 apart, are reached by the same ramp.

### Second delay line on the limiter

- Case: a sensitivity deck with two rx_dline on the limiter, at codes 0 and 63, gave three cka edges in 18 ns from the code 63 line at ss.
- Cause: at ss the strobe path turns its 500 ps DQS pulse into a cka pulse about 180 ps wide at code 63 (rise and fall delays 320 ps apart), and the ninth input on the limiter narrows it until the line swallows it.
- Fix: one line, as in the byte. A run that holds code 63 from the operating point also loses the strobe at ss until the limiter settles, so the sensitivity runs ramp the code after the same warm-up as the strobe deck. The narrow pulse itself is a finding for the strobe path.

### Limiter settling biases the low codes

- Case: with a warm-up of 12 ns the code 0 delay at ss still moved by 2 to 3 ps/ns inside its slot.
- Cause: the AC-coupled slicer of rx_limiter settles over several of its 5 ns time constants after the strobe starts.
- Fix: a 20 ns warm-up. The delay at ss still moves by about 1 ps/ns in the code 0 slot, so low codes at ss can be a few ps short.

### Decision time at the wrong threshold

- Case: the first decision-time run found no decision at all.
- Cause: the run used the threshold of the last searched code (31) instead of code 16, so every input lay on one side.
- Fix: the code 16 threshold is kept under its own name and the run uses it.

### Noise analysis aborted

- Case: `.noise` stopped with "ac input not found".
- Cause: the victim's input source had no AC value, and the second analysis was read from the first analysis's plots.
- Fix: the source is `dc 0 ac 1`, and each analysis is read from its own plots (noise1 and noise2, then noise3 and noise4).

### Drawn amplifiers searched side by side

- Case: the first search on the drawn block ran 33 extracted front ends side by side (12 codes with each sign of prime, 9 codes with `cal` high), one bisection step a 2.1 ns transient. At tt it had used 830 CPU s and was stopped unfinished. Five front ends took 73 s for 12 transients.
- Cause: each front end was 6830 circuit equations, and the front ends decided at slightly different instants, so the step control followed every one of them.
- Fix: the merge of parallel devices, one front end whose run halts before every clock edge while the search sets the next input, and starting points predicted from the codes already measured. The search made 975 decisions of each amplifier's edges in 95.5 CPU s at tt.

### No code inside the window with cal high

- Case: the lane at ff on commit d802f29 stopped with "SA a has no code inside the window in both modes". With `cal` high every threshold lay below -150 mV up to code 16 and above +250 mV from code 20, in source terms.
- Cause: the equaliser joins `tia` and `ref` while `cal` is high, so the source moves about ten times as far as the amplifier's input. The PMOS trim's larger step put the crossing of zero between codes 16 and 20.
- Fix: code 18 is measured in use and with `cal` high as well, and the lane at ff then ran (0 errors in 136).

### Drawn amplifier stuck high at large negative inputs

- Case: at tt both drawn amplifiers decided high at codes 0 to 8 for every input tried down to -0.9 V. At codes 12 and 16 they decided low down to -0.2 V and high again at -0.25 V. At ss, after a decision 100 mV high, they decided high at -0.17 V at codes 16 and 20.
- Cause: with inn above about 1.15 V at tt (at ss, after a decision 100 mV high, already at 1.09 V) both preamp outputs fall within about 200 ps, before the latch has picked up their difference (latp and latn at 0.70 and 0.69 V 200 ps after the edge at code 16 and -0.3 V), and the latch then resolves high.
- Fix: the search keeps the input between -150 and +250 mV and closes a code as beyond the window when a prime at the edge does not give its sign. This is a finding for the drawn sense amplifier, not a change made here: at tt it decides high at every input in the window at codes 0 to 8, so its threshold there lies below -150 mV or does not exist, and the codes between 8 and 12 are interpolated across a step of more than 100 mV.

### Input settling behind the series switch

- Case: with only the amplifier inputs driven, the input read 0.25 ns after a 200 mV step was 178.7 mV at SA a's edge and 195.9 mV at SA b's edge 0.5 ns later.
- Cause: the data switch (2.6 kohm at tt) joins the amplifier input to the parked TIA's output, whose capacitance charged through it.
- Fix: the TIA output and `ref` are driven from the same sources as the amplifier inputs, which gave 198.4 mV at SA a's edge. A try that follows the other amplifier's prime gets its input 0.4 ns before its edge.

### Threshold set by the size of the decision before

- Case: with each try following the previous try instead of a prime, SA a at code 16 and tt had thresholds of 6.2 mV after a low decision and 5.5 mV after a high one. With a 100 mV prime they were 7.0 and -2.7 mV. A decision 1 mV above the threshold found with a 100 mV prime, made after a 100 mV prime, came out low.
- Cause: the drawn amplifier's threshold depends on the size of the decision before, and by about a millivolt on the decisions before that.
- Fix: every try follows a 100 mV prime, about the distance of the previous bit's level in the lane, the search closes at 1 mV, and the decision time is taken at the least of 1, 2 and 3 mV beyond the bracket that decides.

### No threshold at the middle code at ss

- Case: the model bench at ss stopped with "SA a has no threshold inside the search window at code 16".
- Cause: at ss the drawn amplifiers' thresholds at code 16 lie near -130 mV after a low decision, and lower after a high one, at the bottom of the window.
- Fix: the decision time is taken at the code whose thresholds lie nearest zero with every threshold inside the window.

### Threshold search over budget

- Case: the first threshold deck, two SAs searched at five codes one after another with both prior decisions, took 48 CPU s at tt.
- Fix: the SAs of all codes are searched side by side in the same 12 transients.

### Thresholds moved by the clock load

- Case: with the five calibration-mode SAs and five more for the other decision sign on the same clock source as the in-use SAs, the threshold at trim 0 at tt moved from -319.3 to -398.8 mV, the hysteresis rose from 9.9 to 37.4 mV, and the deck took 167 CPU s instead of 50.
- Cause: one source through 100 ohm drove twenty SA clock pins, so the clock edge slowed. The thresholds at the low codes depend strongly on that edge.
- Fix: every group of five SAs has its own source through 200 ohm, and the calibration-mode SAs follow a low decision only. How far the lane's own cka edge moves the thresholds at the low codes was not measured.

### No decision at 1 mV at ff

- Case: with thresholds searched after a low decision only, the ff run found no low decision 1 mV below the threshold after a high one.
- Cause: at ff a high decision lowers the next threshold by 1.6 mV, so the input was still above it.
- Fix: every code is searched after a low and after a high decision, and the two results are averaged.
