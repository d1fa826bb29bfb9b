# Front-end settling at wake

At wake the RX logic raises `fe_en` with the DQ lines still driven low, and the first preamble follows a fixed time later. The model needs to know how long the DQ front end takes to reach the operating point that training stored its thresholds against. batwire/characterise.py measures it at each corner and writes it to the corner data as `wake_settle`, in seconds.

## Transient

The deck is the DQ front end of the step characterisation with every source held:

- The victim and both neighbours are driven low through their own tx_driver and the channel, as after idle entry, with the parked blocks at both ends.
- rx_frontend comes from `$SIGNOFF_NETLIST`, which is the extraction in the command benches. Its SA clocks are held low and its trims sit at mid-range.
- `en` of the victim's front end and of both neighbour TIAs rises at 1 ns from a 100 ohm source with a 40 ps edge.

The run lasts 20 ns with a 100 ps step limit, because nothing switches after `en`. The settling time runs from the half-supply crossing of `en` to the last instant at which either SA input (`tia` or `ref`) lies more than 2 mV from its final value. The final value is the mean over the run's last 2 ns, and a node that still moves by more than 0.5 mV over that window fails the characterisation instead of giving a figure.

We chose 2 mV because it is under a third of the smallest trim step (about 6 mV) and about 1 % of the eye at the slow corner, so the thresholds that training stored still hold at the first word.

## Results

| Corner | `wake_settle` (ns) | TIA side (ns) | ref side (ns) |
|---|---|---|---|
| tt | 2.92 | 2.92 | 1.73 |
| ss | 4.43 | 4.43 | 2.54 |
| ff | 1.79 | 1.79 | 1.48 |

These come from `characterise_wake` alone, run against the extraction that `signoff extract signoff/rx_frontend.toml rx_frontend` wrote from `make layout` on this branch, with schematic tx_driver and rx_tia and the corner's models included as signoff includes them. The model and lane benches were not run. The architecture expects under 4 word clocks (16 ns). The slow corner takes 4.4 ns, about 1.1 word clocks at 2 Gb/s, and the TIA side is the slower one at every corner.

The run takes 5.7 CPU seconds at tt with signoff's ngspice start-up file (`ng_nomodcheck` set), of which 2.5 s is the operating point with `en` low. Without that file the model checks of the extracted devices raise it to 15 to 19 s.
