# Training loops on the link model

The RTL trains against the link model in Icarus through cocotb. Nothing in Verilog stands for the analog path. The model makes every SA decision, and Python computes every strobe-side edge time.

## Bench

tb/bw_bench.sv holds bw_tx and bw_rx, with the sideband as four `tx_clk` flip-flops from the RX `sb_mode` to the TX. tb/bw_top.sv adds bw_player, which only replays what Python schedules: each `wclk` rise and fall and each `rx_word` change, as a delay from the batch that scheduled it. Intra-assignment delays queue the events, so two batches can overlap.

| Signal | Driven by | Meaning |
|---|---|---|
| `tx_clk`, `tx_uclk`, `rclk` | cocotb clocks | 4, 8 and 4 ns at 2 Gb/s, all doubled at 1 Gb/s, with `rclk` a fixed fraction of a period after `tx_clk` |
| `user_data` | harness | a fixed-seed random word on every `tx_uclk` edge |
| `go`, `rise_*`, `fall_*`, `word_*`, `words` | harness | one batch of player events, up to two per bit |
| `hold` | harness | `div_rst` as the dividers see it, forcing every `wclk` low |

batwire/harness.py runs one coroutine on `tx_clk`, one on the controls and one on STATUS while a training runs. On every `tx_clk` edge it reads `tx_word`, appends the 16 bits' eight serial bits to the `Link`, and makes one batch for all bits:

- each bit's cka edges up to one word clock ahead, counted by its own rx_div model, give the `wclk` edges (rise at every fourth rising edge after release, fall 4 UI later);
- every word whose `wclk` edge has passed is decided, all 16 bits in two `Link.decide_all` calls (SA a and SA b), and packed with d0 as the first SA a decision.

With `half` set at 2 Gb/s rx_dline loses the 1 GHz strobe above some code, so each code's share of lost edges from the corner data (`half_fast_lost`) removes that share of the strobe periods, spread evenly, before the divider counts them.

The controls (`dly_code`, `dly_half`, `trim_a`, `trim_b`, `cal`, `fe_en`, `div_rst`) are recorded per bit with the time at which the RTL drove them. An edge takes the code and `half` in force at its rx_dline entry (its DQS driver edge plus the bit's skew), and a decision takes the trims and `cal` in force at its own time. Edges are computed once, when the divider counts them, and again at decision time only if a code or `half` changed between the time they were taken and the falling edge's entry.

Three points differ from the boundary's timing rules, none of them visible at a `wclk` capture:

- A word is presented at the first `tx_clk` edge at least 2 UI after its `wclk` edge, which is at most one word clock after that edge and before the next. The RTL captures on the next edge, so it sees exactly the word of rule 5. A code change that pulls two `wclk` edges into one word clock can present one stale word, which falls inside the discard.
- A `wclk` edge time is scheduled up to one word clock ahead with the codes known then, while its word's decisions use the code at each edge's entry.
- `fe_en` is sampled at each batch rather than at each edge's entry.

The rate switch stops all three clocks on a `tx_uclk` edge, waits 8 word clocks of the new rate (64 ns), restarts them at half frequency with the same `rclk` phase fraction, and hands the strobe side a new `Link` at a 1 ns UI. The dividers keep their count across the gap. Training time runs from the release of `rst_n` to the second STATUS.done, with `reg_addr` held on STATUS so that every change of the combinational read-back is seen in its own time step.

Every link in the benches carries the corner's input noise (`noise_rms`) and the strobe jitter that the model assumes at code 32 (`strobe_jitter_rms`, 10 mV rms of supply noise through the strobe path's sensitivity, with 5 ps rms of other jitter). Both are drawn per decision from the `Link`'s seeded generator.

## Logic bench

`python3 -m batwire.logicbench [folder] [--trace PNG]` builds tb/ and rtl/ once and runs each case as its own simulation. It takes batwire/data/tt_25C_1v80.json (the synthetic corner only while that file is missing) unless a case names another corner's file, skews from `draw_skews(5)` and SA offsets from `draw_offsets(9)` with 15 mV sigma. A case that names sigmas draws Gaussian skews from seed 5 instead, with bit 0's set to zero, and its offsets from `draw_offsets(9)` at its own sigma. A run that writes no sound result (a build error, a crash, a missing or garbled file) stops the bench with a non-zero exit. A run that fails a check stays in the list as a miss.

| Case | Run | Checks |
|---|---|---|
| 1 | `delay_0` to `delay_7`: extra strobe delay of 0 to 7 times 62.5 ps on every cka edge | both rates done from reset, and at each rate 48 `rclk` words of user data whole and aligned on all 16 bits at one common lag |
| 1a | `low_supply_delay_0`, `_1`, `_6` and `_7`: as case 1 at the insertion delays at which bits go to the rescan, with the strobe survival of tt at 1.71 V (lost from code 42) from batwire/data/survival.json | as case 1 |
| 1b | `quiet_strobe_1` to `_3`: insertion delay 7/8 UI on the model of ff at 105 °C and 1.89 V (batwire/data/ff_105C_1v89.json), where every bit trains in the 2 Gb/s rescan, with 5 ps rms of strobe jitter and link seeds 1 to 3 | as case 1 |
| 1c | `no_jitter`: insertion delay 5/8 UI on the same corner with no strobe jitter | as case 1 |
| 1d | `far_eye`: insertion delay 8/8 UI on the same corner with 5 ps rms of strobe jitter, link seed 6, skews of 10 ps and SA offsets of 10 mV sigma, and `rclk` at 0.131 of a word clock, where bits store codes 13 and 14 with FIFO offsets 0 and 1, and one bit each stores 41 and 54, two and three eyes on | as case 1 |
| 2 | `offset_beyond_trim`: SA b of bit 9 at 100 mV past the lowest threshold that its trim reaches | fail code 1 with bit 9 and side 1, and the other 31 SAs within two trim steps of cancelling their offsets |
| 3 | `no_strobe`: no cka edge ever moves | fail code 2, and no hang within 60 us |
| 4 | `eye_centre_offset`: the data at the SA input shifted by half the tallest eye's height | 2 Gb/s done, and every SA slicing within a quarter of the eye height of the shifted centre |
| 5 | `tall_eye`: responses scaled to a 200 mV eye, thresholds to a +-90 mV reach | 2 Gb/s done, clipped flag in STATUS and in CODES |
| 6 | `split_eye`: random decisions within 75 ps of every eye centre | 2 Gb/s done, and neither stored strobe edge inside the band |
| 7 | `stuck_bits`: after training, bit 3 held low and bit 12 held high, CTRL.check set for 400 `rclk` cycles | ERRORS of bits 3 and 12 above zero, every other bit zero |
| 8 | `rclk_phase_00` to `rclk_phase_75`: `rclk` at 0, 1/4, 1/2 and 3/4 of a word clock | as case 1 at that phase |
| 9 | `smallest_step`: every normal-mode delay step 6.4 ps, the half-mode curve as characterised | both rates done, no time-out |
| 10 | `idle_wake`: train 2 Gb/s, idle and wake, then train 1 Gb/s, idle and wake | parked in step 11 with every pin equal to CODES, no user word sent before the idle lost or delivered twice, step 9 after the wake, 8 user words in order after it, `hold` 1 to 2 word clocks before the first DQS edge |
| 11 | `rate_switch` and `rate_switch_90`: train both rates, then switch from 1 to 2 and from 2 to 1 Gb/s, with `rclk` at phase 0 and 0.9 | no user word sent before the command or the clock stop lost or delivered twice, step 9 after the switch, every pin equal to CODES of the new rate, 8 user words in order after it |

`make hot-corner` writes batwire/data/ff_105C_1v89.json from the model bench's characterisation of ff_m10C_1v89 at 105 °C (`--at temp=105`), and its generator key names that command. Cases 1b to 1d run a strobe quieter than the model's assumption, because a band between two eyes narrower than one half-mode code is missed by every scan and only the span check of the sequencer finds it.

The eye-centre case shifts the data rather than the SA offsets, because calibration ties both SA inputs to `ref` and would cancel an SA offset before the vertical step could see it. The band of case 6 is 150 ps wide, more than three coarse points at the typical corner's 15.4 ps average step, so its edges fall between coarse points rather than the band as a whole.

## Model bench

`python3 -m batwire.modelbench` runs as the command bench `model`. It characterises the corner (batwire.characterise), trains both rates from reset on the harness with the corner's own thresholds and no drawn offsets, and prints the figures below with the noise and jitter each assumes. `trained_bit0(setup)` returns the corner, bit 0's stored 2 Gb/s codes and the model's eye height at them without printing, for the lane bench. Each bit's skew is folded into the corner's delay tables for the estimates, which the model runs on a three-line lane.

| Figure | Source |
|---|---|
| `training_us` | reset release to the second done, both rates and the switch |
| `isolated_bit_errors` | `isolated_bit` at every bit's stored 2 Gb/s codes, both polarities, summed |
| `eye_width_ui` | `eye_width` at 2 Gb/s, the worst bit |
| `half_rate_errors`, `half_rate_bits` | `run_bits` at 1 Gb/s on the stored codes, 62 500 bits a bit |
| `bit0_code`, `bit0_half`, `bit0_trim_a`, `bit0_trim_b` | CODES of bit 0 at 2 Gb/s (`_1g` for 1 Gb/s) |
| `bit0_eye_height_mv` | `eye_height` at bit 0's trained strobe over the transistor lane's pattern |

## Results

The logic bench was run through signoff (`signoff sim signoff/batwire.toml logic`) on commit a5c587e, which holds the RTL of commit e8dbc4a and the typical corner's data of commit aed29af. Every figure below is from the RTL on the link model, not from transistors. It printed `failures = 0`, `cal_failures_reported = 1` and `reset_unknown_outputs = 0`.

| Run | CPU (s) | Result | Seen |
|---|---|---|---|
| delay_0 to delay_7 | 12.0 to 18.8 | pass | both rates done, user data whole and aligned on all 16 bits at each rate |
| offset_beyond_trim | 3.2 | pass | fail code 1 with bit 9 and side b, the other 31 SAs within two trim steps of cancelling their offsets |
| no_strobe | 3.5 | pass | fail code 2 |
| eye_centre_offset | 13.0 | pass | every SA within a quarter of the eye height of the shifted centre |
| tall_eye | 11.0 | pass | clipped in STATUS and in CODES |
| split_eye | 10.8 | pass | no stored strobe edge inside the band |
| stuck_bits | 15.2 | pass | errors on bits 3 and 12, none on the others |
| rclk_phase_00 to rclk_phase_75 | 19.8 to 22.7 | pass | as delay_0 at every phase |
| smallest_step | 27.4 | pass | both rates done, no time-out |

In delay_0 of this run 2 Gb/s was done at 4.99 us and 1 Gb/s at 16.02 us, which includes the user-data comparison and the CODES reads between the rates. doc/training_trace.png has since been redrawn from later runs of the same case (datasheet, section Training).

The whole bench took 294 CPU seconds against a budget of 120. In delay_2 of an earlier run the cocotb profile put a little over half of the run in Python, with the model's `decide_all` about a third of that, and Icarus took the rest. Each run that trains both rates costs 12 to 23 s, and there are twelve of them, so the budget cannot be met by the harness alone.

The model bench was run through signoff at the typical corner (`signoff sim signoff/batwire.toml model --corner tt_25C_1v80`) on the same commit. It took 236.3 CPU seconds, characterisation included, against a budget of 240. `wake_word_clocks` and `switch_word_clocks` are not printed, because idle, wake and the rate switch are not built yet.

| Figure | Value | Assumes |
|---|---|---|
| `training_us` | 15.538 | 0.506 mV rms noise, 26.3 ps rms strobe jitter |
| `isolated_bit_errors` | 0, worst margin 83.0 mV | no noise or jitter |
| `eye_width_ui` | 0.126 (bit 7), below the 0.7 stretch row | 0.506 mV rms noise, 25.2 ps rms strobe jitter, Q 7 |
| `half_rate_errors`, `half_rate_bits` | 0 in 1 000 000 | 0.506 mV rms noise, 28.4 ps rms strobe jitter |
| `bit0_code`, `bit0_half`, `bit0_trim_a`, `bit0_trim_b` | 21, 0, 16, 16 | |
| `bit0_code_1g`, `bit0_half_1g`, `bit0_trim_a_1g`, `bit0_trim_b_1g` | 41, 1, 16, 16 | |
| `bit0_eye_height_mv` | 139.73 | no noise or jitter |

`trained_bit0` needs only the 2 Gb/s training, so the lane bench gets bit 0's codes even while 1 Gb/s fails.

## Earlier runs

With the RTL of commits 1a228f8 and 8969c8c the same benches missed on most cases. Two behaviours of the sequencer accounted for them, and commit e8dbc4a changed both:

- A fine-scan window was bounded only by errors inside the fine scan. With the strobe jitter the edge codes err in one measurement and pass in the next, so a window whose coarse bounds had erred could reach the fine scan's own end without an error and count as open. A rerun of the model bench's training with a word logger on bit 0 (RTL of commit 1a228f8, not kept) showed the coarse run 4 to 24 bounded by errors at codes 0 and 28, and the fine scan clean from 4 to 27.
- With `half` set the coarse points were 4 codes, about 160 ps, apart, wider than the closed band between two eyes (100 to 150 ps). In the same rerun's rescan, bit 0's run 24 to 40 (640 ps, more than a UI) was taken as one eye, and the vertical step started at code 32 inside the band (fail code 4 at 5.45 us). At 1 Gb/s the same grid left runs touching a range end (fail code 3).

Those runs also showed 2 Gb/s trainings that ended with done while bits 0, 1, 4 and 11 then erred on user data (up to 22 bit errors in 384), which the user-data check of case 1 caught.

## Failures met

- Case: the first harness woke Python for every `wclk` edge and word change, 48 events a word clock. Cause: each cocotb trigger costs about 25 us, about 6 CPU seconds for 20 us of simulated time before any decision. Fix: bw_player replays a whole word clock of events from one batch.
- Case: decisions bit by bit. Cause: `Link.decide` costs about 0.3 ms a call, 32 calls a word clock. Fix: the model's `decide_all` and `cka_edges_all` take all bits at once, and the harness keeps each period's edges from the batch that counted them.
- Case: STATUS read on its value change showed step 0 between steps. Cause: the read-back is combinational, and the change fires before the time step settles. Fix: STATUS is read in the read-only phase.
- Case: `dly_code` changed several times at one time. Cause: Icarus reports each field of the vector as it is written. Fix: the history keeps the last value of a time step.
- Case: cocotb could not import the test module. Cause: the runner builds the simulator's PYTHONPATH from the calling process, not from `extra_env`. Fix: the bench adds tb/ and the project root to its own path first.
- Case: one-bit signals (`cal`, `fe_en`, `div_rst`) failed to convert. Cause: cocotb 2 returns a `Logic`, not a `LogicArray`, for one bit. Fix: every value is read through its text.
- Case: the eye-centre case, written with the shift on both SA offsets, failed calibration with fail code 1 on the synthetic corner. Cause: calibration measures the SA offset at `ref`, so the shift either leaves the trim range or is calibrated out before the vertical step. Fix: the shift is applied to the data.
- Case: training time counted the register reads between the rates. Fix: the model bench reads CODES after both rates.

## Planted offset inside the new trim reach

- Case: the first whole CI run after the NMOS-input rx_sa missed offset_beyond_trim: training ended done, and `cal_failures_reported` was 0, so the calibration-failure row and the planted calibration slip both failed.
- Cause: the case planted a fixed +300 mV on SA b of bit 9, and the new sense amplifier reaches -348 mV at trim code 0 at tt, so calibration cancelled the offset as it should.
- Fix: the case plants 100 mV past the lowest threshold that the corner's trim reaches.
