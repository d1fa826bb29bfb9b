# The lane on the drawn front end

rx_frontend is drawn by layout/rx_frontend.tcl (DRC clean in the kit's KLayout deck and in Magic's full rules, LVS matched), and signoff/batwire.toml simulates it from Magic's extraction (capacitance only) wherever a bench instantiates it: the lane, the characterisation behind the model and the lane, and satrim. The strobe path's rx_tia, rx_limiter, rx_dline and the rest stay schematic. The drawn block is 79.83 x 70.17 um (5,601.7 um2), with two compact rx_sa of 36.2 x 41.245 um, the TIA, rx_ref and the equaliser, and no switch between the TIA output and the amplifiers. The wiring of each net is in the layout notes of the top cell and of the sense amplifier.

## Present drawing

Each run is `signoff sim signoff/batwire.toml lane --corner NAME` on commit d802f29, one process a corner, on the extraction and with `--schematic` on the schematic rx_frontend (which carries no wire loads). Bits are compared one by one over 136 bits of PRBS7 with both neighbours switching. The eye is the worse of the two amplifiers' eyes at their own strobe edges. The CPU figures come from a machine with 7 to 12 runs on 8 cores.

| Corner | Netlist | Bit errors (compared) | Eye, worse SA (mV) | Eye SA a / SA b (mV) | Model error (%) | Energy (pJ/bit) | Lane CPU (s) |
|---|---|---|---|---|---|---|---|
| tt_25C_1v80 | extracted | 0 (136) | 159.64 | 159.64 / 168.78 | 2.9 | 6.94 | 984.5 |
| tt_25C_1v80 | schematic | 0 (136) | 159.65 | | 3.3 | 6.69 | 1177.6 |
| ss_105C_1v71 | extracted | 0 (136) | 155.06 | 177.54 / 155.06 | 0.5 | 5.55 | 926.0 |
| ss_105C_1v71 | schematic | 0 (136) | 148.62 | | 0.9 | 5.37 | 1076.3 |
| ff_m10C_1v89 | extracted | 0 (136) | 182.03 | 186.25 / 182.03 | 2.0 | 9.72 | 1283.0 |
| ff_m10C_1v89 | schematic | 0 (136) | 181.43 | | 2.4 | 9.46 | 1199.8 |

The extracted eye lies within 0.0, 4.3 and 0.3 % of the schematic's at tt, ss and ff. At the crossings (`python3 -m batwire.crossed --changed`, runs/crossed/) the lane on the extraction is error-free at ss, -10 C, 1.71 V (eye 155.5 mV) and at ff, 105 C, 1.71 V (132 mV), and misses only the duty-cycle budget at cka at the first (-38.8 ps, signoff/pending).

The model bench's characterisation of the extraction at ff first stopped the lane with "SA a has no code inside the window in both modes" (failures below).

## Failures met with the present drawing

- Case: at ff the characterisation found every threshold with `cal` high beyond its search window (below -150 mV up to code 16 and above +250 mV from code 20), so no code gave the shift between the two modes. Cause: with `cal` high the equaliser joins `tia` and `ref`, and the source must move about ten times as far as the amplifier's input, so only codes close to the crossing of zero stay inside the window in source terms. The PMOS trim's larger step moved that crossing between codes 16 and 20. Fix: code 18 is measured in use and with `cal` high as well (doc/notes/characterisation.md).

## Earlier drawings

The runs below were made on the first drawings, before the compact rx_sa and the equaliser. That block was 144.8 x 149.1 um (21,600 um2) with 2,330 fF of extracted wiring capacitance.

| Net | Extracted wiring (fF) |
|---|---|
| pad | 45.3 |
| tia (TIA output) | 56.7 |
| tia_sense, ref_sense | 34.1, 39.3 |
| ref | 35.3 |
| cka, ckb (each SA's clock pin and its buffer) | 28.9, 30.0 |
| dip, din of each SA | 33.0, 32.7 |
| latp, latn of each SA | 29.0, 30.8 |

These nets carried 1 to 5 fF of estimated wire load in the schematic.

### Runs and results

Each run below is `signoff sim signoff/batwire.toml lane --corner NAME` on the extracted front end, one corner a process. Bits are compared one by one over 136 bits of PRBS7.

| Run | Corner | Bit errors (compared) | Eye at the SA input (mV) | Model error (%) | Energy (pJ/bit) | Lane CPU (s) |
|---|---|---|---|---|---|---|
| 1. First drawn rx_sa, rx_dline's half-size ckb driver | tt | 77 (136) | 139.9 | 14.7 | 7.18 | 879 |
| 2. First drawn rx_sa, ckb driver as strong as cka (kept) | tt | 0 (136) | 141.1 | 14.0 | 7.29 | 808 |
| 2. | ss | no word framed (0 compared) | 129.0 | 24.5 | 5.74 | 929 |
| 2. | ff | 2 (136) | 177.8 | 4.9 | 10.45 | 1052 |
| 3. rx_sa resized for its wiring, strong ckb driver | tt | 71 (136) | 136.1 | 18.6 | 7.61 | 812 |
| 3. | ss | 10 (136) | 125.2 | 29.8 | 6.32 | 741 |
| 4. rx_sa resized, both rx_dline output drivers doubled | tt | no word framed (0 compared) | 136.9 | 18.6 | 7.78 | 1006 |
| 5. First drawn rx_sa, strong ckb driver, low-threshold calibration switches (kept; CI run of bb51427) | tt | 0 (136) | 163.8 | 1.6 | 7.29 | 859 |
| 5. | ss | no word framed (0 compared) | 152.9 | 2.2 | 5.73 | 807 |
| 5. | ff | 7 (136) | 180.1 | 4.0 | 10.02 | 912 |

The schematic lane of the last release gave 0 errors at every corner with eyes of 159.0, 163.9 and 178.2 mV.

- In run 1 the four odd demultiplexer outputs, which come from SA b, stayed high. ckb rose in 280 to 300 ps (10 to 90 %) against 145 ps on cka, because rx_dline drove ckb with a half-size inverter sized for 60 fF. rx_dline now drives ckb as strongly as cka.
- In run 3 every demultiplexer output stayed high at tt, with the SA inputs ±50 to ±165 mV apart at the strobe. The resized amplifier (doc/notes/sa.md) holds 1 mV decisions in its own bench with 40 ps clock edges, and its clock pin load grew from about 75 to 113 fF, so the clock edge in the lane was 190 ps. Run 4 sped the edges to 95 to 120 ps, and SA a then decided mostly high while SA b followed the data, so the clock edge alone does not explain it.
- We kept the first drawn sizing with the strong ckb driver and low-threshold NMOS in the calibration switches (run 5). The switches lifted the eye at tt from 141 to 164 mV and at ss from 129 to 153 mV, and brought the model within 1.6 to 4 % of the lane, but the lane still frames no word at ss, and at ff it errs on 7 bits where run 2 erred on 2.

### Causes found then

- The calibration switches were far weaker than their old comment in spice/rx_frontend.sp said. With both ends near 0.97 V, body effect leaves each transmission gate barely on: 2.6 kohm at tt and at ss, 23 kohm at ss and -10 C (doc/notes/frontend_decision.md). The SA inputs then settle through a few hundred ps at tt and ss, which costs eye (141 against 159 mV at tt) and lets each SA's kickback linger until the other samples.
- The kept rx_sa has 5 mV of hysteresis at tt and 44 mV at ss on its extraction (doc/notes/layout_sa.md), because the reset phase no longer restores dip and din, so at ss a decision carries into the next.
- The model takes its SA thresholds from the schematic rx_sa, so its training codes miss the extracted block's systematic offset (-9 mV at code 16 at tt), and its eye misses the lane's by 14 to 24.5 %.

### Not done then

- Wider or bootstrapped switches and a compact rx_sa drawn with straps over its devices were not tried. Both change the drawn switch cell and the sense amplifier.
- The lane was not run at the crossed corners on the extracted block.
