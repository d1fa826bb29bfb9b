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
