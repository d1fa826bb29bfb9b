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

## Eye at both amplifiers

SA a decides on the rising edges of cka and SA b on those of ckb, each at its own trim. The lane measures the eye at the SA input over the 136 compared bits at each amplifier's own edges and prints both (`eye_height_a_mv`, `eye_height_b_mv`, with their centres). `eye_height_mv`, which the eye row judges, is the worse of the two, and `eye_centre_offset_mv` is that eye's centre. Before, the samples of both edges went into one eye, whose height is at most the worse of the two and whose centre mixes two trims. A clock with no edge in the payload, or a missing waveform column, leaves no eye figure, so the row fails.

The model's figure is the same one. `model_eye_height_mv` is the worse of the link model's eyes at SA a's and SA b's edges over the same 136 bits (`model_eye_height_a_mv`, `model_eye_height_b_mv`), and `model_eye_error_pct` compares it with `eye_height_mv`. The model bench's `bit0_eye_height_mv`, which pools both edges over the preamble and the payload, is no longer the lane's reference.

| Corner (extracted front end) | SA a (mV) | SA b (mV) | Worse (mV) | Model, worse (mV) | Model error (%) |
|---|---|---|---|---|---|
| tt_25C_1v80 | 164.29 | 174.12 | 164.29 | 161.62 | 1.6 |
| ss_105C_1v71 | 185.81 | 147.84 | 147.84 | 156.00 | 5.5 |
| ff_m10C_1v89 | 184.37 | 180.89 | 180.89 | 187.75 | 3.8 |

Each row is from `signoff sim signoff/batwire.toml lane --corner NAME` with this lane on the blocks of commit 86fbfd7. At tt the pooled eye of the earlier lane was 164.29 mV, SA a's, and its model figure 161.53 mV (1.7 %). At ss the lane still frames no word (every bit counted as an error, as in signoff/pending), and at ff it errs on 3 of 136 bits while both eyes stay open by more than 180 mV.

## CPU of the lane

We measured the split on one run at tt: `signoff sim signoff/batwire.toml lane --corner tt_25C_1v80` on commit 86fbfd7, with the drawn front end extracted and up to five other simulations sharing the machine's 8 cores.

| Part | CPU (s) | Taken from |
|---|---|---|
| Whole run | 894 | user 882.5 s and system 11.3 s of the signoff process and its children |
| Characterisation | 496 | `char_cpu_seconds` |
| Transient lane | about 368 | ngspice's time for the lane deck (367.8 s of wall time on one thread) |
| Training, model and Python | about 30 | the rest |

The transient had 9437 accepted time points (9767 with the rejected ones) and 41893 Newton iterations on 10010 circuit equations. Device evaluation took 77 % of its analysis time and factorisation 9 %. 31 % of the steps sat at MAX_STEP and covered 52 % of the simulated time, while 28 % were under 5 ps, after the sources' breakpoints.

The lane now prints the split itself: `cpu_training_seconds` (characterisation, training and model), `cpu_transient_seconds`, and `cpu_seconds` for the whole command, its own Python included. Before, `cpu_seconds` counted the child processes only.

## Cutting the transient

We ran the tt lane deck of that run again by hand with the same header, netlist and codes (delay code 15 with half, trims 17 and 17), changing one setting at a time. A rerun of the unchanged deck gave every figure of the bench run again. The CPU figures moved by up to 10 % with the machine's load, so the time points and iterations are the measure of cost.

| Setting | Time points | Iterations | Decisions | SA a (mV) | SA b (mV) | Strobe phase (ps) | cka duty (ps) | Energy (pJ/bit) |
|---|---|---|---|---|---|---|---|---|
| 20 ps step, 24 settle bits, 16 tail bits (before) | 9767 | 41893 | 0 errors | 164.29 | 174.11 | 1.7 | 6.8 | 7.293 |
| 40 ps step | 8950 | 40045 | 2 errors | 164.77 | 174.57 | 7.0 | 0.6 | 7.294 |
| 10 ps step | 14851 | 56509 | 0 errors | 163.40 | 173.91 | -7.0 | 5.3 | 7.292 |
| 20 ps step, 16 settle bits, 8 tail bits (now) | 9079 | 38928 | 0 errors | 164.29 | 174.12 | 1.7 | 6.8 | 7.293 |

- The step stays at 20 ps. A 40 ps step saved 4 % of the iterations and flipped two decisions (below). A 10 ps step kept every decision, moved the strobe edges by 8.7 ps on average and the worse eye by 0.9 mV, and cost 35 % more iterations.
- 16 settle bits and 8 tail bits gave the same decision on every compared bit, every SA sample within 0.095 mV and every strobe edge within 1.2 ps of the earlier plan, for 7 % fewer time points and iterations. The neighbours keep their PRBS phase against the preamble, so the compared bits see the same crosstalk.
- The line and strobe had settled. cka's duty-cycle error over 8 ns windows was -67.6 ps from 2 ns, -7.4 ps from 8 ns, +0.2 ps from 10 ns, and 4.1 to 6.8 ps from 12 ns on. The preamble now reaches the SA input at 13.2 ns and the payload at 21.2 ns (25.2 ns before), after the divider's release at 12 ns.
- The last compared word was read 7.2 ns after its last bit left mux8. The demultiplexer presents a word 2 to 8 ns after its last bit and the lane reads it 2 ns later, so the 8 tail bits and 12 ns (16 ns in all) leave the slow corner some margin.
- We checked the shorter plan at ss and ff against the earlier one on the same codes. At ff both gave 3 errors in 136 bits, the same eyes (184.37 and 180.89 mV) and energy (10.031 pJ/bit), every SA sample within 0.002 mV and every edge within 0.02 ps. At ss both failed to frame, with the same eyes (185.81 and 147.84 mV), samples within 0.18 mV and edges within 0.87 ps. Time points fell by 7.1 % at both corners.

The cut is small because the lane's cost is the device evaluation at every step, and the step cannot grow. The whole lane bench before and after, each `signoff sim signoff/batwire.toml lane --corner NAME` on the shared machine:

| Corner | Whole run (CPU s) | Characterisation | Transient | Training and model |
|---|---|---|---|---|
| tt_25C_1v80, before | 894 | 496 | about 368 | about 30 |
| tt_25C_1v80, after | 813 | 430 | 348 | 27 |
| ss_105C_1v71, after | 827 | 408 | 391 | 21 |
| ff_m10C_1v89, after | 920 | 428 | 459 | 26 |

The characterisation ran the same code in both tt runs and still moved by 66 s, so the machine's load accounts for part of the difference. At 13.5 to 15.3 CPU minutes a corner the lane is still above 12. The transient takes 5.8 to 7.7 minutes of it, so the rest must come from the characterisation.

### Two decisions flipped with a 40 ps step

- Case: with MAX_STEP at 40 ps the tt lane received payload bits 0 and 127 as ones. These are the zeros after the preamble's eight ones and after PRBS7's run of seven ones. Both eyes stayed more than 164 mV open, while the strobe edges moved by up to 19 ps and the SA samples by up to 5 mV against the 20 ps run.
- Cause: not confirmed. The eye at the SA input stays open, so the flip arises after it, in the amplifiers' decision or the demultiplexer's capture, whose timing the coarser step moves. The 3 errors at ff with both eyes above 180 mV point the same way.
- Fix: none to the circuit here. The step stays at 20 ps, where a finer step keeps every decision. The decision and capture timing after a long run is listed for the receiver's owners.

### A deck rerun by hand without signoff's start-up file

- Case: the first hand reruns of the tt lane deck gave a different eye (164.15 mV), energy (7.342 pJ/bit) and time points (9378), and spent 63 s expanding subcircuits instead of 5.5 s.
- Cause: ngspice ran without the start-up file that signoff writes (`set ngbehavior=hsa` and its other settings, found through `SPICE_USERINIT_DIR`).
- Fix: the reruns use signoff's start-up file, and then reproduce the bench's figures exactly.
