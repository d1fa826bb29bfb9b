# Signalling pair design notes

The pair is tx_driver (Cc of 169 fF in parallel with an nfet_01v8_lvt Rs of about 1.05 kohm), the channel, and rx_tia with rx_ref at the far end. The Cc and Rs sweep is in runs/sweep. Every figure here is from the schematic, from our own benches, and below the results we keep the versions that did not work.

## Front end

rx_tia is a self-biased inverter with resistive feedback. A one on the pad draws current into its input, so out falls below ref, and a zero pulls current out of it, so out rises. The sense amplifier sees a one as inp below inn when inp is out and inn is ref. With `en` low the supply switch and the feedback switch are off, the output is parked low, and the pad sees gates and junctions only.

| Device | Size | Reason |
|---|---|---|
| xhead (pfet_01v8) | 112 / 0.15 um, 32 fingers | supply switch, 76 mV at ff and 2.6 mA |
| xdegen0..3 (res_high_po) | 2.85 / 0.5 um each, about 43 ohm together | idle current at ff 2.6 mA instead of 3.6 mA |
| xp (pfet_01v8_lvt) | 80 / 0.35 um, 16 fingers | low threshold, so the stage keeps its headroom at ss and -10 C; 0.35 um is the least length of this device |
| xp2 (pfet_01v8) | 48 / 0.15 um, 8 fingers | conducts mostly when hot, and lifts the trip point by 10 to 17 mV at 105 C and hardly at -10 C |
| xn (nfet_01v8) | 56 / 0.15 um, 12 fingers of 4.67 um | sets the trip point with xp and xp2 |
| xfb (nfet_01v8_lvt) | 24 / 0.15 um, 4 fingers | feedback switch on the input side |
| xrf0..3 (res_generic_nd) | 1 / 7 um each, about 210 ohm together at tt | feedback resistance with a positive temperature coefficient (about 1.4e-3 per K) |

rx_ref is rx_tia at a quarter of its width, with the same finger widths, one of the four degeneration segments and one of the four feedback resistors. Its two long-run current stacks, eight units of the driver's Rs each behind an eighth of the driver's output device, are unchanged, so ref settles at the midpoint of the long-run levels.

## Calibration path in rx_frontend

Both sense amplifiers take `tia` and `ref` directly, `ref` on inp and `tia` on inn, because the TIA inverts. No element lies in series between the TIA output and the amplifier inputs. A transmission gate from `tia` to `ref` is on only while `cal` is high. While `cal` is high the data TIA is released: its supply head, its feedback switch and its park device are all off, and the pad is held low by the transmitter, so that nothing but gates, junctions and the equaliser hold `tia`. rx_ref stays on. With `en` low everything is off and `tia` is parked low.

rx_tia_core has a port `park` for its park device, apart from `en`, which now switches the supply head and the feedback switch only. rx_tia makes `park` from `en` with its own inverter (0.84 / 0.42 um, the size of the one inside rx_tia_core), so the strobe path and the parked TIAs behave as before.

| `en` | `cal` | `run` (rx_tia_core `en`) | `enb` (rx_tia_core `park`) | Equaliser | TIA output |
|---|---|---|---|---|---|
| 1 | 0 | 1 | 0 | off | driven by the TIA |
| 1 | 1 | 0 | 0 | on | held at `ref` by the equaliser |
| 0 | x | 0 | 1 | on only if `cal` is high | parked low |

### Devices

The drawing follows this list. Every device is the kit's, with the junction areas of spice/rx_frontend.sp, and no wiring capacitor is in the schematic.

| Device | Type | w (um) | l (um) | nf or m | Nets (d g s b) | Reason |
|---|---|---|---|---|---|---|
| xenb_p | pfet_01v8 | 0.84 | 0.15 | 1 | enb en vdd vdd | `enb` = not `en`, drives the park device and the NOR |
| xenb_n | nfet_01v8 | 0.42 | 0.15 | 1 | enb en vss vss | |
| xrun_pe | pfet_01v8 | 1.68 | 0.15 | 1 | runmid enb vdd vdd | NOR series PMOS at twice the inverter's width |
| xrun_pc | pfet_01v8 | 1.68 | 0.15 | 1 | run cal runmid vdd | |
| xrun_ne | nfet_01v8 | 0.42 | 0.15 | 1 | run enb vss vss | `run` = `en` and not `cal` |
| xrun_nc | nfet_01v8 | 0.42 | 0.15 | 1 | run cal vss vss | |
| xcalb_p | pfet_01v8 | 0.84 | 0.15 | 1 | calb cal vdd vdd | gate of the equaliser's PMOS |
| xcalb_n | nfet_01v8 | 0.42 | 0.15 | 1 | calb cal vss vss | |
| xeq_n | nfet_01v8_lvt | 30 | 0.15 | nf = 6 | tia cal ref vss | equaliser, drain fingers on `tia` |
| xeq_p | pfet_01v8_lvt | 30 | 0.35 | nf = 6 | tia calb ref vdd | equaliser, drain fingers on `tia` |
| xtia | rx_tia_core | | | | pad tia run enb vdd vss tia_top tia_degen tia_fbmid | ports in out en park vdd vss top degen fbmid |
| xref | rx_ref | | | | ref en vdd vss | unchanged |
| xsaa | rx_sa | | | | ref tia cka cal ta0..ta4 qa qa_bar vdd vss | inp = `ref`, inn = `tia` |
| xsab | rx_sa | | | | ref tia ckb cal tb0..tb4 qb qb_bar vdd vss | as xsaa on `ckb` |

The transmission gates xdata, xcal and xmatch, the net `tia_sense` and the net `ref_sense` of the first drawing are gone. The probes of every bench are now `xfe.tia` and `xfe.ref`, so the drawing must label those two nets in its top cell.

## Results at the corners and crossings

benches/pair_prbs.sp sends 256 zeros, an isolated one, 8 zeros, 256 ones, an isolated zero, 8 ones and three periods of PRBS7 at 2 Gb/s through a kit inverter, tx_driver, the channel and rx_tia, with rx_ref beside it. Both neighbours run their own PRBS7 through their own driver into their own TIA, and both pads carry the parked blocks. The deck is run from benches/ and writes build/pair_prbs.txt, which `python3 -m batwire.sweep --pair build/pair_prbs.txt --vdd V` reads. The eye is taken over the last 254 bits at the best phase, and the long-run levels are averaged over the last 32 bits of each run. The channel takes the corner's route scales through `route_rscale` and `route_cscale`.

For each corner a copy of the deck had its `.lib`, `.temp` and `.param` lines replaced by the kit's continuous-model includes for the fet, res and cap corners, as signoff composes a corner. The copies were run with ngspice 45 on one thread, two at a time, with the start-up settings that batwire.sweep writes (`ngbehavior=hsa`, `ng_nomodcheck`). These reproduce the crossed-corner figures of the previous front end to 0.1 mV. The deck run as committed from benches/ without those settings gives at tt an eye of 143.7 mV, a midpoint of 908.6 mV, ref at 920.7 mV and 1.725 mA in rx_tia. The table is from the final rx_tia and rx_ref. The out column is the average of out over the last 254 bits, taken from the same wrdata file, which is the common mode that the sense amplifier sees.

| Corner | Long-run out, zeros / ones (mV) | Midpoint (mV) | ref (mV) | ref - midpoint (mV) | out (mV) | Eye (mV) | Isolated one / zero, ref - out (mV) | rx_tia (mA) | rx_ref (mA) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_25C_1v80 | 1003.0 / 829.2 | 916.1 | 928.3 | 12.2 | 907.7 | 147.5 | 212.6 / -142.9 | 1.673 | 0.430 | 60 |
| ss_105C_1v71 | 1000.4 / 820.5 | 910.4 | 921.2 | 10.8 | 899.3 | 97.8 | 178.3 / -107.6 | 1.270 | 0.322 | 67 |
| ff_m10C_1v89 | 991.9 / 801.1 | 896.5 | 908.1 | 11.6 | 890.7 | 189.7 | 166.6 / -125.2 | 2.658 | 0.691 | 89 |
| ss_m10C_1v71 | 1000.0 / 821.4 | 910.7 | 936.5 | 25.8 | 896.6 | 119.1 | 224.4 / -68.1 | 0.856 | 0.217 | 68 |
| ff_105C_1v71 | 954.7 / 806.9 | 880.8 | 888.3 | 7.6 | 874.5 | 131.6 | 163.2 / -123.4 | 2.216 | 0.566 | 90 |
| ss_105C_1v71_rclow | 993.4 / 827.0 | 910.2 | 919.7 | 9.5 | 902.4 | 96.9 | 255.4 / -151.2 | 1.333 | 0.337 | 65 |
| ff_m10C_1v89_rchigh | 1014.4 / 787.5 | 901.0 | 914.6 | 13.6 | 893.1 | 221.6 | 202.1 / -152.2 | 2.467 | 0.645 | 82 |

The crossings are ss_m10C_1v71 (ss, -10 C, 1.71 V, res and cap high, route scale 1.1), ff_105C_1v71 (ff, 105 C, 1.71 V, low, 0.9), ss_105C_1v71_rclow (ss, 105 C, 1.71 V, low, 0.9) and ff_m10C_1v89_rchigh (ff, -10 C, 1.89 V, high, 1.1).

- The eye is at least 96.9 mV at every corner and crossing, against the 80 mV of the eye row. The slow corners have the least (97.8 and 96.9 mV), and the slow and cold crossing now has 119.1 mV.
- Both isolated bits land on the right side of ref by at least 68 mV.
- The long-run midpoint stays within 880.8 to 916.1 mV, ref within 888.3 to 936.5 mV, and the average of out within 874.5 to 907.7 mV, so both SA inputs sit within 0.86 to 0.95 V.
- ref lies 7.6 to 25.8 mV above the midpoint, well inside the trim range of 90 mV. The largest offset is at ss and -10 C, where the input impedance is highest.
- rx_tia draws 2.66 mA at ff (rx_ref 0.69 mA) and 1.67 mA at tt, against 1.65 and 1.07 mA before. The lane's energy was not measured with this front end. From the supply currents at tt, the two TIAs of a bit (DQ and DQS) and rx_ref add about 1.2 pJ/bit to the lane's 5.23 pJ/bit, which gives about 6.4 pJ/bit against the 6 pJ/bit budget and the 10 pJ/bit limit.

benches/pair_parked.sp holds each parked block at a 0.8 V line and measures the enabled rx_tia's input:

| Corner | Parked rx_tia (fF) | Parked tx_driver (fF) | DC current into the parked rx_tia | Enabled rx_tia input level (V) | Enabled rx_tia input (ohm at 1.25 GHz) |
|---|---|---|---|---|---|
| tt_25C_1v80 | 163 | 19 | 48 pA | 0.848 | 66.8 |
| ss_105C_1v71 | 162 | 21 | 0.87 nA | 0.835 | 89.3 |
| ff_m10C_1v89 | 163 | 18 | 31 pA | 0.830 | 52.1 |
| ss_m10C_1v71 | 164 | 19 | 1.5 pA | 0.833 | 93.3 |
| ff_105C_1v71 | 166 | 21 | 10.5 nA | 0.823 | 78.7 |
| ss_105C_1v71_rclow | 162 | 21 | 0.87 nA | 0.840 | 84.1 |
| ff_m10C_1v89_rchigh | 163 | 18 | 31 pA | 0.823 | 56.8 |

The parked TIA shows mostly the gates of its gain stage, about 20 fF more than before because the low-threshold PMOS is 0.35 um long. Its DC current is the leakage of the off feedback switch, largest at ff and 105 C. The parked driver draws under 10 pA at every corner.

## Mismatch and wake

These figures come from the DC and AC deck described under the attempts below, which is not committed.

- With the kit's mismatch switched on, 20 fixed-seed samples put ref 4.8 to 18.3 mV above the midpoint at tt (mean 10.5 mV, standard deviation 2.9 mV) and 14.0 to 39.4 mV at ss_m10C_1v71 (mean 23.5 mV, standard deviation 5.4 mV). ref stayed within 0.927 to 0.947 V there. A 3-sigma sample at ss and -10 C would reach about 0.953 V, 3 mV above the window.
- At ss and -10 C about half of the offset of ref is the TIA's own curvature. Driven with the mean of the two long-run currents, rx_tia settles at 925 mV against a midpoint of 911 mV.
- After `en` rises, with 140 fF on each output and a driver holding a run of zeros, ref settles within 2 mV in 1.8 ns and out in 3.4 ns at ss_m10C_1v71 (1.1 and 2.2 ns at tt).

## Lane

The transistor lane was not run with this front end. `signoff sim signoff/batwire.toml lane --corner ss_105C_1v71` stops before the transistor run with an ImportError, because the model's characterisation (batwire.characterise) is not in this branch. The limiter and strobe-path benches were not rerun either, and the DQS waveform at the limiter input has changed with rx_tia.

## Versions that did not work

The attempts below were compared with a DC and AC deck that is not committed. It holds the driver at a long run of each value through the channel into rx_tia, beside rx_ref and an idle rx_tia, at each corner. Its long-run levels agree with pair_prbs to 0.1 mV, because they are DC.

### Starved inverter at the slow and cold crossing

The crossed-corner run (pair_prbs and pair_parked at the four crossings through signoff sim, with the previous front end) gave at ss_m10C_1v71 an eye of 18.9 mV over 254 bits, centred 36.7 mV from ref, and an isolated zero after 256 ones that landed 20.6 mV on the wrong side of ref. rx_tia drew 0.41 mA and its input impedance at 1.25 GHz was 156 ohm. At ss_105C_1v71_rclow the long-run midpoint was 971.6 mV, above 950 mV.

- Cause: the gain stage was a standard PMOS over a standard NMOS. With both thresholds high at ss and -10 C, 1.71 V left too little headroom, and the stage idled at 0.27 mA against 1.00 mA at tt. A long run of zeros draws about 0.6 mA from the input there, more than the idle current. The lvt feedback device had its source near 0.8 V, so body effect took most of its gate drive at ss. Its resistance ran from 174 ohm at ff to 855 ohm at ss and 105 C, which lifted the zero level to 1161 mV at ss_105C_1v71_rclow.
- Fix: the pull-up is mostly a pfet_01v8_lvt, the feedback is an n-diffusion resistor behind a wide lvt switch, and rx_ref follows both. The idle current at ss and -10 C is 0.78 mA and the input impedance 93 ohm.

### Both thresholds low

With pfet_01v8_lvt and nfet_01v8_lvt in the gain stage, the idle current at ss and -10 C rose to 1.16 mA. The trip point then fell to 0.729 V at ff_105C_1v71 against 0.782 V at ss_m10C_1v71, and ref reached only 0.775 V there. The idle current at ff was 3.2 mA.

- Cause: at ff the lvt NMOS gains more on the lvt PMOS than at ss, so the trip point moves with process by about 50 mV.
- Fix: a standard NMOS, and a standard PMOS beside the lvt PMOS. The trip point then spans 0.823 to 0.848 V over the seven corners. Without the standard PMOS, ref at ff_105C_1v71 falls from 888 to 871 mV.

### Feedback switch on the output side

With the poly feedback resistor on the input side and its switch between the resistor and out, the zero level at ss and -10 C reached 1.57 V and ref 1.29 V.

- Cause: the switch's source sat at the input plus the drop across the resistor, so a run of zeros took away its gate drive and its resistance grew with the signal.
- Fix: the switch sits between the input and the resistor, where its source stays near the trip point.

### Feedback resistor without a temperature coefficient

With res_high_po as the feedback resistor, ref spanned 874 to 949 mV over the corners, 1 mV inside the window at ss and -10 C.

- Cause: the zero current falls from about 0.64 mA cold to 0.46 mA hot, and the high-resistance poly hardly changes with temperature, so the hot corners had the smallest swing and the cold ones the largest.
- Fix: res_generic_nd, whose resistance rises by about 18 % from -10 C to 105 C. ref then spans 881 to 943 mV with the same gain stage.

### NMOS fingers at 3.5 um

With the NMOS drawn as 16 fingers of 3.5 um instead of 12 of 4.67 um, ref reached 951 mV at ss_m10C_1v71 and at ff_m10C_1v89_rchigh, and the trip point at ff rose from 0.830 to 0.861 V.

- Cause: not confirmed. The kit's nfet_01v8 models are binned by finger width, and we take the 3.5 um finger to fall into a bin that is weaker at ff.
- Fix: 4.67 um fingers, with rx_ref at 3 fingers of the same width.

### Rs at minimum width

Our first Rs was an nfet_01v8_lvt of w = 0.42 um and l = 1 um. At the typical corner the long-run swing at the TIA output was 19 mV.

- Cause: at the narrow-width limit the lvt device carries far less current than its W/L suggests, about 58 uA at a 0.82 V line, which is near 14 kohm.
- Fix: Rs is a wider and shorter device (l = 0.5 um, width from the sweep), and the copies in rx_ref are the same unit in series rather than one long device.

### One and zero currents

The design review estimated a ratio of 2.1 to 3.7 between the zero and the one current of Rs. At our 0.8 V line we measured about 8 (w = 4 um, l = 0.5 um: 1.03 mA against 0.13 mA).

- Cause: a one is passed with the source on the line, so the device sees both the lower gate drive and the body effect of a 0.8 V source.
- Fix: none in the driver. rx_ref copies both currents, so the threshold still sits at the midpoint of the long-run levels. Note that most of the swing comes from zeros.

### Standard nfet in the TIA feedback

With a standard nfet_01v8 feedback device, the TIA output rose to 1.30 V at 200 uA and to 1.57 V at 600 uA drawn from its input at ss (1.71 V, 105 C), against 0.82 V at rest. In the pair bench at ss the long-run swing was 663 mV and ref sat 106 mV (16 %) off the midpoint of the long-run levels.

- Cause: a long run of zeros lifts the output, and the feedback device, with its gate at vdd and about 0.9 V of gate drive at ss, saturates. The transimpedance then grows with the signal, which the quarter-scale copy in rx_ref at the mean current cannot follow.
- Fix: the feedback device is an nfet_01v8_lvt. With it the same ss sweep gives 1.10 V at 600 uA.

### Supply degeneration

To hold the TIA current within 0.75 to 1.3 mA over corners we put about 140 ohm of high-resistance poly in its supply. With Rs w = 8 um the eye at tt fell to 116 mV, below what w = 6 um gave, and the falling step bandwidth dropped to 0.63 GHz.

- Cause: a long run of zeros draws its current through the TIA's own PMOS and so through the same resistor, and the stage ran out of headroom.
- Fix: the degeneration is two resistors in parallel, about 43 ohm. It lowers the idle current at ff from 2.0 mA to about 1.7 mA only.

### Driver output resistance in the zero path

With Rs w = 6 um and the first output stage (NMOS w = 4 um), ref sat 30 mV (22 % of the long-run swing) off the midpoint at tt.

- Cause: a run of zeros carries its current through the output NMOS, which added about 150 ohm to a 500 ohm Rs, and rx_ref had no copy of it.
- Fix: the output stage is twice as strong, and each rx_ref stack has an eighth of the matching output device in series with it.

### Sweep with a shared lvt match

The first full sweep reported ref 90 to 115 mV off the midpoint. The script replaced the size of every nfet_01v8_lvt in rx_ref with the swept Rs, which also caught the TIA copy's feedback device after it became lvt. The eye and bandwidth columns were not affected, because ref is a DC level, but we stopped that run.

- Fix: the script now replaces only the devices of exactly the driver's Rs size and checks that it found all 16.
