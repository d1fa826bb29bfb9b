# batwire

batwire is the write-direction data slice of a DRAM interface whose DRAM stack sits beside the controller on a silicon interposer. It carries 16 DQ bits and two forwarded strobes (DQS, one per byte) at 2 Gb/s DDR, in SKY130 at 1.8 V ±5 % over −10 to 105 °C. Every DQ bit and strobe is driven capacitive-resistively: an inverter chain feeds the route through a MIM capacitor (`cap_mim_m3_1`) in parallel with an `nfet_01v8_lvt` series resistor. The resistor carries the DC level, so runs of any length pass, and the capacitor boosts the edges. At the far end a self-biased inverter with NMOS feedback holds the line near its trip point as a transimpedance stage, which gives a low swing from one supply.

This release holds one lane in transistors at schematic level, closed at the typical corner. The logic, the link model, the drawn front end, idle and wake, and rate switching are not built yet (signoff/pending lists them).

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

RESULTS_TABLE

## Set-up and use

Two commands set up a fresh machine and use the project. Both need ngspice, the SKY130 PDK under `$PDK_ROOT` and `signoff` on the PATH, and Python 3 with the packages of requirements.txt (`python3 -m pip install -r requirements.txt`).

| Command | What it does |
|---|---|
| `make lane` | runs the transistor lane at the typical corner (`signoff sim signoff/batwire.toml lane --corner tt_25C_1v80`) and prints its figures |
| `make test` | runs the pytest suite, then `signoff run` on every configuration in signoff/, then prints signoff/pending |

`signoff` is the project's sign-off tool, and the project needs it. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending with its reason. CI (.ci/run) installs the Python packages and runs `make test`, and fails on `SIGNOFF FAIL` or `SIGNOFF ERROR`.

Longer runs are make targets whose results are committed under runs/: `make sweep` (the Cc and Rs sweep at tt). `make plots` redraws doc/channel_loss.png from the channel's ABCD model, and `python3 -m batwire.channel` prints the fit.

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
