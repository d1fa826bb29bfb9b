# Lane bring-up

We closed the lane first on behavioural stand-ins of every block (sources, switches and sample-and-hold latches in a scratch netlist, never committed), and then swapped the blocks for transistors one group at a time, rerunning the lane at tt after each swap. The stand-in lane gave 0 errors in 136 bits. The notes below cover the swaps that broke the lane.

## Strobe lost with the stand-in delay line

- Case: after rx_tia and rx_ref were swapped in, with stand-ins still in the strobe path, cka stayed high for the whole training run and the lane found no strobe edge in the payload.
- Cause: not confirmed. The stand-in delay line was an RC with a comparator whose time constant at the starting code (code 16, about 720 ps) exceeds the strobe's half period, so it could not pass a 1 GHz strobe once the limiter's input changed. The other stand-ins had no such limit.
- Fix: none to the stand-in. The transistor rx_dline was swapped in next and carried the strobe.

## Wrong delay code from the delay-line characterisation

- Case: with every block in transistors, the first run of the signoff bench picked code 53, which put the strobe 160 ps from the eye centre. The eye at the strobe was 39 mV and the preamble was never found, so all 136 bits counted as errors.
- Cause: the characterisation paired each input edge with the next output edge. The line's insertion delay is about 1.5 ns at tt, more than one strobe period, so each delay was short by a period and the curve was not monotonic.
- Fix: output edge k is paired with input edge k, and each characterised code holds for 6 ns, longer than the slowest corner's delay, so that a measured edge enters and leaves under one code.

## Strobe lost at ss

- Case: at ss_105C_1v71 the training run found no strobe edge at the SA clock pins, and a later limiter with a duty-cycle loop stalled the same corner with its output held low.
- Cause: the differential limiter's PMOS pairs had too little headroom at the TIA's 0.95 V level and 1.71 V, so its output reached only 1.1 V and rx_dline dropped the strobe. The loop needed about 300 ns to settle, more than the lane runs.
- Fix: rx_limiter became an AC-coupled self-biased slicer (see the strobe path notes). The lane then carried 136 bits without error at all three corners, with the strobe's duty-cycle error at cka at -6.5, -21.1 and -14.7 ps (tt, ss, ff).

## Lane run time

- Case: the first transistor lane took about 3.4 CPU seconds a bit (a 90 ns training run in 10 minutes), three times the budget of one CPU second a bit.
- Cause: about 1250 BSIM4 transistors, half of them in rx_dline and rx_demux, at a 10 ps step limit with ngspice's default sparse solver.
- Fix: KLU (1.5 times faster here), a 20 ps step limit, a shorter training run, and a delay-line characterisation of every fourth code with the codes between interpolated. A corner now takes about 10 CPU minutes.

## Lane on the codes that the logic trains

The lane bench now takes its delay code, `half` and trims from the logic trained on the link model at the same corner (batwire.modelbench.trained_bit0), and its own training run is gone. The notes below cover what broke when the parts were first joined.

### Model strobe 110 ps late against the transistors

- Case: the first joined run at tt (schematic, earlier front end and rx_sa) stored code 21. The transistor eye at that strobe was 104.7 mV against the model's 139.7 mV (model_eye_error_pct 33.5), and the lane put the strobe 109.5 ps before the transistor eye's centre.
- Cause: the characterisation launched DQS from a source through 100 ohm and loaded cka and ckb with fixed capacitors, while the lane launches DQS from mux2 and loads cka and ckb with rx_frontend, rx_div and rx_demux. The details are in the characterisation notes.
- Fix: the characterisation launches both lines as the lane does and loads cka and ckb with the charge that those blocks take. A second run at tt with the new front end, before that fix, already gave 0.9 % (157.7 mV against 156.3 mV), because the wider eye is flat near its centre.

### Characterisation stopped by the new blocks

- Case: after the new rx_sa and rx_dline were merged, every lane and model run stopped in the characterisation, first with a threshold at the edge of the ±200 mV search, then with no strobe edge through the delay line at half codes 48 to 63 at ss.
- Cause: the NMOS-input rx_sa reaches -230 to +127 mV at tt and more at ff, and the delay line with its half bank takes 7.0 ns at half code 63 at ss, longer than the characterisation's slots.
- Fix: the threshold search and the strobe slots were widened in the characterisation.

### A planted slip that the isolated-bit row catches

- Case: the model's isolated-bit row counts an isolated bit after 256 identical bits as an error when it is decided wrong or its margin is under the SA's 1 mV. Slips of the coupling capacitor (a 9 x 0.9 um MIM, or the MIM to ground) left 41 and 32 mV of margin at ss against 127 mV for the design. A larger Rs (w = 12 and 30 um) and a TIA feedback of one leg raised the margin, and the TIA slips also stopped the strobe, because DQ and DQS share rx_tia.
- Cause: the link is DC-coupled through Rs, so after 6 identical bits of PRBS7 the line already sits at its long-run level, and an isolated bit after 256 bits sees no more wander than the worst PRBS7 pattern. The capacitor's boost also gives the isolated bit more margin than the PRBS7 eye's half height. A slip that closes the isolated bit therefore closes the PRBS7 eye first.
- Fix: the planted slip swaps the width and length of Rs, which leaves the logic no bounded window at 2 Gb/s at ss. With no stored code no bit is received, and the model bench then counts every isolated-bit case as an error.
