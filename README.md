# batwire

batwire is the write-direction data slice of a DRAM interface whose DRAM stack sits beside the controller on a silicon interposer. It carries 16 DQ bits and two forwarded strobes (DQS, one per byte) at 2 Gb/s DDR, in SKY130 at 1.8 V ±5 % over −10 to 105 °C. Every DQ bit and strobe is driven capacitive-resistively: an inverter chain feeds the route through a MIM capacitor (`cap_mim_m3_1`) in parallel with an `nfet_01v8_lvt` series resistor. The resistor carries the DC level, so runs of any length pass, and the capacitor boosts the edges. At the far end a self-biased inverter with NMOS feedback holds the line near its trip point as a transimpedance stage, which gives a low swing from one supply.

This release holds one lane in transistors at schematic level: a DQ bit with both neighbours and its strobe, through pads and the channel, error-free at the three locked corners.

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

## Results

Every figure below comes from the schematic (no block is drawn yet), with junction areas and estimated wire loads, at the locked corners. The lane figures are from `signoff sim signoff/batwire.toml lane --corner CORNER` and the delay-line figures from the `dline` bench, both run on 2026-12-20 at the commit that added the AC-coupled strobe limiter, and again by CI. A short run proves no low error rate: each lane corner compares 136 bits of PRBS7, and ngspice's devices make no noise in transient.

| Figure | tt_25C_1v80 | ss_105C_1v71 | ff_m10C_1v89 | Limit |
|---|---|---|---|---|
| PRBS7 bit errors, 136 bits compared, both neighbours switching | 0 | 0 | 0 | 0 |
| Eye height at the SA input at the trained strobe (mV) | 137.9 | 196.5 | 110.6 | at least 80 at ss |
| Eye centre from ref, which the trim code takes out (mV) | 12.4 | 18.7 | 3.5 | |
| Delay code and trim code found by the lane | 35, 18 | 30, 16 | 28, 18 | |
| Strobe duty-cycle error at cka (ps) | −6.5 | −21.1 | −14.7 | under 20 (block budget) |
| Energy, one bit with its strobe path (pJ/bit) | 5.23 | 4.50 | 6.98 | at most 10 at tt |
| Delay-line largest step (ps) | 21.0 | 29.8 | 14.5 | at most 30 at ss |
| Delay-line smallest step (ps) | 10.8 | 12.2 | 6.4 | at least 0 |
| Delay-line range, code 0 to 63 (ps) | 989 | 1395 | 716 | at least 500 at ff |
| Delay-line range with `half` (ps) | 2469 | 25 codes lost | 1914 | at least 2000 at ff (our own row), missed |
| Channel insertion loss at 1 GHz, 50-ohm ports (dB) | 2.50 | | | 2.45 to 2.55 at tt |
| Lane CPU time per corner (s) | 813 | 724 | 860 | |

The energy at tt splits into 0.23 pJ/bit for the DQ driver, 2.38 for the DQ front end with its sense amplifiers and demultiplexer, 0.44 for the DQS driver and 2.17 for the DQS front end, limiter, delay line and divider, each measured from its own supply over the compared bits.

The coupling pair is Cc = 169 fF (a 9 x 9 um `cap_mim_m3_1`) with Rs = 1052 ohm (an `nfet_01v8_lvt` of w = 3 um and l = 0.5 um in triode). The Cc and Rs sweep (`make sweep`, runs/sweep/table.md, 2026-12-20) chose it as the pair with the most bandwidth (2.93 GHz on the worse edge) among those whose eye at tt lies between 150 and 250 mV, which leaves room for the 80 mV needed at ss. A larger Rs closes the eye, and a larger Cc adds no bandwidth once its zero passes the TIA's pole.

Not built yet, and listed in signoff/pending: the logic and its training (the lane finds its own codes from a short training run at each corner), the link model and every row that rests on it, the mismatch bench, the drawn front end, idle and wake, rate switching and the datasheet. The delay line misses our own rows for the 1 Gb/s mode.

![SA input eye at tt](doc/eye_tt.png)

The eye at ss is in doc/eye_ss.png. Both are drawn by the lane bench from its compared run, with each trace centred on its own strobe edge.

## Set-up and use

Two commands set up a fresh machine and use the project. Both need ngspice, the SKY130 PDK under `$PDK_ROOT` and `signoff` on the PATH, and Python 3 with the packages of requirements.txt (`python3 -m pip install -r requirements.txt`).

| Command | What it does |
|---|---|
| `make lane` | runs the transistor lane at the typical corner (`signoff sim signoff/batwire.toml lane --corner tt_25C_1v80`) and prints its figures |
| `make test` | runs the pytest suite, then `signoff run` on every configuration in signoff/, then prints signoff/pending |

`signoff` is the project's sign-off tool, and the project needs it. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending with its reason. CI (.ci/run) installs the Python packages and runs `make test`, and fails on `SIGNOFF FAIL` or `SIGNOFF ERROR`.

Longer runs are make targets whose results are committed under runs/: `make sweep` (the Cc and Rs sweep at tt, about 11 CPU minutes). `make plots` redraws doc/channel_loss.png from the channel's ABCD model, `make lane` redraws doc/eye_tt.png, and `python3 -m batwire.channel` prints the channel fit. Design notes, with the failures met on the way, are in doc/notes/, and the design review is in doc/design_review.rst.

## Repository

| Folder | Holds |
|---|---|
| spice/ | one block a file, and the channel |
| benches/ | ngspice decks |
| batwire/ | the Python package: channel fit, measurements, the lane bench, the sweep, plots |
| signoff/ | the configuration, the copied limits, pending |
| tests/ | pytest, with cases/, fixtures/ and faults/ |
| doc/ | design review, design notes, plots |
| runs/ | committed results of the longer runs |
