# Signalling pair design notes

The pair is tx_driver (Cc of 169 fF in parallel with an nfet_01v8_lvt Rs of about 1.05 kohm), the channel, and rx_tia with rx_ref at the far end. The Cc and Rs sweep is in runs/sweep. Figures here are schematic, from our own benches, and below them we keep the versions that did not work.

## Results at the corners

benches/pair_prbs.sp sends 256 zeros, an isolated one, 8 zeros, 256 ones, an isolated zero, 8 ones and three periods of PRBS7 at 2 Gb/s through a kit inverter, tx_driver, the channel and rx_tia, with rx_ref beside it. Both neighbours run their own PRBS7 through their own driver into their own TIA, and both pads carry the parked blocks. The deck is run from benches/ and writes build/pair_prbs.txt, which `python3 -m batwire.sweep --pair build/pair_prbs.txt --vdd V` reads. The eye is taken over the last 254 bits at the best phase, and the long-run levels are averaged over the last 32 bits of each run.

| Corner | Long-run out, zeros / ones (mV) | Midpoint (mV) | ref (mV) | ref - midpoint | Eye (mV) | Isolated one / zero margin (mV) | rx_tia (mA) | rx_ref (mA) | tx_driver (pJ/bit) |
|---|---|---|---|---|---|---|---|---|---|
| tt, 1.80 V, 25 C | 948.9 / 789.5 | 869.2 | 875.8 | 6.6 mV (4.1 %) | 127.5 | 149.8 / 137.8 | 1.07 | 0.28 | 0.24 |
| ss, 1.71 V, 105 C | 1138.5 / 780.5 | 959.5 | 933.4 | -26.1 mV (-7.3 %) | 199.8 | 261.8 / 172.7 | 0.92 | 0.24 | 0.21 |
| ff, 1.89 V, -10 C | 914.2 / 802.0 | 858.1 | 863.6 | 5.6 mV (4.9 %) | 110.3 | 82.7 / 74.1 | 1.65 | 0.44 | 0.30 |

- A one on the pad draws current into the TIA input, so out falls below ref. The sense amplifier sees a one as inp below inn when inp is out and inn is ref.
- With the neighbours held low, the eye at tt is 159 mV (the sweep's chosen point). Crosstalk from two switching neighbours takes about 30 mV of it.
- The TIA draws 1.65 mA at ff, above the 1.3 mA that we aimed for. Its supply degeneration cannot be raised without starving the stage (see below).

benches/pair_parked.sp holds each parked block at a 0.8 V line:

| Corner | Parked rx_tia (fF) | Parked tx_driver (fF) | DC current into either | Enabled rx_tia input (ohm at 1.25 GHz) |
|---|---|---|---|---|
| tt | 143 | 19 | under 13 pA | 77 |
| ss | 140 | 21 | under 0.26 nA | 107 |
| ff | 146 | 18 | under 6 pA | 56 |

The parked driver shows Cc in series with its floating drive node, and the parked TIA shows mostly its NMOS gate. Together they add about 160 fF to the line.

## Versions that did not work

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
